"""Trim bench: tester code search, then thresholds at the corner, cold and hot."""

from .bench import (TRIM_PEAK, TRIM_TEMP, TRIM_VDD, Setup, amplitude_figures, cpu_figures, report,
                    run_command, transistor_tester, trim_code)

COLD, HOT = 0.0, 70.0
NOMINAL_CODE = 5


def db(value):
    return 10 ** (value / 20)


# BRACKET GUESSES
# Each threshold is bisected from a guess around what is already known, and both ends of the
# final 0.5 dB bracket are always tried, so a poor guess costs trials and never accuracy.
TRIMMED = (-2.0, 0.0)         # the kept code woke at 300 uV, the next one did not
TO_CORNER = (-3.0, 2.0)       # another process, supply or temperature than the trim
TO_COLD = (-2.5, 0.5)
TO_HOT = (0.0, 3.0)
CODE_STEP_DB = 1.35


def guess(centre, span):
    return centre * db(span[0]), centre * db(span[1])


def trimmed(setup):
    """The tester's code search at 27 C and 1.8 V, then the threshold at the corner."""
    search = transistor_tester(setup, "search", TRIM_TEMP, TRIM_VDD)
    code = trim_code(search)
    at_trim = setup.temp == TRIM_TEMP and setup.vdd == TRIM_VDD
    corner = search if at_trim else transistor_tester(setup, "corner", setup.temp, setup.vdd)
    thr = corner.threshold(code, *guess(TRIM_PEAK, TRIMMED if at_trim else TO_CORNER))
    return code, thr, ([search] if at_trim else [search, corner])


def main():
    setup = Setup.from_environment()
    code, thr, testers = trimmed(setup)
    corner = testers[-1]
    figures = {"code": code, "thr_uv": thr * 1e6}
    for name, temp, span in [("thr_cold_uv", COLD, TO_COLD), ("thr_hot_uv", HOT, TO_HOT)]:
        if setup.temp == temp:
            figures[name] = thr * 1e6
            continue
        tester = transistor_tester(setup, name.split("_")[1], temp, setup.vdd)
        testers.append(tester)
        figures[name] = tester.threshold(code, *guess(thr, span)) * 1e6

    nominal = thr * db(CODE_STEP_DB * (NOMINAL_CODE - code))
    figures["untrimmed_uv"] = corner.threshold(NOMINAL_CODE, *guess(nominal, (-1.5, 1.5))) * 1e6

    figures.update(amplitude_figures(testers))
    figures["trials"] = sum(len(tester.played) for tester in testers)
    figures.update(cpu_figures(setup))
    report(figures)
    return 0


if __name__ == "__main__":
    run_command(main, "trim")
