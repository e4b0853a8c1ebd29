import math

import pytest

from virlo import noise
from virlo.spice import SpiceError

BAND = [600.0 * (2000.0 / 600.0) ** (i / 20) for i in range(21)]


def write_spectra(path, frequencies, output, source_referred, devices):
    names = ["frequency", "frequency", "onoise_spectrum", "inoise_spectrum"]
    names += [name if name.startswith("onoise_") else f"onoise.{name}" for name in devices]
    rows = [" ".join(names)]
    for index, frequency in enumerate(frequencies):
        values = [frequency, frequency, output[index], source_referred[index]]
        values += [density[index] for density in devices.values()]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


FOLLOWER = """* follower
.subckt virlo_sf VDD VSS MEMS SFOUT VB_SF SW_SFB
XMF VSS MEMS SFOUT SFOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=160
XMRB1 MEMS MEMS VB_SF VB_SF sky130_fd_pr__pfet_01v8 L=2 W=0.5
XMRB2 VB_SF VB_SF MEMS VB_SF sky130_fd_pr__pfet_01v8 L=2
+ W=0.5
XMSW MEMS SW_SFB VB_SF VB_SF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42
XCF MEMS VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
Cw_MEMS MEMS VSS 2f
.ends
.subckt virlo_oa VDD VSS IN MEMS
XM1 MEMS IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def write_leakage(path, conductances):
    path.write_text("v(mems) " + " ".join(f"leak_{name}" for name in conductances) + "\n"
                    + "0.5 " + " ".join(f"{value:.6e}" for value in conductances.values()) + "\n")


# INTEGRATION AND REFERRAL
def test_integrate_a_flat_density():
    frequencies = [600 + 10 * i for i in range(141)]
    assert noise.integrate(frequencies, [2.0] * len(frequencies)) == pytest.approx(2.0 * 1400)


def test_input_noise_of_a_flat_spectrum_through_a_gain():
    density = 100e-9 * 50
    total = noise.input_noise(BAND, [density] * len(BAND), [50.0] * len(BAND))
    assert total == pytest.approx(100e-9 * math.sqrt(1400), rel=1e-9)


def test_a_gain_twice_as_high_halves_the_input_noise():
    low = noise.input_noise([600.0, 2000.0], [1e-6, 1e-6], [100.0, 100.0])
    high = noise.input_noise([600.0, 2000.0], [1e-6, 1e-6], [50.0, 50.0])
    assert high == pytest.approx(2 * low, rel=1e-12)


def test_input_noise_refuses_a_dead_gain():
    with pytest.raises(ValueError):
        noise.input_noise([600.0, 2000.0], [1e-6, 1e-6], [0.0, 10.0])


def test_density_between_grid_points_follows_a_power_law():
    frequencies = [500.0, 2000.0]
    assert noise.at_frequency(frequencies, [4e-7, 1e-7], 1000.0) == pytest.approx(2e-7, rel=1e-12)
    with pytest.raises(ValueError):
        noise.at_frequency(frequencies, [4e-7, 1e-7], 3000.0)


def test_a_grid_short_of_the_band_is_refused():
    short = [600.0 * (2000.0 / 600.0) ** (i / 40) for i in range(40)]
    with pytest.raises(ValueError, match="not over the band"):
        noise.check_band(short)
    with pytest.raises(ValueError, match="not over the band"):
        noise.check_band([630.0, 2000.0])
    noise.check_band([600.0, 1000.0, 2000.0])


# DEVICES AND BLOCKS
def test_sources_of_a_device_are_not_devices():
    names = ["m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt",
             "m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt.1overf",
             "m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt.id",
             "m.xibias.xout.msky130_fd_pr__pfet_01v8_lvt"]
    assert noise.devices(names) == [names[0], names[3]]


def test_blocks_come_from_instance_names():
    assert noise.block_of("m.xafe.xoa.xmna.msky130_fd_pr__nfet_01v8") == "oa"
    assert noise.block_of("m.xafe.xcmp1.xmi1.msky130_fd_pr__nfet_01v8") == "cmp"
    assert noise.block_of("m.xibias.xout.msky130_fd_pr__pfet_01v8_lvt") == "board"
    assert noise.block_of("m.xafe.xoax.xm1.msky130_fd_pr__nfet_01v8") == "other"


@pytest.mark.parametrize("first, second", [(9.0, 16.0), (16.0, 9.0)])
def test_unequal_shares_in_both_orders(first, second):
    blocks = noise.shares({"m.xafe.xsf.xm1.msky130_fd_pr__pfet_01v8": first,
                           "m.xafe.xoa.xm2.msky130_fd_pr__nfet_01v8": second})
    assert blocks["sf"] == pytest.approx(first / 25)
    assert blocks["oa"] == pytest.approx(second / 25)


def test_shares_of_nothing_fail():
    with pytest.raises(ValueError):
        noise.shares({})


# LEAKAGE ON MEMS
def test_junctions_on_mems_are_found_by_drain_and_source():
    assert noise.junctions_on(FOLLOWER) == ["xmrb1", "xmrb2", "xmsw"]


def test_a_netlist_without_the_follower_is_refused():
    with pytest.raises(ValueError, match="no cell"):
        noise.junctions_on(FOLLOWER.replace("virlo_sf", "virlo_sx"))


def test_leakage_file_is_read_by_device(tmp_path):
    write_leakage(tmp_path / "leakage.dat", {"xmrb1": 5.7e-13, "xmsw": 4e-13})
    assert noise.read_leakage(tmp_path / "leakage.dat") == {"xmrb1": 5.7e-13, "xmsw": 4e-13}
    (tmp_path / "garbled.dat").write_text("v(mems) leak_xmrb1\n0.5\n")
    with pytest.raises(SpiceError):
        noise.read_leakage(tmp_path / "garbled.dat")
    with pytest.raises(SpiceError):
        noise.read_leakage(tmp_path / "missing.dat")


def test_a_junction_without_its_noise_source_is_refused():
    junctions = ["xmrb1", "xmsw"]
    spectra = {"rleak_mrb1": [1.0], "rleak_msw": [1.0]}
    noise.check_leakage(junctions, {"xmrb1": 5e-13, "xmsw": 4e-13}, spectra)
    with pytest.raises(ValueError, match="no conductance"):
        noise.check_leakage(junctions, {"xmrb1": 5e-13}, spectra)
    with pytest.raises(ValueError, match="no noise source"):
        noise.check_leakage(junctions, {"xmrb1": 5e-13, "xmsw": 4e-13}, {"rleak_mrb1": [1.0]})
    with pytest.raises(ValueError, match="not a leakage"):
        noise.check_leakage(junctions, {"xmrb1": -5e-13, "xmsw": 4e-13}, spectra)


def test_leakage_sources_form_their_own_block():
    assert noise.block_of("rleak_mrb1") == "leakage"
    assert noise.block_of("m.xafe.xsf.xmrb1.msky130_fd_pr__pfet_01v8") == "sf"


# OPERATING POINT CHECK
def test_a_noise_gain_from_another_operating_point_is_refused():
    noise.check_gain([80.0, 70.0], [80.2, 69.8])
    with pytest.raises(ValueError):
        noise.check_gain([80.0, 70.0], [0.1, 0.1])


def test_a_converged_operating_point_passes():
    noise.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_a_transient_operating_point_is_refused():
    with pytest.raises(SpiceError, match="transient"):
        noise.check_operating_point("Warning: source stepping failed\nNote: Transient op started\n")


def test_the_series_resistor_reset_is_named():
    log = ("Warning: Drain conductance reset to 1.0e3 mho.\n"
           "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SpiceError, match="nrd or nrs"):
        noise.check_operating_point(log)


# WHOLE BENCH OUTPUT
def test_known_bench_output(tmp_path, monkeypatch, capsys):
    count = len(BAND)
    gain_mems, gain_source = 100.0, 0.75
    follower, amplifier, leak = 60e-9 * gain_mems, 80e-9 * gain_mems, 20e-9 * gain_mems
    output = [math.sqrt(follower ** 2 + amplifier ** 2 + 3 * leak ** 2)] * count
    write_spectra(tmp_path / "spectrum.dat", BAND, output,
                  [value / (gain_mems * gain_source) for value in output],
                  {"m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt": [follower] * count,
                   "m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt.id": [follower] * count,
                   "m.xafe.xoa.xmna.msky130_fd_pr__nfet_01v8": [amplifier] * count,
                   "onoise_rleak_mrb1": [leak] * count,
                   "onoise_rleak_mrb1_thermal": [leak] * count,
                   "onoise_rleak_mrb2": [leak] * count,
                   "onoise_rleak_msw": [leak] * count})
    write_leakage(tmp_path / "leakage.dat", {"xmrb1": 5e-13, "xmrb2": 5e-13, "xmsw": 2.5e-13})
    (tmp_path / "cells.spice").write_text(FOLLOWER)
    rows = ["frequency gain_mems gain_source"]
    rows += [f"{frequency:.9e} {gain_mems} {gain_source}" for frequency in BAND]
    (tmp_path / "gain.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("Note: True gmin stepping completed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert noise.main() == 0
    printed = capsys.readouterr().out
    total = math.sqrt(60e-9 ** 2 + 80e-9 ** 2 + 3 * 20e-9 ** 2)
    assert f"vn_uvrms = {total * math.sqrt(1400) * 1e6:.4g}" in printed
    assert f"share_sf_pct = {3600 / 11200 * 100:.3g}" in printed
    assert f"share_oa_pct = {6400 / 11200 * 100:.3g}" in printed
    assert f"share_leakage_pct = {1200 / 11200 * 100:.3g}" in printed
    assert f"vn_leakage_uvrms = {math.sqrt(3) * 20e-9 * math.sqrt(1400) * 1e6:.4g}" in printed
    assert "leakage_ps = 1.25" in printed
    assert "vn_1khz_sf_nv = 60" in printed


def test_a_bench_without_a_junction_source_is_refused(tmp_path, monkeypatch):
    count = len(BAND)
    output = [1e-6] * count
    write_spectra(tmp_path / "spectrum.dat", BAND, output, [1e-8] * count,
                  {"m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt": [1e-6] * count,
                   "onoise_rleak_mrb1": [1e-12] * count})
    (tmp_path / "gain.dat").write_text("frequency gain_mems gain_source\n"
                                       + "".join(f"{f:.9e} 100 1\n" for f in BAND))
    write_leakage(tmp_path / "leakage.dat", {"xmrb1": 5e-13, "xmrb2": 5e-13, "xmsw": 2.5e-13})
    (tmp_path / "cells.spice").write_text(FOLLOWER)
    (tmp_path / "run.log").write_text("Note: True gmin stepping completed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no noise source"):
        noise.main()


def test_a_run_without_its_log_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SpiceError, match="log"):
        noise.main()


def test_missing_spectrum_file_raises(tmp_path):
    with pytest.raises(SpiceError):
        noise.read_spectra(tmp_path / "spectrum.dat")


def test_garbled_spectrum_file_raises(tmp_path):
    (tmp_path / "spectrum.dat").write_text(
        "frequency onoise_spectrum inoise_spectrum onoise.m.x1\n600 1e-6 1e-8\n")
    with pytest.raises(SpiceError):
        noise.read_spectra(tmp_path / "spectrum.dat")


def test_spectrum_file_without_devices_raises(tmp_path):
    (tmp_path / "spectrum.dat").write_text(
        "frequency onoise_spectrum inoise_spectrum\n600 1e-6 1e-8\n2000 1e-6 1e-8\n")
    with pytest.raises(SpiceError):
        noise.read_spectra(tmp_path / "spectrum.dat")


def test_device_spectra_that_do_not_add_up_are_refused():
    spectra = {"m.xafe.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt": [1e-6, 1e-6]}
    with pytest.raises(ValueError):
        noise.analyse([600.0, 2000.0], [2e-6, 2e-6], [2e-8, 2e-8], spectra, [100.0, 100.0], [1.0, 1.0])
