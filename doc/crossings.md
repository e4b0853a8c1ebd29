# Crossings

The sign-off corners pair slow devices with cold and the low supply, and fast devices with hot
and the high supply. We also ran each block's shortest bench at the other crossings that the
specification's ranges allow:

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ss_low_rc | ss | 1.62 V | 0 C | low |
| ff_high_rc | ff | 1.98 V | 70 C | high |

The benches are the gain bench (follower, OA and AMP2: corners and drift), the stability bench
(AMP2 and both CMFB loops), the noise bench (with a 4kTG source for each junction on MEMS), the
trip bench (comparator), the start-up bench (bias, BIAS_OK and the controller's reset, with a
1 mV tone after power-up) and the normal-mode bench (the follower's current 16 T after NORMAL
rises, over its settled value). The OA and AMP2 are simulated as extracted from their layouts,
the rest from their schematics. Every row held at every crossing, so no block needed mending
and no new row was added.

| Row | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| MEMS-node corner | 0.5 Hz | 0.036 | 0.19 | 0.036 | 0.19 |
| OA servo corner | 20 Hz | 0.096 | 1.45 | 0.12 | 1.25 |
| AMP2 corner | 150 Hz | 0.007 | 0.16 | 0.009 | 0.12 |
| Chain gain drift from 27 C | 1 dB | -0.07 | +0.22 | -0.07 | -0.28 |
| Input noise, 600 Hz to 2 kHz | 4.5 uVrms (budget), 5 (specification) | 3.55 | 4.46 | 3.60 | 4.30 |
| of which the MEMS junctions | | 0.28 | 0.71 | 0.28 | 0.71 |
| AMP2 phase margin | 60 deg | 95.9 | 101.1 | 95.3 | 102.8 |
| AMP2 CMFB phase margin | 45 deg | 57.3 | 56.4 | 53.2 | 61.6 |
| OA CMFB phase margin | 45 deg | 92.0 | 83.2 | 86.8 | 84.8 |
| Largest trim step | 1.6 dB | 1.48 | 1.42 | 1.48 | 1.45 |
| Trim span | 12 dB | 13.1 | 13.1 | 13.1 | 13.5 |
| Power-up: ARMED after the ramp | 3 ms | 0.99 | 0.74 | 0.96 | 0.74 |
| Power-up: 1 mV tone to WUP | 2 ms | 0.17 | 0.17 | 0.17 | 0.20 |
| Normal-mode current at 16 T over settled | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 |
| Normal-mode current (uA) | recorded | 4.47 | 4.92 | 4.47 | 5.42 |
| Follower's asleep current (nA) | recorded | 169 | 179 | 169 | 190 |

The noise at ff_hot_low (4.46 uVrms with the junctions' 0.71 uVrms in it) is the highest we
have seen, 0.04 uV under the noise budget's 4.5 uVrms. The drift at ff_hot_low is taken
against ff at 27 C and the same 1.62 V supply.

Run: `make crossings` on the tree of commit 07c7742 (2026-12-23), which runs `signoff sim
benches/crossings.toml BENCH --corner CROSSING --samples 0` for each bench and crossing.

## Trim at ff with ten mismatch samples

The locked mismatch rows of the trimmed threshold run five samples at tt. A part that woke in
silence at its trimmed code was found in a mismatch sample at ff (the design review, RV-15),
so we also ran the trim bench at ff with ten samples. Each sample is trimmed by the tester's
four trials at 27 C and 1.8 V and then bisected to 0.5 dB at ff (70 C, 1.98 V) and at 0 C,
1.98 V. No trial of any sample woke in silence.

| Run | Code | 70 C, 1.98 V (uV) | 0 C, 1.98 V (uV) | Code 5 at ff (uV) | Trials |
|---|---|---|---|---|---|
| ff, no mismatch | 3 | 367.2 | 276.9 | 441.4 | 14 |
| sample 1 | 3 | 346.6 | 246.8 | 441.4 | 12 |
| sample 2 | 3 | 346.6 | 261.4 | 441.4 | 11 |
| sample 3 | 3 | 346.6 | 261.4 | 441.4 | 11 |
| sample 4 | 4 | 346.6 | 246.8 | 380.1 | 12 |
| sample 5 | 4 | 367.2 | 276.9 | 426.5 | 11 |
| sample 6 | 3 | 346.6 | 261.4 | 441.4 | 11 |
| sample 7 | 3 | 367.2 | 276.9 | 467.6 | 12 |
| sample 8 | 3 | **518.6** | 276.9 | 660.5 | 21 |
| sample 9 | 3 | 367.2 | 261.4 | 467.6 | 13 |
| sample 10 | 3 | 346.6 | 261.4 | 441.4 | 11 |

Sample 8 misses the specification's 450 uV at 70 C. Its 300 uV trial at code 3 woke only
0.87 ms after the tone began, where the other samples woke within a few cycles, so it keeps a
code that sits at the edge of the test tone, and at ff, 70 C it needs 518.6 uV. We have not
found the cause yet; the case stays in signoff/pending (trim_ff_mismatch_hot).

Run: `signoff sim signoff/virlo.toml trim --corner ff --samples 10` on commit 07c7742
(2026-12-23, OA and AMP2 extracted, rest schematic), 41 CPU-minutes.
