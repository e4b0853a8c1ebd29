"""Trim bench: tester code search, then thresholds at the corner, cold and hot."""

from .bench import Setup, Tester, trim_code, report, run_command

COLD, HOT = 0.0, 70.0
NOMINAL_CODE = 5


def main():
    setup = Setup.from_environment()
    code, ratio = trim_code(setup)
    corner = Tester(setup, "corner", setup.temp, setup.vdd, ratio)
    figures = {"code": code, "thr_uv": corner.threshold(code) * 1e6}
    for name, temp in [("thr_cold_uv", COLD), ("thr_hot_uv", HOT)]:
        if setup.temp == temp:
            figures[name] = figures["thr_uv"]
        else:
            figures[name] = Tester(setup, name.split("_")[1], temp, setup.vdd, ratio).threshold(code) * 1e6
    figures["untrimmed_uv"] = Tester(setup, "untrimmed", setup.temp, setup.vdd, ratio).threshold(NOMINAL_CODE) * 1e6
    figures["cpu_s_per_ms"] = setup.cpu_seconds / (setup.simulated * 1e3)
    report(figures)
    return 0


if __name__ == "__main__":
    run_command(main, "trim")
