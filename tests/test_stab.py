import pytest

from virlo.spice import SpiceError
from virlo.stab import closing_device

EXTRACTED = """.subckt virlo_amp2 VDD VSS INP INN OUTP OUTN
X7 cmfb cmfb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X10 x1 cmfb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X12 VDD cmfb x2 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=8
X13 tail sn x2 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
C3 x1 VSS 1.2f
.ends
.subckt virlo_oa VDD VSS IN REF OUTP OUTN
XMF VFOOT VCMFB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends
"""


def test_the_load_is_found_in_either_order():
    assert closing_device(EXTRACTED, "virlo_amp2", "X1", "CMFB") == \
        "m.xafe.xamp2.x10.msky130_fd_pr__pfet_01v8"
    assert closing_device(EXTRACTED, "virlo_amp2", "X2", "CMFB") == \
        "m.xafe.xamp2.x12.msky130_fd_pr__pfet_01v8"


def test_a_schematic_device_keeps_its_name():
    assert closing_device(EXTRACTED, "virlo_oa", "VFOOT", "VCMFB") == "m.xafe.xoa.xmf.msky130_fd_pr__nfet_01v8"


def test_no_match_fails():
    with pytest.raises(SpiceError):
        closing_device(EXTRACTED, "virlo_amp2", "X1", "VBN")


def test_two_matches_fail():
    doubled = EXTRACTED.replace("X7 cmfb cmfb", "X7 x1 cmfb")
    with pytest.raises(SpiceError):
        closing_device(doubled, "virlo_amp2", "X1", "CMFB")


def test_a_missing_cell_fails():
    with pytest.raises(SpiceError):
        closing_device(EXTRACTED, "virlo_cmp", "A", "B")
