import pytest

import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu_seconds.py"
spec = importlib.util.spec_from_file_location("cpu_seconds", SCRIPT)
cpu_seconds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_seconds)
read_stat, simulator_seconds = cpu_seconds.read_stat, cpu_seconds.simulator_seconds


def stat(pid, name, parent, user, system):
    return (f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 900 0 0 0 "
            f"{user} {system} 0 0 20 0 1 0 500 1000000 200\n")


def test_stat_line_is_read():
    assert read_stat(stat(41, "ngspice", 40, 250, 50)) == ("ngspice", 40, 300)


def test_name_with_spaces_and_brackets():
    assert read_stat(stat(41, "sh (x) y", 7, 3, 1)) == ("sh (x) y", 7, 4)


def test_user_and_system_both_count():
    processes = {12: stat(12, "python3", 11, 0, 0), 11: stat(11, "ngspice", 1, 250, 50)}
    assert simulator_seconds(12, processes.__getitem__, 100) == pytest.approx(3.0)


def test_nearest_simulator_above_a_shell():
    processes = {30: stat(30, "python3", 20, 1, 1), 20: stat(20, "sh", 10, 2, 2),
                 10: stat(10, "ngspice", 5, 4000, 100), 5: stat(5, "ngspice", 1, 9, 9)}
    assert simulator_seconds(30, processes.__getitem__, 100) == pytest.approx(41.0)


def test_no_simulator_fails():
    processes = {30: stat(30, "python3", 20, 1, 1), 20: stat(20, "bash", 1, 2, 2)}
    with pytest.raises(LookupError):
        simulator_seconds(30, processes.__getitem__, 100)


@pytest.mark.parametrize("text", ["", "41 ngspice S 40", "41 (ngspice) S 40 1 1",
                                  "41 (ngspice) S forty 41 41 0 -1 4194304 900 0 0 0 250 50"])
def test_garbled_stat_fails(text):
    with pytest.raises(ValueError):
        read_stat(text)
