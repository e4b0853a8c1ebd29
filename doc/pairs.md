Written by doc/pairs.py from the netlists of `make pex` (`signoff extract signoff/CELL.toml CELL`) on the tree of commit e1d255b (2026-12-23).

# Differential pairs after extraction

Each net's total is its extracted capacitance to every other net, its partner's included. A difference is the right half's figure less the left half's, in percent of their mean, and the target is 2% for each pair.

| Cell | Left | Right | Total left (fF) | Total right (fF) | Difference (%) | To VSS left (fF) | To VSS right (fF) | Difference (%) |
|---|---|---|---|---|---|---|---|---|
| virlo_oa | IN | REF | 503.3 | 501.9 | -0.27 | 107.6 | 106.8 | -0.77 |
| virlo_oa | GA | GB | 595.9 | 595.6 | -0.04 | 116.6 | 117.0 | +0.28 |
| virlo_oa | OUTN | OUTP | 73.8 | 73.9 | +0.20 | 45.6 | 45.8 | +0.38 |
| virlo_amp2 | INN | INP | 274.9 | 275.7 | +0.30 | 67.0 | 68.4 | +2.18 |
| virlo_amp2 | SN | SP | 376.3 | 377.1 | +0.20 | 67.4 | 67.1 | -0.46 |
| virlo_amp2 | X1 | X2 | 107.9 | 107.8 | -0.02 | 21.9 | 21.8 | -0.41 |
| virlo_amp2 | OUTP | OUTN | 156.6 | 156.6 | +0.01 | 52.5 | 52.5 | +0.00 |

The coupling of each switched net to each switch line, which sets the charge that a release leaves on each half:

| Cell | Switch line | Left | Right | Left (fF) | Right (fF) |
|---|---|---|---|---|---|
| virlo_oa | SW_OA | GA | GB | 0.274 | 0.274 |
| virlo_oa | SW_OA | OUTN | OUTP | 0.164 | 0.164 |
| virlo_oa | SW_OAB | GA | GB | 0.124 | 0.124 |
| virlo_oa | SW_OAB | OUTN | OUTP | 0.076 | 0.076 |
| virlo_amp2 | SW_AMP2 | SN | SP | 0.286 | 0.286 |
| virlo_amp2 | SW_AMP2 | X1 | X2 | 0.151 | 0.151 |
| virlo_amp2 | SW_AMP2 | OUTP | OUTN | 0.175 | 0.175 |
| virlo_amp2 | SW_AMP2B | SN | SP | 0.018 | 0.018 |
| virlo_amp2 | SW_AMP2B | X1 | X2 | 0.137 | 0.137 |
| virlo_amp2 | SW_AMP2B | OUTP | OUTN | 0.190 | 0.190 |
