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
| Input noise, 600 Hz to 2 kHz | 5 uVrms | 3.92 | 4.92 | 3.96 | 4.75 |
| AMP2 phase margin | 60 deg | 94.6 | 99.7 | 93.7 | 101.3 |
| AMP2 CMFB phase margin | 45 deg | 59.3 | 58.8 | 55.8 | 63.3 |
| OA CMFB phase margin | 45 deg | 99.6 | 89.6 | 94.9 | 90.8 |
| Largest trim step | 1.6 dB | 1.45 | 1.47 | 1.45 | 1.44 |
| Trim span | 12 dB | 12.9 | 13.5 | 12.9 | 14.4 |
| CMP rise, fall | 1000 ns | 20, 16 | 28, 22 | 19, 17 | 20, 19 |
| Power-up: ARMED after the ramp | 3 ms | 0.99 | 0.74 | 0.99 | 0.74 |
| Power-up: 1 mV tone to WUP | 2 ms | 0.17 | 0.20 | 0.17 | 0.23 |

The noise at ff_hot_low (4.92 uVrms) is the highest we have seen, 0.08 uV under the limit. The
drift at ff_hot_low is taken against ff at 27 C and the same 1.62 V supply.

Run: `make crossings` on the tree of commit e2731a2 with `CROSSING_BENCHES` including the
noise bench (2026-12-23). The noise and trip rows were run again with `signoff sim
benches/crossings.toml noise` and `trip` at each crossing on the tree of commit ae4d119
(2026-12-23), after the noise bench was made to integrate up to 2 kHz and the trip bench to
take its bias from the bias block. The trip points do not depend on the kit's resistors and
capacitors, so the trip rows at ss_low_rc equal those at ss_cold but for the edges.
