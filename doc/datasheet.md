# Virlo datasheet

Virlo is an always-on acoustic wake-up macro for a SKY130 microcontroller. It watches a
capacitive MEMS microphone while the core sleeps, draws about 1.5 uA, and raises WUP within
2 ms of sound above a threshold that is trimmed once on the production tester. It has no
envelope detector. A source follower, an open-loop amplifier (OA) and a capacitive-feedback
amplifier (AMP2) raise the tone by about 40 dB, and two continuous-time comparators, one for
each polarity, turn every crossing of a trimmed offset into an edge. A SystemVerilog wake
controller asserts WUP on the first edge and releases it after a programmable silence.

Every figure here comes from simulation in ngspice with the sky130A PDK. The OA and AMP2 are
simulated as extracted from their layouts (capacitance only), the follower, comparators and
bias block from their schematics, and the controller as its RTL or as the kit cells of its
routed netlist. Nothing has been measured on silicon. Unless it says otherwise, a figure here
comes from `make check` on a clean clone of commit d868c1d (2026-12-23), at the corner named,
with that netlist, and a figure of the model says so.

## Block diagram

```
          VDD                                                                      VDD
 MEMS ──┬──[ SF ]──SFOUT──┬──► main channel (later)
        │   low-power or  │
        │   normal mode   └─[8 pF]─┬─[ OA ]═══[ AMP2 ]═══╦═[ CMP0 + trim DAC ]── CMP0 ─┐
 pseudo-R + settle switch          │  gm ratio  Cin/Cf=4 ╚═[ CMP1 + trim DAC ]── CMP1 ─┤
                          pseudo-R + switch    pseudo-R + switch   (inputs swapped)  │
 IBIAS ─[ BIAS: mirrors, VCM, VB_SF, BIAS_OK, power-down, switch drivers ]           │
 CLK, EN, HOLD[2:0] ────[ CTRL: edge capture, synchroniser, hold count, settle windows ]◄┘
          VSS                  │ WUP, ARMED, NORMAL, SETTLE_SF, SETTLE_OA, SETTLE_AMP2   VSS
```

| Block | Function | Asleep current at tt |
|---|---|---|
| Source follower (SF) | stacked-PMOS follower on the MEMS node, pseudo-resistor bias | 180 nA |
| OA | pseudo-resistor high-pass into low-Vt inverters with diode loads and CMFB, gain about 26 | 513 nA |
| AMP2 | capacitive feedback around a two-stage OTA with CMFB, gain 4 | 318 nA |
| Comparators | two positive-feedback comparators, each with a 4-bit current trim DAC | 241 nA |
| Bias | mirrors from IBIAS, VCM buffer, follower bias, BIAS_OK, settle-switch drivers | 117 nA |
| Controller | 223 kit cells of the routed netlist | 21 nA |

The block currents come from the split bench (an operating point with each block on its own
ammeter) and the controller's from the idle bench, both at tt in the CI run of commit d868c1d
(2026-12-23) that the electrical table comes from. IBIAS itself adds its 104 nA, so the
macro draws 1.486 uA (idle bench, tt). The split is drawn in figures/current.png.

![Asleep current by block](figures/current.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal |
| MEMS | analog in | MEMS sense node, gate of the follower |
| SFOUT | analog out | follower output, for the main channel |
| IBIAS | analog in | 100 nA reference current, sourced by the system into the macro |
| CLK | in | 32.768 kHz, always running |
| EN | in | high enables the macro; low powers the analog down and resets the controller |
| TRIM[3:0] | in | threshold code, a higher code gives a higher threshold |
| HOLD[2:0] | in | silence before WUP falls, 2^(HOLD+1) clock periods |
| WUP | out | wake request |
| ARMED | out | high from the end of the first settle window until reset |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| IBIAS | | 100 | | nA |
| CLK | | 32.768 | | kHz |
| MEMS source | | 1 pF behind the tone, 0.3 pF on the node | | |
| Load on SFOUT | | 200 | | fF |

The benches run at tt (27 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V), with five
fixed-seed mismatch samples at tt where a row asks for them. Crossings of the ranges
(ss cold at the low supply, ff hot at the low supply, passives against transistors) are run
outside CI and recorded in doc/crossings.md.

## Modes

- **Asleep and armed.** EN is high, NORMAL is low and the follower runs at about 150 nA. The
  chain is open loop from the MEMS node to the comparators, whose inputs carry the tone at
  about 100 times its size. Any comparator edge starts a wake.
- **Normal.** WUP and NORMAL rise together. The follower moves to its normal mode of a few
  microamps for the main channel. Its gate charge steps the MEMS node, so all three settle
  switches close as they do at a fall and open in stages (SF, OA, AMP2) within 20 clock
  periods. Every comparator edge after the window restarts the silence count, so WUP stays
  high while the edges come closer together than the hold: at HOLD = 5, for as long as a
  1 kHz tone lasts (sustain bench).
- **Hold.** WUP and NORMAL fall when the silence count reaches 2^(HOLD+1) periods, that is 2
  periods (61 us) at HOLD = 0 up to 256 periods (7.8 ms) at HOLD = 7. A tone gives comparator
  edges only near its peaks, so the longest gap between edges is close to half its period. At
  HOLD = 0 to 3 the hold (2 to 16 periods, at most 0.49 ms) is shorter than that gap for a
  continuous 1 kHz tone, so WUP falls inside the tone and rises again after the settle window,
  and NORMAL follows each edge. A lower tone needs a longer hold. HOLD passes a two-flop
  synchroniser and is taken only when two successive samples agree, so a change of HOLD takes
  effect once the synchroniser has taken it, a few periods after the pins change. The logic
  bench requires WUP to fall within 10 periods of a step from HOLD = 5 to 0 after a burst.
- **Disabled.** EN low opens the bias, switches the VCM buffer and its sense string off,
  holds each comparator's output low with its input pulled to VDD, and holds the controller in
  reset. The macro then draws 0.021 uA (idle bench at tt, run of d868c1d).
- **Trim.** TRIM[3:0] sets the comparators' offset through a binary-weighted current DAC on a
  pedestal of 5.5 LSB. The comparator's tail and the DAC copy one diode, so their ratio is a
  count of matched units. At the three corners the largest step between adjacent codes is 1.36
  to 1.48 dB (1.30 to 1.50 dB in the five samples at tt) and code 15 sits 13.1 to 13.5 dB over code 0 (trip bench, comparator schematic,
run of d868c1d, and figures/trip.png).

## Timing

All times are in CLK periods, T = 30.5 us. Reset is asynchronous on EN low or BIAS_OK low and
is released on a clock edge.

```
EN          ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
SETTLE_SF   ____/‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾\________________________/‾‾‾‾\_______
SETTLE_OA   ____/‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾‾\_______________________/‾‾‾‾‾\______
SETTLE_AMP2 ____/‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾\______________________/‾‾‾‾‾‾\_____
ARMED       _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
tone        ______________________________/\/\/\/\/\/\/\/\/\/\/\/\___________________________
WUP         ___________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________
                |release  |32 |34 |36 |40      |<3 T|16, 18, 20|24 T|silence|16, 18, 20  |24 T
                                                                    |2^(HOLD+1) T|
```

| Event | Action |
|---|---|
| reset released | all settle switches close for 32 T, then open at 32 T (SF), 34 T (OA) and 36 T (AMP2) |
| 40 T after release | capture enabled, ARMED rises (1.28 ms after EN at every corner, chain bench) |
| comparator edge | captured by a flop on that edge, then a two-flop synchroniser; WUP rises within 3 T |
| WUP rises | NORMAL rises, all switches close and open at 16 T (SF), 18 T (OA) and 20 T (AMP2), capture and the silence count restart 24 T after the rise |
| each captured edge while WUP is high | the silence count restarts |
| silence count at 2^(HOLD+1) T | WUP and NORMAL fall |
| WUP falls | NORMAL falls, all switches close and open at 16 T, 18 T and 20 T as at the rise, capture is enabled 24 T after the fall |

After the fall, no WUP comes in silence for 4.8 ms at the shortest hold at every corner, and
a 1 mV tone that starts 15 T after the burst ends, so that it is on while the switches open,
still wakes the part within 0.53 ms of its onset (chain and rewake benches in the run of
d868c1d, OA and AMP2 extracted). A tone that is already on at the fall waits for capture, which
opens 24 T after the fall. Under continuous sound at HOLD = 5 WUP stays high for as long as
the tone lasts, and falls 2.04 to 2.13 ms after it ends, within the hold of 64 T and one
window (sustain bench, 20 ms tones at 1 mV and at twice the trimmed threshold, same run).

## Production trim

The threshold is trimmed once on the tester at 27 C and 1.8 V with a 1 kHz tone of 300 uV
peak at the MEMS node. Each trial runs as follows:

1. With the tone off, raise EN and wait for ARMED.
2. Start the tone, and read WUP over the next 2 ms.
3. Stop the tone and lower EN before the next trial.

The four trials set the code bits from the top down, and a bit is kept when the part still
wakes, so the part keeps the highest code whose threshold lies under 300 uV. A part trimmed
this way reads one step or less under 300 uV at 27 C, and its threshold then follows the
chain's gain and the DAC over temperature and supply (electrical table, rows
trimmed_threshold_cold and trimmed_threshold_hot). A tone left on while EN is pulsed is
stored as offset when AMP2's settle switch opens, so the search must see silence at every
release.

## Main curves

<!-- BEGIN figures (generated by doc/tables.py from a signoff run; do not edit by hand) -->
`make figures` (doc/plot_figures.py) drew every curve below from the folders of that run, `make check` on commit d868c1d (2026-12-23): the model bench at tt, ss and ff, and the split and idle benches at tt. The layouts are those that `make layout` draws on the same commit.
<!-- END figures -->

![Detection probability against tone amplitude](figures/detection.png)

Detection within 2 ms against the tone's peak at MEMS, at the trimmed code: the model's curve
at each corner, with the transistor trials of the same run at the transistors' code as points
(woke at 1, silent at 0). The curves include the noise from .noise, which the transistor
trials do not have, so a silent trial can sit where the curve is above zero.

![Trip point against trim code](figures/trip.png)

Trip (rising output) and release points of CMP0 against code, from the model bench's
comparator sweep with the bias block and board reference of the macro.

![Input noise density](figures/noise.png)

Input-referred noise density at the MEMS node from .noise, asleep and armed. The band of the
noise row is shaded.

![Chain gain against frequency](figures/gain.png)

Gain from MEMS to the comparators' input from the AC analysis at the DC operating point, and
the model's chain: the product of the block gains at 1 kHz after the settle release, moved
along first-order corners from the AC analysis. The two differ by 0.16 dB or less in the band
at the three corners, and by 0.68 dB at ff, 27 C and 1.8 V, where the part is trimmed.

![OA layout](figures/virlo_oa_layout.png) ![AMP2 layout](figures/virlo_amp2_layout.png)

The drawn OA (39098 um2) and AMP2 (31143 um2). Each half climbs in its own riser channel, the
mirror of the other, and every switch lane carries a kit antenna diode. Their input devices sit in common centroid
with dummies, their unit MIM capacitors in common centroid with a dummy column at each end,
and every transistor has its own guard ring.

## Electrical characteristics

Every row of the specification and every own row of the project, as `signoff` judged it.
Only a last line of SIGNOFF PASS is signed off. A row that is open stands in signoff/pending
with its reason.

<!-- BEGIN electrical (generated by doc/tables.py from a signoff run; do not edit by hand) -->
From `make check` on a clean clone of commit d868c1d (2026-12-23): `signoff run` ended SIGNOFF PASS on signoff/virlo.toml, SIGNOFF PASS on signoff/virlo_oa.toml, SIGNOFF PASS on signoff/virlo_amp2.toml.

| Row | Condition | Limit | tt | ss | ff | Samples at tt | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| `asleep_current` | VDD plus IBIAS current of the whole macro, logic as kit cells, armed, in silence | at most 3 uA | 1.486 |  |  |  | OA and AMP2 extracted, rest schematic | met |
| `asleep_current_stretch` | stretch goal for the asleep current | at most 1.5 uA (stretch) | 1.486 |  |  |  | OA and AMP2 extracted, rest schematic | met (stretch) |
| `trimmed_threshold` | 1 kHz tone at the follower input, trimmed at 27 C and 1.8 V, bisected to 0.5 dB at the corner | 150 to 450 uV | 287.3 | 246.8 | 367.2 |  | OA and AMP2 extracted, rest schematic | met |
| `trimmed_threshold_mismatch` | fixed-seed mismatch samples at typical, each trimmed on its own | 150 to 450 uV |  |  |  | 275.2 to 300 | OA and AMP2 extracted, rest schematic | met |
| `trimmed_threshold_cold` | the same trim code, threshold at 0 C and the corner supply | 150 to 450 uV | 273 | 246.8 | 276.9 |  | OA and AMP2 extracted, rest schematic | met |
| `trimmed_threshold_cold_mismatch` | fixed-seed mismatch samples at typical, 0 C | 150 to 450 uV |  |  |  | 246.8 to 285 | OA and AMP2 extracted, rest schematic | met |
| `trimmed_threshold_hot` | the same trim code, threshold at 70 C and the corner supply | 150 to 450 uV | 322.6 | 291.7 | 367.2 |  | OA and AMP2 extracted, rest schematic | met |
| `trimmed_threshold_hot_mismatch` | fixed-seed mismatch samples at typical, 70 C | 150 to 450 uV |  |  |  | 327.2 to 356.8 | OA and AMP2 extracted, rest schematic | met |
| `trimmed_threshold_stretch` | stretch window for the trimmed threshold | 200 to 350 uV (stretch) | 287.3 | 246.8 | 367.2 |  | OA and AMP2 extracted, rest schematic | missed (stretch) |
| `trimmed_threshold_cold_stretch` | stretch window at 0 C | 200 to 350 uV (stretch) | 273 | 246.8 | 276.9 |  | OA and AMP2 extracted, rest schematic | met (stretch) |
| `trimmed_threshold_hot_stretch` | stretch window at 70 C | 200 to 350 uV (stretch) | 322.6 | 291.7 | 367.2 |  | OA and AMP2 extracted, rest schematic | missed (stretch) |
| `function_typical` | 1 when ARMED rises, WUP rises in the burst, falls after it, and no other WUP edge occurs | at least 1 | 1 |  |  |  | OA and AMP2 extracted, rest schematic | met |
| `function` | the same sequence at every corner | at least 1 | 1 | 1 | 1 |  | OA and AMP2 extracted, rest schematic | met |
| `latency` | onset of a 1 mV peak 1 kHz tone to WUP, trimmed part | at most 2 ms | 0.1859 | 0.1554 | 0.1859 |  | OA and AMP2 extracted, rest schematic | met |
| `armed_time` | EN rise to ARMED rise | at most 3 ms | 1.277 | 1.277 | 1.277 |  | OA and AMP2 extracted, rest schematic | met |
| `quiet_after_armed` | silence from ARMED rise to the first WUP or the burst onset | at least 2 ms | 2.713 | 2.713 | 2.713 |  | OA and AMP2 extracted, rest schematic | met |
| `quiet_after_armed_mismatch` | fixed-seed mismatch samples at typical | at least 2 ms |  |  |  | 2.713 | OA and AMP2 extracted, rest schematic | met |
| `quiet_after_fall` | hold stepped to its shortest as the burst ends; silence from WUP fall to the next WUP or the end of the run | at least 2 ms | 4.814 | 4.814 | 4.814 |  | OA and AMP2 extracted, rest schematic | met |
| `quiet_after_fall_mismatch` | fixed-seed mismatch samples at typical | at least 2 ms |  |  |  | 4.814 | OA and AMP2 extracted, rest schematic | met |
| `input_noise` | asleep follower, OA and AMP2, referred to the follower input, 600 Hz to 2 kHz | at most 5 uVrms | 3.81 | 3.553 | 4.358 |  | OA and AMP2 extracted, rest schematic | met |
| `amp2_stability` | phase margin of the AMP2 differential feedback loop with its real load | at least 60 deg | 97.91 | 95.94 | 101.5 |  | OA and AMP2 extracted, rest schematic | met |
| `amp2_cmfb_stability` | phase margin of the AMP2 common-mode feedback loop | at least 45 deg | 56.31 | 57.28 | 57.95 |  | OA and AMP2 extracted, rest schematic | met |
| `oa_cmfb_stability` | phase margin of the OA common-mode feedback loop | at least 45 deg | 92.14 | 92 | 83.32 |  | OA and AMP2 extracted, rest schematic | met |
| `startup_armed` | VDD ramped from 0 with EN high, so the power-on reset acts; ramp end to ARMED | at most 3 ms | 0.8361 | 0.9887 | 0.7445 |  | OA and AMP2 extracted, rest schematic | met |
| `startup_wakes` | after that power-up, onset of a 1 mV peak 1 kHz tone to WUP | at most 2 ms | 0.1976 | 0.1671 | 0.1976 |  | OA and AMP2 extracted, rest schematic | met |
| `model_agreement` | model against transistors on the trimmed threshold, same corner | at most 1.5 dB | 0.3942 | 0.2092 | 0.3497 |  | model against transistors | met |
| `logic_bench` | self-checking bench of the wake controller against its reference model | at most 0 | 0 |  |  |  | controller RTL | met |
| `logic_checks` | comparisons made by that bench | at least 1000 | 101714 |  |  |  | controller RTL | met |
| `logic_reset` | outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | controller RTL | met |
| `flow_setup_slow` | worst setup slack at the slow corner, 5% derate | at least 0 ns | 24411 |  |  |  | routed controller | met |
| `flow_hold_slow` | worst hold slack at the slow corner, 5% derate | at least 0 ns | 0.2867 |  |  |  | routed controller | met |
| `flow_setup_fast` | worst setup slack at the fast corner, 5% derate | at least 0 ns | 24413 |  |  |  | routed controller | met |
| `flow_hold_fast` | worst hold slack at the fast corner, 5% derate | at least 0 ns | 0.1354 |  |  |  | routed controller | met |
| `flow_route` | detailed-route DRC violations of the routed controller | at most 0 | 0 |  |  |  | routed controller | met |
| `untrimmed_threshold` | threshold at the nominal code before trim, at the corner's own supply and temperature | recorded (stretch) | 365.9 | 314.3 | 441.4 |  | OA and AMP2 extracted, rest schematic | measured (stretch) |
| `untrimmed_threshold_mismatch` | the same in fixed-seed mismatch samples at typical | recorded (stretch) |  |  |  | 300 to 350.4 | OA and AMP2 extracted, rest schematic | measured (stretch) |
| `latency_tone_at_release` | a 1 mV tone that starts after WUP falls and is on while every settle switch opens; its onset to the next WUP | at most 2 ms | 0.4982 | 0.4982 | 0.5287 |  | OA and AMP2 extracted, rest schematic | met |
| `sustain_held` | 20 ms tones at 1 mV and at twice the corner's trimmed threshold, HOLD = 5: tones in which WUP rose once, stayed high to the end, and fell once in the silence after | at least 2 | 2 | 2 | 2 |  | OA and AMP2 extracted, rest schematic | met |
| `sustain_falls` | WUP falls while either continuous tone is playing | at most 0 | 0 | 0 | 0 |  | OA and AMP2 extracted, rest schematic | met |
| `sustain_fall_time` | end of a continuous tone to WUP's fall, at most the hold of 64 T and one settle window of 24 T | at most 2.686 ms | 2.042 | 2.042 | 2.134 |  | OA and AMP2 extracted, rest schematic | met |
| `release_step` | largest change of AP - AN across a settle-switch opening in silence, at enable and after each fall; 3 mV is a fifth of the code-0 trip point of about 15 mV and near the comparator's hysteresis | at most 3000 uV | 11.59 | 10.75 | 34.12 |  | OA and AMP2 extracted, rest schematic | met |
| `mems_corner` | high-pass corner of the MEMS-node pseudo-resistor, switches open | at most 0.5 Hz | 0.03794 | 0.03648 | 0.1913 |  | OA and AMP2 extracted, rest schematic | met |
| `oa_corner` | high-pass corner of the OA servo, switches open | at most 20 Hz | 0.1118 | 0.09639 | 1.537 |  | OA and AMP2 extracted, rest schematic | met |
| `amp2_corner` | high-pass corner of AMP2's feedback pseudo-resistor, switches open | at most 150 Hz | 0.009025 | 0.00696 | 0.1556 |  | OA and AMP2 extracted, rest schematic | met |
| `gain_drift` | 1 kHz gain of follower, OA and AMP2 at the corner, against the same process and supply at 27 C | -1 to 1 dB | 3e-05 | -0.07139 | -0.2829 |  | OA and AMP2 extracted, rest schematic | met |
| `trim_step` | largest step of the comparator trip point between adjacent codes | at most 1.6 dB | 1.364 | 1.484 | 1.448 |  | OA and AMP2 extracted, rest schematic | met |
| `trim_step_mismatch` | the same with fixed-seed mismatch at typical | at most 1.6 dB |  |  |  | 1.296 to 1.505 | OA and AMP2 extracted, rest schematic | met |
| `trim_monotonic_mismatch` | smallest step between adjacent codes, with mismatch | at least 0.1 dB |  |  |  | 0.6214 to 0.712 | OA and AMP2 extracted, rest schematic | met |
| `trim_span` | trip point of code 15 over code 0 | at least 12 dB | 13.08 | 13.14 | 13.5 |  | OA and AMP2 extracted, rest schematic | met |
| `comparator_edge` | rise time of CMP, which clocks the capture flops | at most 1000 ns | 13.67 | 21.34 | 21.6 |  | OA and AMP2 extracted, rest schematic | met |
| `comparator_edge_fall` | fall time of CMP | at most 1000 ns | 16.43 | 16.69 | 18.79 |  | OA and AMP2 extracted, rest schematic | met |
| `trim_amplitude` | largest distance of any trim trial's peak at MEMS, fitted before its wake, from the wanted peak | at most 0.1 dB | 0.01648 | 0.02021 | 0.01614 |  | OA and AMP2 extracted, rest schematic | met |
| `trim_amplitude_mismatch` | the same in the mismatch samples | at most 0.1 dB |  |  |  | 0.00047 to 0.01115 | OA and AMP2 extracted, rest schematic | met |
| `trim_unfitted` | trim trials whose peak at MEMS could not be fitted | at most 0 | 0 | 0 | 0 |  | OA and AMP2 extracted, rest schematic | met |
| `chain_amplitude` | the same for the chain's search trials and its 1 mV burst | at most 0.1 dB | 0.01388 | 0.01445 | 0.0139 |  | OA and AMP2 extracted, rest schematic | met |
| `chain_unfitted` | chain trials and burst whose peak at MEMS could not be fitted | at most 0 | 0 | 0 | 0 |  | OA and AMP2 extracted, rest schematic | met |
| `gate_bench` | the controller's testbench on the routed netlist, kit cell models with unit delays | at most 0 | 0 |  |  |  | routed controller | met |
| `gate_checks` | comparisons made by that bench | at least 1000 | 101277 |  |  |  | routed controller | met |
| `gate_reset` | outputs of the routed netlist unknown after reset in Icarus | at most 0 | 0 |  |  |  | routed controller | met |
| `gate_trace` | clock edges at which the routed netlist's outputs differ from the RTL's in the same bench | at most 0 | 0 |  |  |  | routed controller | met |
| `netlist_equivalent` | yosys-abc dsec proves the Yosys netlist sequentially equivalent to the routed netlist | at least 1 | 1 |  |  |  | routed controller | met |
| `routed_netlist` | declarations and cells of the netlist just routed that differ from flow/virlo_ctrl_routed.v, which the idle bench simulates | at most 0 | 0 |  |  |  | routed controller | met |
| `current_split` | blocks on their own ammeters against the whole front end, asleep; a split that no longer adds up means the copy has left the front end's netlist | -0.1 to 0.1 % | -2.42e-05 |  |  |  | transistors | met |
| `normal_current_settled` | follower supply current 16 clock periods after NORMAL rises, as SETTLE_SF falls, over its value 2 ms after the rise | 0.9 to 1.1 | 1 | 1 | 1 |  | OA and AMP2 extracted, rest schematic | met |
| `normal_current_ua` | follower supply current in normal mode, 2 ms after NORMAL rises | recorded (stretch) | 5.076 | 4.473 | 5.423 |  | OA and AMP2 extracted, rest schematic | measured (stretch) |
| `input_noise_margin` | the input noise with the MEMS junctions' 4kTG counted, held 0.5 uV under the specification's 5 uVrms as the noise budget asks | at most 4.5 uVrms | 3.81 | 3.553 | 4.358 |  | OA and AMP2 extracted, rest schematic | met |
| `silence_codes` | trim codes whose WUP rose within 2 ms of ARMED, EN pulsed once for each of the 16 codes in silence | at most 0 | 0 | 0 | 0 |  | OA and AMP2 extracted, rest schematic | met |
| `silence_codes_mismatch` | the same in fixed-seed mismatch samples at ff | at most 0 |  |  |  |  | OA and AMP2 extracted, rest schematic | met |
| `oa_gain` | differential 1 kHz gain of the OA alone, from the follower's output resistance into AMP2's input capacitors | 27 to 31 dB | 28.41 | 28.39 | 27.54 |  | OA extracted | met |
| `amp2_phase_margin` | differential loop of AMP2 alone, broken in both Cf branches, driven from the OA's output resistance and loaded by two comparator inputs on each side | at least 60 deg | 95.89 | 94.43 | 99.75 |  | AMP2 extracted | met |
<!-- END electrical -->

## Model

virlo/model.py predicts the trim code, the trimmed threshold, the detection probability
against amplitude and the false-wake rate in silence from block simulations at one corner:
the gains of the follower, OA and AMP2 at 1 kHz with their high-pass corners, the
comparators' trip and release points against code, the noise spectrum at the comparators'
input from .noise, and the offset that AP - AN holds once the settle switches have opened
(a short transient of the whole macro in silence). A tone of peak A gives A G at the
comparators, and each of its peaks in the window trips comparator k unless the noise holds it
under V_k, the trip point less the offset for CMP0 and plus it for CMP1, so
P = 1 - prod Phi((V_k - A G) / sigma). The block gains at 1 kHz come from the same transient
as the offset, because the settle switches leave the OA at a point whose gain differs from the
DC operating point's by up to 0.7 dB (ff, 27 C); the corners and the noise come from AC and
.noise analyses. The code is the tester's four-trial search with the blocks at 27 C and 1.8 V,
and the trimmed threshold is min V_k / G with the blocks at the corner, both without noise as
the transistor benches see them. The model bench runs the transistor trim at the same corner
and prints the difference (`model_agreement`, at most 1.5 dB). The detection curve and its 10,
50 and 90% points include the noise.

<!-- BEGIN model (generated by doc/tables.py from a signoff run; do not edit by hand) -->
From the model bench of the same run (d868c1d, 2026-12-23).

| Figure | tt | ss | ff |
|---|---|---|---|
| code, model | 3 | 3 | 3 |
| code, transistors | 3 | 3 | 3 |
| trimmed threshold, model (uV) | 274.6 | 240.9 | 352.7 |
| trimmed threshold, transistors (uV) | 287.3 | 246.8 | 367.2 |
| agreement (dB) | 0.39 | 0.21 | 0.35 |
| chain gain at 1 kHz (dB) | 40.10 | 40.09 | 39.14 |
| offset held at AP - AN after the release (mV) | 0.00 | 0.01 | -0.00 |
| trip point of CMP0 at the code (mV) | 27.79 | 24.35 | 31.94 |
| hysteresis at the code (mV) | 5.45 | 2.65 | 6.94 |
| input noise, 600 Hz to 2 kHz (uVrms) | 3.80 | 3.54 | 4.30 |
| noise at the comparators, 1 mHz to 100 kHz (mVrms) | 1.343 | 1.249 | 1.348 |
| trip point over that noise | 20.7 | 19.5 | 23.7 |
| tone peak for 10% detection with the noise (uV) | 248.8 | 217.0 | 323.8 |
| tone peak for 50% detection with the noise (uV) | 261.4 | 228.7 | 337.9 |
| tone peak for 90% detection with the noise (uV) | 272.5 | 239.1 | 350.4 |
| false wakes, log10 per hour (estimate from .noise) | -84.8 | -74.4 | -113.6 |
<!-- END model -->

The false-wake rate is an estimate from .noise, because ngspice's devices make no noise in a
transient. It counts the noise's upward crossings of each comparator's trip point (Rice's
formula) and adds the time that the comparator needs to come back under its release point.
With the trip point 18 to 22 times the noise at the comparators, the estimate is far below
one wake in the life of the part. It leaves out the comparators' own noise and bandwidth and
every disturbance that the transistor benches show instead (switch release, mode steps,
clock and supply coupling).

## False-wake record

`make falsewake` plays the input-referred noise of .noise, as a seeded PWL sized from the model
bench's spectrum, at the microphone's source during long silences on the whole macro at tt
(OA and AMP2 extracted, trim code 3 from the tester's trials). The run on commit 06d22f8
(2026-12-23) gave:

| Run | Noise | Silence counted | Model's expected trips | Trips seen | Wakes seen |
|---|---|---|---|---|---|
| as .noise gives it | 7.84 Hz to 50 kHz, 1.17 mVrms at AP - AN | 754 ms | 3e-124 | 0 | 0 |
| raised 5.9 times | 6.92 mVrms at AP - AN | 754 ms | 4.02 | 2 | 1 |

No trip and no wake came from the release transients or the controller in 754 ms of silence.
The raised run's count lies within Poisson scatter of the estimate, but it does not confirm it:
the noise present when the settle switches open is held at AP - AN as an offset (from -11.6 to
+3.8 mV in the raised segments), and with those offsets the estimate expects 150 trips where 2
were seen. The model now takes the offset that the release leaves without noise (-0.93 mV at
tt), but not the random part that the noise adds at each release. The record was made before
that change. The comparators trip less often on broadband noise than the slow-ramp trip points
predict, so the estimate errs high there. The cause has not been established. A small-signal AC
run of one comparator at rest (code 3, tt, schematic, on the tree of commit 90a6d41) gives 48 kHz from its input to its internal nodes, so
a plain input pole does not explain it, and the regeneration's need for overdrive over time is
the likelier candidate. doc/falsewake.md has the whole record.
