import pytest

from virlo import spice


def test_figures_read_name_number_lines():
    text = "noise\nvn_uvrms = 3.25\n  gain_db=-1.5e+01 \nnot = a number\nvn_uvrms = 3.5\n"
    assert spice.figures(text) == {"vn_uvrms": 3.5, "gain_db": -15.0}


@pytest.mark.parametrize("line", ["Error: no such vector v(foo)", "doAnalyses: TRAN:  Timestep too small",
                                  "Error on line 12 : unknown subckt: x1 a b virlo_nokit",
                                  "virlo_ctrl_cosim.vvp: Unable to open input file."])
def test_check_log_rejects_failures(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: bench\n" + line + "\n")


def test_check_log_passes_a_clean_run():
    spice.check_log("Circuit: bench\nNo. of Data Rows : 120\n")


def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time wup armed\n 0 0 0\n 1e-3 1.8 0\n 2e-3 1.8 1.8\n")
    table = spice.read_table(path, ["armed", "wup"])
    assert table["time"] == [0.0, 1e-3, 2e-3]
    assert table["armed"] == [0.0, 0.0, 1.8]
    assert table["wup"] == [0.0, 1.8, 1.8]


def test_read_table_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time wup\n 0 0\n 1 1\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, ["armed"])


def test_read_table_fails_on_a_garbled_row(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time wup\n 0 0\n 1\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path, ["wup"])


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "none.dat", ["wup"])


def test_read_table_takes_the_first_column_as_scale(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text(" frequency gain_mems\n 600 10\n 2000 12\n")
    table = spice.read_table(path, ["gain_mems"])
    assert table["time"] == [600.0, 2000.0]


STOPPED_LOG = ("Circuit: bench\n6 : condition met: stop  when v(wup) > 0.9\n"
               "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")


@pytest.mark.parametrize("message", ["Too many iterations without convergence", "pause requested"])
def test_a_stop_that_was_asked_for_passes(message):
    spice.check_log(STOPPED_LOG.replace("Too many iterations without convergence", message),
                    stop_expected=True)


def test_a_stop_that_was_not_asked_for_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_log(STOPPED_LOG)


def test_a_real_failure_after_a_stop_still_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: bench\ndoAnalyses: Too many iterations without convergence\n"
                        "tran simulation aborted\n", stop_expected=True)
