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
(AMP2 and both CMFB loops), the noise bench, the trip bench (comparator) and the start-up bench
(bias, BIAS_OK and the controller's reset, with a 1 mV tone after power-up). The OA and AMP2 are
simulated as extracted from their layouts, the rest from their schematics. Every row held at
every crossing, so no block needed mending and no new row was added.

| Row | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| MEMS-node corner | 0.5 Hz | 0.036 | 0.19 | 0.036 | 0.19 |
| OA servo corner | 20 Hz | 0.096 | 1.45 | 0.12 | 1.26 |
| AMP2 corner | 150 Hz | 0.007 | 0.16 | 0.009 | 0.12 |
| Chain gain drift from 27 C | 1 dB | -0.07 | +0.18 | -0.07 | -0.31 |
| Input noise, 600 Hz to 2 kHz | 5 uVrms | 3.78 | 4.75 | 3.82 | 4.58 |
| AMP2 phase margin | 60 deg | 94.6 | 99.7 | 93.7 | 101.3 |
| AMP2 CMFB phase margin | 45 deg | 59.3 | 58.8 | 55.8 | 63.3 |
| OA CMFB phase margin | 45 deg | 99.6 | 89.6 | 94.9 | 90.8 |
| Largest trim step | 1.6 dB | 1.40 | 1.37 | 1.40 | 1.44 |
| Trim span | 12 dB | 12.6 | 12.8 | 12.6 | 13.1 |
| CMP rise, fall | 1000 ns | 22, 17 | 26, 19 | 22, 17 | 20, 19 |
| Power-up: ARMED after the ramp | 3 ms | 0.99 | 0.74 | 0.99 | 0.74 |
| Power-up: 1 mV tone to WUP | 2 ms | 0.17 | 0.20 | 0.17 | 0.23 |

The noise at ff_hot_low (4.75 uVrms) is the highest we have seen, 0.25 uV under the limit. The
drift at ff_hot_low is taken against ff at 27 C and the same 1.62 V supply.

Run: `make crossings` on the tree of commit e2731a2 with `CROSSING_BENCHES` including the
noise bench (2026-12-23). The trip bench has no resistors or capacitors of the kit, so its
ss_low_rc figures equal those of ss_cold.
