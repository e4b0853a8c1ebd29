# Virlo datasheet

Virlo is an always-on acoustic wake-up macro for a SKY130 microcontroller. It watches a
capacitive MEMS microphone while the core sleeps, draws about 1.5 uA, and raises WUP within
2 ms of sound above a threshold that is trimmed once on the production tester. It has no
envelope detector. A source follower, an open-loop amplifier (OA) and a capacitive-feedback
amplifier (AMP2) raise the tone by about 40 dB, and two continuous-time comparators, one for
each polarity, turn every crossing of a trimmed offset into an edge. A SystemVerilog wake
controller asserts WUP on the first edge and releases it after a programmable silence.

Every figure here comes from simulation in ngspice with the sky130A PDK. The OA and AMP2 are
simulated as extracted from their layouts (capacitance only), and the follower, comparators,
bias block and controller from their schematics. Nothing has been measured on silicon.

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
| Source follower (SF) | stacked-PMOS follower on the MEMS node, pseudo-resistor bias | 130 nA |
| OA | pseudo-resistor high-pass into low-Vt inverters with diode loads and CMFB, gain about 26 | 513 nA |
| AMP2 | capacitive feedback around a two-stage OTA with CMFB, gain 4 | 318 nA |
| Comparators | two positive-feedback comparators, each with a 4-bit current trim DAC | 239 nA |
| Bias | mirrors from IBIAS, VCM, follower bias, BIAS_OK, settle-switch drivers | 165 nA |
| Controller | 179 kit cells (Yosys netlist) | 17 nA |

The block currents come from the split bench (an operating point with each block on its own
ammeter) and the controller's from the idle bench. IBIAS itself adds its 104 nA, so the
macro draws 1.478 uA (idle bench, tt). The split is drawn in figures/current.png.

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

- **Asleep and armed.** EN is high, NORMAL is low and the follower runs at about 100 nA. The
  chain is open loop from the MEMS node to the comparators, whose inputs carry the tone at
  about 100 times its size. Any comparator edge starts a wake.
- **Normal.** WUP and NORMAL rise together. The follower moves to its normal mode of a few
  microamps for the main channel, the OA and AMP2 settle switches close for 4 clock periods to
  absorb the mode step, and every new comparator edge restarts the silence count.
- **Hold.** WUP and NORMAL fall when the silence count reaches 2^(HOLD+1) periods, that is 2
  periods (61 us) at HOLD = 0 up to 256 periods (7.8 ms) at HOLD = 7. HOLD is compared every
  cycle, so a change acts at once.
- **Disabled.** EN low opens the bias, switches the VCM string off and holds the controller in
  reset. The macro then draws 0.017 uA (idle bench, tt).
- **Trim.** TRIM[3:0] sets the comparators' offset through a binary-weighted current DAC on a
  pedestal of 5.5 LSB. The trip point steps about 1.3 dB a code over 13 dB (figures/trip.png).

## Timing

All times are in CLK periods, T = 30.5 us. Reset is asynchronous on EN low or BIAS_OK low and
is released on a clock edge.

```
EN          ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
SETTLE_SF   ____/‾‾‾‾‾‾‾‾‾‾\_______________________________________________/‾‾‾‾‾‾\_____
SETTLE_OA   ____/‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾\______________________/‾‾‾‾‾‾‾\____
SETTLE_AMP2 ____/‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾\______________________/‾‾‾‾‾‾‾‾\___
ARMED       _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
tone        ________________________________/\/\/\/\/\/\___________________________________
WUP         _____________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________
                |release  |32 |34 |36 |40         |<3 T  |4 T|   silence    |16 T, staged |24 T
                                                          |   2^(HOLD+1) T  |
```

| Event | Action |
|---|---|
| reset released | all settle switches close for 32 T, then open at 32 T (SF), 34 T (OA) and 36 T (AMP2) |
| 40 T after release | capture enabled, ARMED rises (1.28 ms after EN at every corner) |
| comparator edge | captured by a flop on that edge, then a two-flop synchroniser; WUP rises within 3 T |
| WUP rises | NORMAL rises, SETTLE_OA and SETTLE_AMP2 close for 4 T, the silence count starts after that window |
| each captured edge while WUP is high | the silence count restarts |
| silence count at 2^(HOLD+1) T | WUP and NORMAL fall |
| WUP falls | all switches close for 16 T, open in stages as at reset, capture is enabled 24 T after the fall |

After the fall, no WUP comes in silence for 4.8 ms at the shortest hold at every corner, and
a 1 mV tone that is on while the switches open still wakes the part within 0.5 ms (chain and
rewake benches).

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
<!-- END figures -->

![Detection probability against tone amplitude](figures/detection.png)

Detection within 2 ms against the tone's peak at MEMS, at the trimmed code: the model's curve
at each corner, with the transistor trials of the same run at the transistors' code as points
(woke at 1, silent at 0).

![Trip point against trim code](figures/trip.png)

Trip (rising output) and release points of CMP0 against code, from the model bench's
comparator sweep with the bias block and board reference of the macro.

![Input noise density](figures/noise.png)

Input-referred noise density at the MEMS node from .noise, asleep and armed. The band of the
noise row is shaded.

![Chain gain against frequency](figures/gain.png)

Gain from MEMS to the comparators' input from the AC analysis, and the model's product of
block gains at 1 kHz moved along first-order corners.

![OA layout](figures/virlo_oa_layout.png) ![AMP2 layout](figures/virlo_amp2_layout.png)

The drawn OA (37035 um2) and AMP2 (31695 um2). Their input devices sit in common centroid
with dummies, their unit MIM capacitors in common centroid with a dummy column at each end,
and every transistor has its own guard ring.

## Electrical characteristics

Every row of the specification and every own row of the project, as `signoff` judged it.
Only a last line of SIGNOFF PASS is signed off. A row that is open stands in signoff/pending
with its reason.

<!-- BEGIN electrical (generated by doc/tables.py from a signoff run; do not edit by hand) -->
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
<!-- END model -->

The false-wake rate is an estimate from .noise, because ngspice's devices make no noise in a
transient. It counts the noise's upward crossings of each comparator's trip point (Rice's
formula) and adds the time that the comparator needs to come back under its release point.
With the trip point about 19 times the noise at the comparators, the estimate is far below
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
run of one comparator at rest (code 3, tt) gives 48 kHz from its input to its internal nodes, so
a plain input pole does not explain it, and the regeneration's need for overdrive over time is
the likelier candidate. doc/falsewake.md has the whole record.
