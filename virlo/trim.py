"""Trim bench: tester code search, then thresholds at the corner, cold and hot."""

from .bench import (TRIM_PEAK, TRIM_TEMP, TRIM_VDD, Setup, amplitude_figures, cpu_figures, report,
                    run_command, transistor_tester, trim_code)

COLD, HOT = 0.0, 70.0
NOMINAL_CODE = 5


def db(value):
    return 10 ** (value / 20)


# PREDICTED THRESHOLDS
# Each threshold is searched outwards from a prediction, and both ends of the final 0.5 dB
# bracket are always tried, so a poor prediction costs trials and never accuracy. The
# predictions follow the trimmed threshold's drift of about 0.035 dB/C between 0 and 70 C and
# the DAC's step of about 1.3 dB, as the whole runs at tt, ss and ff show them.
TRIM_OFFSET_DB = -0.75        # a kept code reads half a step under the test tone on average
DRIFT_DB_PER_C = 0.035
CODE_STEP_DB = 1.3


def trimmed(setup):
    """The tester's code search at 27 C and 1.8 V, then the threshold at the corner."""
    search = transistor_tester(setup, "search", TRIM_TEMP, TRIM_VDD)
    code = trim_code(search)
    at_trim = setup.temp == TRIM_TEMP and setup.vdd == TRIM_VDD
    corner = search if at_trim else transistor_tester(setup, "corner", setup.temp, setup.vdd)
    shift = TRIM_OFFSET_DB + DRIFT_DB_PER_C * (setup.temp - TRIM_TEMP)
    thr = corner.threshold(code, TRIM_PEAK * db(shift))
    return code, thr, ([search] if at_trim else [search, corner])


def main():
    setup = Setup.from_environment()
    code, thr, testers = trimmed(setup)
    corner = testers[-1]
    figures = {"code": code, "thr_uv": thr * 1e6}
    for name, temp in [("thr_cold_uv", COLD), ("thr_hot_uv", HOT)]:
        if setup.temp == temp:
            figures[name] = thr * 1e6
            continue
        tester = transistor_tester(setup, name.split("_")[1], temp, setup.vdd)
        testers.append(tester)
        figures[name] = tester.threshold(code, thr * db(DRIFT_DB_PER_C * (temp - setup.temp))) * 1e6

    nominal = thr * db(CODE_STEP_DB * (NOMINAL_CODE - code))
    figures["untrimmed_uv"] = corner.threshold(NOMINAL_CODE, nominal) * 1e6

    figures.update(amplitude_figures(testers))
    figures["trials"] = sum(len(tester.played) for tester in testers)
    figures.update(cpu_figures(setup))
    report(figures)
    return 0


if __name__ == "__main__":
    run_command(main, "trim")
