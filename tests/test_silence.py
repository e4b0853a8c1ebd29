import pytest

from virlo.silence import QUIET, reversals, schedule, silence_figures
from virlo.spice import SpiceError

VDD = 1.8
RISE, FALL = 10e-6, 3.36e-3
ARMED = 1.287e-3


def waves(step=1e-6, stop=3.4e-3, spike=None):
    """AP and AN 1 mV apart at rest; spike is (time, mV) of one sample of larger difference."""
    times = [i * step for i in range(int(stop / step) + 1)]
    ap = [1.0005] * len(times)
    an = [0.9995] * len(times)
    if spike is not None:
        at, size = spike
        index = round(at / step)
        ap[index] = 1.0 + size * 1e-3
        an[index] = 1.0
    return {"time": times, "ap": ap, "an": an, "vbp": [VDD] * len(times), "vbn": [0.0] * len(times)}


def edges(wup=()):
    return {"armed": [(ARMED, 1), (FALL + 1e-6, -1)], "wup": [(t, 1) for t in wup]}


def test_wake_inside_the_window_counts():
    figures, _ = silence_figures(waves(), edges([ARMED + 1.9e-3]), [(RISE, FALL)], VDD)
    assert figures["woke_codes"] == 1


def test_wake_after_the_window_does_not_count():
    figures, _ = silence_figures(waves(), edges([ARMED + 2.1e-3]), [(RISE, FALL)], VDD)
    assert figures["woke_codes"] == 0


def test_quiet_code():
    figures, lines = silence_figures(waves(), edges(), [(RISE, FALL)], VDD)
    assert figures["woke_codes"] == 0
    assert figures["max_apan_mv"] == pytest.approx(1.0)
    assert "WUP none" in lines[0]


def test_largest_difference_only_inside_the_window():
    inside = silence_figures(waves(spike=(ARMED + 1.0e-3, -30.0)), edges(), [(RISE, FALL)], VDD)[0]
    before = silence_figures(waves(spike=(ARMED - 0.2e-3, 90.0)), edges(), [(RISE, FALL)], VDD)[0]
    assert inside["max_apan_mv"] == pytest.approx(30.0)
    assert before["max_apan_mv"] == pytest.approx(1.0)


def test_missing_signal_fails():
    data = waves()
    del data["an"]
    with pytest.raises(SpiceError):
        silence_figures(data, edges(), [(RISE, FALL)], VDD)


def test_missing_armed_fails():
    with pytest.raises(SpiceError):
        silence_figures(waves(), {"armed": [], "wup": []}, [(RISE, FALL)], VDD)
    with pytest.raises(SpiceError):
        silence_figures(waves(), {"wup": []}, [(RISE, FALL)], VDD)


def test_window_cut_short_fails():
    with pytest.raises(SpiceError):
        silence_figures(waves(), edges(), [(RISE, ARMED + QUIET - 1e-5)], VDD)


def test_bias_not_at_its_rail_fails():
    data = waves()
    data["vbn"] = [0.3] * len(data["time"])
    with pytest.raises(SpiceError):
        silence_figures(data, edges(), [(RISE, FALL)], VDD)


def test_schedule_steps_trim_while_en_is_low():
    enable, trim = schedule()
    assert len(enable) == 16 and [code for _, code in trim] == list(range(16))
    for (time, code), (rise, _) in zip(trim[1:], enable[1:]):
        previous_fall = enable[code - 1][1]
        assert previous_fall < time < rise
    assert all(fall - rise > 1.31e-3 + QUIET for rise, fall in enable)


def test_short_reversals_are_counted_and_removed():
    log = ("before\nError: time reversal (0.04088139991->0.04088139919) in Icarus Shim VPI!\n"
           "Error: time reversal (0.04088139991->0.04088139975) in Icarus Shim VPI!\nafter\n")
    text, count, longest = reversals(log)
    assert count == 2
    assert longest == pytest.approx(0.72e-9, rel=1e-3)
    assert "Error" not in text and "after" in text


def test_long_reversal_fails():
    with pytest.raises(SpiceError):
        reversals("Error: time reversal (0.0409->0.0408) in Icarus Shim VPI!\n")


def test_other_errors_are_kept():
    text, count, _ = reversals("Error: no such vector v(x)\n")
    assert count == 0 and "no such vector" in text
