import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import pairs  # noqa: E402

NETLIST = """* virlo_oa, extracted by Magic
.subckt virlo_oa VDD VSS IN REF OUTP OUTN VBP VBN VCM SW_OA SW_OAB
X0 OUTN ga vfoot VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=2
X1 VSS SW_OA sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025
Cw0 ga VSS 100e-15
Cw1 gb VSS 1.05e-13
Cw2 IN ga 400f
Cw3 REF gb 0.4p
Cw4 ga gb 2e-15
Cw5 OUTN SW_OA 0.5e-15
Cw6 OUTP SW_OA 0.25e-15
Cw7 OUTN VSS 40e-15
Cw8 OUTP VSS
+ 42e-15
Cw9 IN VSS 1e-13
Cw10 REF VSS 1e-13
.ends virlo_oa
"""


def test_totals_count_every_coupling_once_in_femtofarads():
    caps = pairs.couplings(NETLIST)
    assert pairs.total(caps, "GA") == pytest.approx(502.0)
    assert pairs.total(caps, "gb") == pytest.approx(507.0)
    assert pairs.total(caps, "GA", "VSS") == pytest.approx(100.0)
    assert pairs.total(caps, "OUTP", "VSS") == pytest.approx(42.0)
    assert pairs.total(caps, "OUTN", "SW_OA") == pytest.approx(0.5)


def test_difference_is_right_less_left_over_the_mean():
    assert pairs.difference(100.0, 105.0) == pytest.approx(4.878, abs=1e-3)
    assert pairs.difference(105.0, 100.0) == pytest.approx(-4.878, abs=1e-3)


def test_table_rows_carry_the_figures():
    caps = pairs.couplings(NETLIST)
    text = pairs.table({"virlo_oa": caps}, "abc1234", "2026-12-24")
    assert text.splitlines()[0].startswith("Written by doc/pairs.py")
    assert "| virlo_oa | GA | GB | 502.0 | 507.0 | +0.99 | 100.0 | 105.0 | +4.88 |" in text
    assert "| virlo_oa | SW_OA | OUTN | OUTP | 0.500 | 0.250 |" in text


@pytest.mark.parametrize("text", [
    "",
    "Cw0 ga VSS 1f\n",
    ".subckt virlo_oa VSS\nCw0 ga VSS 1f\n",
    ".subckt virlo_oa VSS\nCw0 ga VSS\n.ends\n",
    ".subckt virlo_oa VSS\nCw0 ga VSS lots\n.ends\n",
    ".subckt virlo_oa VSS\nQ1 a b c npn\n.ends\n",
    ".subckt virlo_oa VSS\nX0 a b c d nfet\n.ends\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(pairs.NetlistError):
        pairs.couplings(text)


def test_a_missing_net_fails():
    with pytest.raises(pairs.NetlistError):
        pairs.total(pairs.couplings(NETLIST), "X1")
