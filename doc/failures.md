# Design failures

Each entry is a failure met while building Virlo, with its cause and the fix that went in.
Where a figure is quoted, the run that showed it is named.

## MEMS node drifted after the follower's switch opened

- Seen: in a whole-macro transient at tt, MEMS fell at about 0.45 mV/ms after SETTLE_SF opened. The chain gain turned this into a false comparator edge 0.4 ms after ARMED.
- Cause: the settle switch across the MEMS pseudo-resistor was an NMOS, so its drain junction (with the simulator's gmin in parallel, 1 pS) pulled MEMS towards VSS. The operating point of the follower alone put MEMS 180 mV below VB_SF, and the pseudo-resistor only lets the node relax towards that point over about a second.
- Fix: the switch is a PMOS in the VB_SF well, so its junction on MEMS sits at zero bias. The operating point now puts MEMS on VB_SF to within 0.1 mV.
- Run: whole-macro transients in ngspice with the sign-off tool's tt header, and an operating point of the follower alone, on the schematics of commit d18523b with the change under test (2026-12-22).

## Follower output drifted after release

- Seen: with MEMS fixed, SFOUT still rose 0.2 mV/ms after release, and the OA outputs ramped apart at about 10 mV/ms.
- Cause: the same fault on the filter node VREF_F of the follower's current source, whose switch was also an NMOS to VSS. The source current crept, and SFOUT with it.
- Fix: a PMOS switch in the VREF well. The outputs of the OA and AMP2 then held within 0.1 mV over 2.7 ms of silence.
- Run: the same whole-macro transients at tt (2026-12-22, schematic).

## AMP2 latched with its outputs at VSS

- Seen: in one whole-macro transient at tt (an operating point that fell back to a transient start) and in mismatch sample 4 of the chain bench, AP and AN sat near 0 V and no trial woke at any code.
- Cause: the two-stage OTA has a second stable state. With the outputs at VSS the settle switches hold the inputs at VSS, so the NMOS input pair and the tail are off, X1 and X2 float high and the PMOS second stage stays off. The CMFB cannot help, because its sense pairs are off too.
- Fix: during every settle window a 5 nA sink (NMOS at VBN, L = 20) pulls X1 and X2 through small switches. Sample 4 then started normally.
- Run: `signoff sim signoff/virlo.toml chain --corner tt`, mismatch sample 4, on the tree that became commit c6258e3 (2026-12-22, schematic); its first search trial rerun alone in ngspice with and without the fix.

## Tone amplitude at MEMS read wrongly after a wake

- Seen: the trim search printed 2.3 mV at MEMS for a 0.3 mV tone, scaled the next source by that figure, and the chain then played its burst at about 0.13 mV and never woke.
- Cause: NORMAL rises with WUP and the follower's gate capacitance steps MEMS by about 8 mV (tt). The least-squares fit of sine, cosine, offset and slope took part of the step as tone.
- Fix: the fit has a step term at every WUP rise, its window ends at the first WUP fall (where the MEMS switch closes), and the waveform is resampled onto a uniform grid first.
- Run: `signoff sim signoff/virlo.toml chain --corner tt`, its trials.txt, on the tree that became commit c6258e3 (2026-12-22, schematic).

## Input noise three times the limit

- Seen: once the noise bench ran at the true operating point, the input noise was about 15 uVrms at every corner (limit 5). The OA's two NMOS (nfet_01v8, W = 4, L = 1) gave 284 nV/rtHz each at 1 kHz, nearly all flicker noise, and the follower 125 nV/rtHz.
- Cause: the budget left flicker noise out, and the OA's NMOS had 4 um2 of gate.
- Fix: LVT devices in the OA (NMOS W = 32, L = 0.6; PMOS W = 32, L = 1.5), 8 pF coupling capacitors so that the larger gates cost only 0.5 dB, and a W = 160, L = 0.5 follower. The noise bench gives 4.03, 3.77 and 4.55 uVrms at tt, ss and ff.
- Still open: the ff figure leaves 0.45 uV against the 0.5 uV margin of the noise budget, and the OA's gain now falls 2.03 dB from 27 C to 70 C at ff.
- Run: the 15 uVrms is from a diagnostic .noise run with a copy of the PDK's FET models set to tnoimod = 0 (not a sign-off figure, schematic). The fixed figures are from `signoff run signoff/virlo.toml` on commit d8af14b (2026-12-22, schematic).

## Noise analysis on a dead operating point

- Seen: the noise bench printed 0.43 uVrms with AMP2 as 99.9% of it. The gain inside the noise analysis was 2.7e-4 against 88 in the AC analysis.
- Cause: with nrd = nrs = 0 on every device, the kit's models (tnoimod = 1) add 1 kS drain and source resistors in a noise analysis only. Next to the 1e-13 S pseudo-resistor nodes the matrix is ill-conditioned, the noise analysis's own operating point fails, and ngspice falls back to a transient start without an error.
- Fix: every device carries its diffusion squares (0.29 / W). The noise script also refuses a run whose log shows a fallback, and compares the gain inside the noise analysis with the AC gain.
- Run: `signoff sim signoff/virlo.toml noise --corner tt` on commit c6258e3 (2026-12-22, schematic).

## Start-up bench stopped at the comparator's pedestal node

- Seen: the start-up bench stopped with a time step too small on the comparator's pedestal switch node at 3.6 us into the ramp (tt), and ran into its time limit at ff.
- Fix: after the follower and OA were resized and every device was given its diffusion squares, all three corners ran in about a minute. Which of the two changes cured it was not isolated.
- Run: the first whole `signoff run signoff/virlo.toml`, on the tree of commit c6258e3 with later changes (2026-12-22, schematic); the fixed runs are `signoff sim signoff/virlo.toml startup` at tt, ss and ff on the tree that became d8af14b.

## Block benches at ss on a lost operating point

- The stability bench at ss read its margins on a dead AMP2 (closed-loop gain -3.3 dB at 1 kHz) because the open-switch operating point was lost at gmin = 1e-15. It runs at gmin = 1e-14 and prints its margins only when AMP2's closed-loop gain is within 1 dB of its nominal value (12 dB since Cin/Cf = 4).
- The noise bench uses gmin = 1e-14 for the same reason at ss.
- Run: `signoff sim signoff/virlo.toml stab --corner ss` and `noise --corner ss` on the tree that became commit d8af14b (2026-12-22, schematic).

## Chain gain 6 dB above plan

- Seen: the gain bench at tt gave 40.2 dB for the OA and 46 dB for the chain, so the trim search ended at code 13 to 14 of 15.
- Cause: the inverters of the OA had L = 2, and the weak-inversion gain grows with L.
- Fix: L = 1 with twice the width (same area for flicker noise). The OA gives 35.3 dB and the chain 41.2 dB at tt.
- Run: `signoff sim signoff/virlo.toml gain --corner tt` on the tree that became commit c6258e3 (2026-12-22, schematic). The OA was resized again later for noise (see above).

## Simulation time of the whole macro over budget

- Seen: 6 to 10 CPU seconds per simulated millisecond for the chain netlist, against a budget of 3.
- Cause: each comparator's trim DAC was built from units of four series L = 18 devices, about 100 transistors per comparator.
- Fix: one W = 0.5, L = 20 device per half LSB, weighted by the kit's device multiplier, with a local reference, so a comparator has 27 transistors. One comparator alone fell from 0.43 s to 0.11 s of analysis per 2 ms simulated.
- Run: the chain bench's cpu_s_per_ms at tt on the schematics of commit d18523b, and one comparator alone in a 2 ms ngspice transient before and after the change (2026-12-22).

## Comparator loads outside the model at ss

- Seen: the old cross-coupled load (W = 1.03) stopped the trip bench at ss with a model error ("Pclm not positive").
- Fix: all four loads are W = 1, with the diodes at L = 8.4 against L = 8 for the cross pair to set the hysteresis.
- Run: `signoff sim signoff/virlo.toml trip --corner ss` on the comparator of commit d18523b (2026-12-22, schematic).

## Controller as kit cells miscounts in the idle bench

- Seen: in the idle bench at tt the phase counter went 6, 7, 5 within one clock edge at 279.66 us, and ARMED never rose. A lockstep run against the RTL in Icarus found no difference, and the kit-cell netlist alone on an ideal supply, clocked by a 5 ns ramp, armed on time.
- Cause: the transient stepped over each clock edge. After the breakpoints of the board's 5 ns pulse the step grew to 0.5, 1 and 2 ns, while the pin buffer's output edge and the flops' master-to-slave hand-over take a few hundred picoseconds. The truncation error check does not see the cells' femtocoulomb charges, so it accepted a 2 ns step in which the buffer output rose to 1.58 V and rang to 1.94 V, and the next state passed through the flop in the same step. The controller alone on an ideal supply, clocked through the kit buffer, miscounted too (26, 27, 25 at 920.53 us), and the same deck clocked straight from the ramp did not. A 1 mohm supply failed like the 10 ohm one. Sharp pulse edges alone were not enough, because a pulse source sometimes lost the breakpoint at the end of a rise, and with a 15 us step limit whole edges fell in one 0.45 us step.
- Fix: the bench clocks the pin buffer from a PWL source with 0.1 ns edges that repeats from the middle of the low phase, integrates with Gear, and checks that ARMED comes exactly 40 periods after the reset release. The controller alone then counted correctly over 46 edges with Gear and trapezoidal integration, step limits of 1 to 15 us and trtol = 1. The idle bench arms at 1.277 ms and reads 1.470 uA at tt.
- Run: `signoff sim signoff/virlo.toml idle --corner tt`, and its deck and the controller netlist alone rerun in ngspice with the phase bits written out, on the tree of commit 147be79 with the change under test (2026-12-22, schematic with the controller as PDK cells).

## VCM string on with EN low

- Seen: the operating point with EN low drew 8.4 nA from VDD at tt, of which 5.3 nA was the VCM diode string.
- Fix: an NMOS at the foot of the string, gated by EN. The same operating point draws 3.1 nA, of which 2.2 nA is the controller's leakage.
- Run: operating points of the idle deck with EN and CLK low, with and without the switch, at tt (2026-12-22, schematic).

## Threshold rose 2.5 dB from 27 C to 70 C

- Seen: with each trial played at 300 uV, code 6 of the first cut woke at 335 uV at tt 27 C and 447 uV at 70 C, and at 562 uV at ff 70 C 1.98 V.
- Cause: the OA's gain was its inverters' gm/gds, which falls with temperature (most at ff, where the PMOS gds rises), and the comparator's weak-inversion trip point rises as T.
- Fix: the OA's gain is a ratio of transconductances (diode loads on a shared sink), and AMP2 takes Cin/Cf = 4. The trim bench then gave 300 and 357 uV at tt 27 and 70 C (code 4), and 351 uV at ff 70 C 1.98 V (code 3), with the first cut's comparator.
- Run: `signoff sim signoff/virlo.toml trim --corner tt --samples 0` and `--corner ff` on the tree of commit 5a55ce6 with the OA extracted (2026-12-23).

## Trim trials played at the wrong amplitude

- Seen: in the chain bench at tt the trials ran at 301, 272 and 393 uV at MEMS for a wanted 300 uV, so code 6 was kept after waking at 393 uV.
- Cause: the tester re-estimated the source-to-MEMS ratio from a fit of the MEMS node after every trial, and after a wake the follower's mode step corrupted the fit.
- Fix: the ratio comes once for each temperature and supply from an AC analysis at the asleep point, and a trial's own fit is only reported. The first AC divider at 0 C came from a transient fallback of the operating point (0.716 against 0.761) and played the cold trials 0.53 dB high, which the new amplitude row caught; the divider now runs at gmin = 1e-14 and refuses a fallback.
- Run: `signoff sim signoff/virlo.toml trim --corner tt --samples 0`, its trials.txt (2026-12-23).

## Comparator offset broke the first trim step

- Seen: mismatch sample 2 of the trip bench had a 1.72 dB first step (limit 1.6). With the DAC switched off, the comparator's offset sigma was 1.62 mV over 100 mismatch samples, and its hysteresis ranged from 0.4 to 9 mV.
- Cause: the 5.5 LSB pedestal puts code 0 near 16 mV, so about 1.5 mV of offset takes the first step over 1.6 dB. The W 1, L 8 loads were near weak inversion and reached the input almost one for one, and their mismatch also set the cross-to-diode ratio, hence the hysteresis. The W 6, L 3 pair added 1.1 mV.
- Fix: a W 28, L 8 pair, loads of three W 0.42 PMOS in series in strong inversion, output copies of the same stack, and MREF at L 17 for a 6% larger LSB. The offset sigma is 0.42 mV over 100 samples, and the five samples of CI give steps of 1.31 to 1.49 dB. The inputs now load each AMP2 output with about 1.4 pF at tt (2.4 pF at ss), and one comparator costs about twice the simulation time of the first one.
- Run: `signoff sim signoff/virlo.toml trip` at tt (5 samples), ss and ff, and a DAC-off ngspice deck over 100 seeds, on the tree that became the comparator commit (2026-12-23, schematic); the trip rows of `.ci/run` on commit e2731a2.

## Operating point lost at ss after the comparator change

- Seen: with the resized comparators the noise bench and the MEMS divider at ss 0 C 1.62 V found their operating point only by ngspice's transient fallback, which both refuse, so every trim, chain and noise figure at ss was missing. The comparator alone still converged.
- Cause: the long PMOS load stacks (three W 0.42 devices in series each side) add high-impedance nodes to the asleep point, and at gmin = 1e-14 the whole front end no longer converged at ss. Separately, the kit's W 0.42 PMOS model reports a negative Pclm at L 20 at ss (it is fine at L 19.9 and below), so the diode stacks went to L 19.9 and the cross pair to L 19.1, which keeps their 4% ratio.
- Fix: the noise bench and the divider run at gmin = 1e-13, which converges at every corner and sets high-pass corners under 0.2 Hz, far below the 600 Hz band.
- Run: `signoff run signoff/virlo.toml` on the tree of the comparator change (2026-12-23), then `signoff sim signoff/virlo.toml noise --corner ss` and `chain --corner ss` with the fix.

## Drawn OA lost 0.8 dB to its own wiring

- Seen: the first extraction of the drawn OA gave 27.3 dB at ff and 28.1 dB at tt, against 28.1 and 28.9 dB for its schematic (OA bench, `signoff run signoff/virlo_oa.toml`).
- Cause: the metal2 lanes and metal3 risers of OUTN and GA (and of OUTP and GB) ran side by side, and their 23 fF of coupling is multiplied by the OA's gain of about 30, which loads the 8 pF coupling capacitor.
- Fix: the lanes of every row and the risers of the channel are ordered with the gates at one end and the outputs at the other. The coupling fell to 9 fF, most of it inside the settle switches and pseudo-resistors, and the extracted OA gives 28.4, 28.4 and 27.5 dB at tt, ss and ff.
- Run: `signoff run signoff/virlo_oa.toml` before and after the change (2026-12-23, extracted).

## Bench set-up faults

- The first stability bench read the AMP2 differential margin by injecting at a transistor drain, and gave 30 degrees where a true loop break in the feedback capacitors gives 83 (tt). It now breaks the loop in both Cf branches with Middlebrook's double injection, checked against a split copy of the netlist to 0.01 degrees (`signoff sim signoff/virlo.toml stab`, tree of commit c6258e3).
- The first trip bench's edge times were its 2 us time step and its hysteresis included the ramp delay. It now measures the edges in a separate slow crossing at code 5.
- The controller's testbench waited without a bound for WUP to fall and for the reference model to return to listening, so a controller stuck awake hung it. Both waits now end after 2000 periods and count a failure.
- A `.control` block cannot read `.param` values, so the start-up bench repeats the ramp end and tone onset as numbers.
- ngspice's `.ic` does not take expressions such as `{vdd}`, so the idle bench forces its flops with numbers.
- The stability bench read the transconductance of the devices that close the common-mode loops by their schematic names, which an extracted cell does not keep. It is now a command bench that finds each device by its drain and gate nets in the netlist it is given (`signoff sim signoff/virlo.toml stab`, 2026-12-23).
- A trial that ends at the first WUP rise is reported by ngspice with a 'pause requested' or an iteration-limit line after 'condition met'. The log check drops that line only where a stop was asked for (trim bench at ff, 2026-12-23).
- The idle bench split the current with a 0 V source inside the controller's netlist. The controller's supply is now a pin of the macro's core (VDD_LOGIC, tied to VDD in the macro), and the ammeter sits on the board.
- The sign-off tool runs ngspice with `ngbehavior=hsa`. Development runs without it gave different mismatch results, which hid the AMP2 latch above.

## Noise band cut short at 1.9 kHz

- Seen: the model bench's noise, integrated from 600 Hz to 2 kHz on its own grid, read 4.15 uVrms at tt where the noise bench read 4.06, with the same densities at every frequency.
- Cause: the noise bench swept `dec 40 600 2000`, and a logarithmic sweep stops at its last point under the stop frequency, 1897 Hz. The band lost 103 Hz, and the row read 2 to 4% low.
- Fix: the bench sweeps `lin 141 600 2000`, and the measurement refuses a grid that does not reach both ends of the band. The row now reads 4.21, 3.92 and 4.80 uVrms at tt, ss and ff (was 4.06, 3.78 and 4.63), which leaves 0.2 uV at ff.
- Run: `signoff sim signoff/virlo.toml noise --corner tt` (and ss, ff) before and after the fix, 2026-12-23, OA and AMP2 extracted.

## Comparator trip points taken with the wrong bias

- Seen: the model's first trimmed threshold sat 0.85 dB under the transistors' at tt, and it chose code 4 where the tester's trials chose code 3. In the whole macro the comparators needed 28 mV at AP - AN where the trip bench gave 25.9 mV for the same code, although the chain's transient gain matched its AC gain to 0.05 dB and a 1 kHz burst moved the comparator's own trip point by only 0.2 dB.
- Cause: the trip bench fed VBP and VBN from ideal 100 nA sources into diode copies. In the macro the board's PMOS mirror and the bias block's NMOS mirror deliver more than 100 nA, and VBP sits 10 mV further from VDD (1.301 V against 1.311 V at tt), so every DAC unit and the pedestal carry more current.
- Fix: the trip bench and the model's comparator sweep take VBP and VBN from the bias block and the board reference, as the macro does. The trip points rose by about 0.8 dB at every code, the steps stayed under 1.51 dB in the samples, and the model agrees with the transistors to 0.48, 0.26 and 1.13 dB at tt, ss and ff.
- Run: `signoff sim signoff/virlo.toml model --corner tt` before and after, a whole-macro transient with AP and AN saved, and a comparator burst deck at code 3, 2026-12-23.

## False-wake estimate not confirmed by the record

- Seen: with the played noise raised 5.9 times, the whole macro tripped twice in 754 ms at tt where the model expected 4.0. Taking each segment's mean at AP - AN as an offset, the model expected 150 trips (81 in one segment that gave none).
- Cause: not established. The noise present at each settle release is held as an offset, which the model leaves out, and the comparators trip less often on excursions of a few microseconds than their slow-ramp trip points predict. A small-signal AC run of one comparator at rest gives 48 kHz, so the shortfall is more likely in the regeneration than in an input pole.
- Fix: none yet. The estimate is labelled as one from .noise, and the datasheet says that the record does not confirm it. A comparator bench with pulses of several widths and overdrives would give the trip point for short excursions.
- Run: `make falsewake` on the tree of commit 06d22f8 (2026-12-23, tt), and an AC deck of the comparator with the macro's bias at code 3 (tt, schematic, on the tree of commit 90a6d41).

## Model chose another code than the tester at ff

- Seen: at ff the model kept code 2 where the tester's trials kept code 3, so its trimmed threshold sat 1.13 dB under the transistors' (1.54 dB once the held offset was added, against the 1.5 dB limit). At 27 C and 1.8 V on ff the model put code 3 at 311 to 322 uV, but code 3 woke at 300 uV on transistors.
- Cause: the model took the block gains from AC at the DC operating point. The settle switches leave the OA at the point that they forced, and the pseudo-resistors hold it for seconds, so during a trial the chain's gain at ff and 27 C is 39.66 dB where AC gives 38.98 dB. At tt the two agree to 0.03 dB. The offset that the release leaves at AP - AN (-0.9 to -1.2 mV) was also missing.
- Fix: the model bench takes the offset and the three blocks' 1 kHz gains from one transient of the whole macro after the release (a 100 uV tone, far under any threshold), and keeps AC for the corners and .noise for the noise. The code and the trimmed threshold are taken without noise, as the transistor benches see them. The model now keeps the tester's code at every corner and agrees to 0.33, 0.07 and 0.29 dB at tt, ss and ff.
- Run: `signoff sim signoff/virlo.toml model --corner ff` before and after, and a whole-macro transient with SFOUT, OAP, OAN, AP and AN saved at ff, 27 C (2026-12-23).

## Idle bench blind to the clock tree

- Seen: the idle bench read 17.5 nA of logic current from the Yosys netlist. The routed netlist, which the flow builds with eleven clkbuf_16 and five dummy loads on CLK, drew 41.4 nA in the same deck, and the asleep current rose from 1.478 to 1.496 uA, 4 nA under the 1.5 uA stretch row.
- Cause: the bench simulated a netlist without the clock tree, so the board's CLK driver charged the flops' clock pins that in the macro the tree's buffers charge from VDD. The flow's stock clock-tree settings gave far more buffering than 39 sinks at 32.768 kHz need.
- Fix: the idle bench simulates the committed routed netlist (flow/virlo_ctrl_routed.v), which the flow bench compares with each fresh route, and the clock tree is built from clkbuf_1 without dummy loads. The logic draws 21.4 nA and the macro 1.481 uA, with every slack row still met.
- Run: `signoff sim signoff/virlo.toml idle --corner tt` with each netlist and `flow --corner tt`, on the tree that became commit 9aa27c6 (2026-12-23, OA and AMP2 extracted).

## CI over its CPU budget with the model in it

- Seen: with the model bench added, `.ci/run` on commit 90a6d41 took 93.6 CPU-minutes, over the 90 that the whole check may take.
- Cause: the trim bench's bracket guesses were set before the trip bench's bias was mended, so each threshold took four to six trials where two or three would do, and the model bench swept every code at 27 C as well as at the corner.
- Fix: each threshold is searched outwards from a predicted peak (two trials when the prediction is within 0.5 dB), and the model sweeps at 27 C only the codes that its search tries. The trim runs fell from 15 to 21 trials (run of 9098574) to 10 to 17, and the run of a294a06 took 70.3 CPU-minutes.
- Run: `.ci/run` on clean clones of 90a6d41, 9098574 (90.5 CPU-minutes) and a294a06 (2026-12-23).

## WUP fell in the middle of continuous sound

- Seen: in copies of the chain decks of the signed-off design at the tester's code, a continuous 1 mV, 1 kHz tone from 4 ms at HOLD = 5 raised WUP at 4.19 ms, dropped it at 12.43 ms and raised it again at 13.59 ms (tt). WUP fell at 12.33 ms at ff, at 18.3 ms with HOLD = 7, and twice for a tone at twice the threshold. No bench played sound for longer than 3 ms, so every row passed.
- Cause: NORMAL's rise moves the follower's gate charge and kicks MEMS by about +21 mV. Only the OA and AMP2 switches closed at the rise, for 4 T, so the MEMS pseudo-resistor relaxed the kick at about -48 uV/ms, and the chain turned that into a drift of AP - AN that outran the tone's margin. With NORMAL tied low the same tone kept WUP high.
- Fix: the controller treats WUP's rise as it treats the fall. All three settle switches close with NORMAL and open at 16 T (SF), 18 T (OA) and 20 T (AMP2), and capture and the silence count restart at 24 T. The sustain bench plays 20 ms tones at 1 mV and at twice the corner's trimmed threshold, and WUP now stays high through both and falls 2.07 ms after each ends (tt).
- Run: the failing figures are from the design review's reruns on the signed-off design. The fixed ones are from `signoff sim signoff/virlo.toml sustain --corner tt` on commit c9e95a6 (2026-12-23, OA and AMP2 extracted, rest schematic).

## OA and AMP2 halves extracted unequal

- Seen: the extracted OA gave GB 641.7 fF against GA 604.0 fF (110.0 against 86.7 fF to VSS) and OUTN 103.6 against OUTP 87.8 fF, and AMP2 gave SN 417.6 against SP 381.4 fF. OUTN coupled 7.68 fF to SW_OAB where OUTP coupled 0.50 fF, and in AMP2 OUTP coupled 6.50 fF to SW_AMP2B where OUTN coupled 0.19 fF (the design review, RV-11). Magic's hierarchical DRC also flagged the 16 via 4 that stood on the OA's MIM contacts.
- Cause: every net of a block climbed in one riser channel on the left, so the right half's top-plate net crossed the block on metal5, the right half's lanes ran longer than their partners, and each switch riser had an output beside it on one side only. Magic's techfile marks the MIM contact as not stackable.
- Fix: each half has its own riser channel, the right one the mirror of the left with partner nets swapped. Rows and arrays are placed as mirror images about the block's axis (the OA's array is now a checkerboard, common centroid and its own mirror with CA and CB swapped), partner lanes get mirrored spans, a pair whose lanes overlap sits between VSS lanes, and every switch line has VSS lanes and risers on both sides. Risers start at their net's lowest lane, each via 4 lands on a tab beside its MIM contact, and AMP2's VBP pin is a short stub outside the channel. The totals of every pair now agree within 0.3%, and each output couples the same to each switch line (0.164 fF from OUTN and from OUTP to SW_OA, 0.190 fF to SW_AMP2B). The parts to VSS agree within 0.8%, except INN and INP (67.0 against 68.4 fF), whose top tracks are crossed by the X1 and X2 hops on different layers.
- Run: `make pex` and `python3 doc/pairs.py` on the tree of commit e1d255b (doc/pairs.md), with `signoff run signoff/virlo_oa.toml` and `signoff run signoff/virlo_amp2.toml` ending SIGNOFF PASS on it (2026-12-23, extracted).

## Antenna violations on the settle-switch gates

- Seen: Magic's antenna check gave 33 markers in the OA and 58 in AMP2, all on the ten W 0.42, L 0.15 switch gates (the design review, RV-12). signoff runs no antenna rules on an analog block, so no check showed them.
- Cause: the switch lines reach no diffusion inside either block, so their metal2 lanes and metal3 risers charge a minimum gate alone, and no level above can cure that.
- Fix: a sky130_fd_pr__diode_pw2nd_05v5 of 0.45 x 0.45 um, the kit's smallest, on each switch lane in each half, in the schematic and the layout. One diode on a lane already clears it; the second keeps both halves alike. `make layout` runs the check on every block and fails on any marker. The diode cell leaves an extraction note ("Could not determine device boundary") in the same feedback list, so the script counts and clears the notes before the check. The planted fault tests/faults/oa_antenna_diodes.patch, which drops both diodes of the OA's SW_OA lane, gives 35 violations.
- Run: `make layout` on the trees of commits f155a64 (before) and 12937bf (after), and the planted fault in a copy of 12937bf (2026-12-23).

## Follower's normal-mode switch could not pass VREF when cold

- Seen: the design review (RV-10) found that at ss, 0 C, 1.62 V the normal-mode source MNP carried 0.41 uA 30 us after NORMAL rose and 3.2 uA after 2 ms, where tt and ff settle within 10 us. The new normal-mode bench (benches/sfmode.sp) gave the old follower a ratio of 0.66 at the ss_cold crossing, 2.23 uA at 16 clock periods after the rise against 3.36 uA at 2 ms.
- Cause: MNS, a minimum PMOS with its gate at 0 V, had to pass VREF onto MNP's gate. VREF is 0.35 V at ss, under the switch's threshold, so MNP's gate crept down on leakage.
- Fix: MNP's gate sits on VREF in both modes and a PMOS from VDD (MNE, W 4, L 0.5, gated by NPB) switches its source. NP is no longer used inside the follower. The bench reads a ratio of 1.000 at tt, ss, ff and at all four crossings. MNE leaks about 3 nA into SFOUT at ff, 70 C while asleep, and nothing measurable at tt.
- Run: `signoff sim benches/crossings.toml sfmode --corner ss_cold --samples 0` with the old and the new follower, on the tree that became commit 37e7ef0 (2026-12-23, schematic, OA and AMP2 extracted).

## VCM string current followed the supply

- Seen: the design review's lesser points list the VCM string at 0.12 nA at ss, 0 C, 1.62 V (a 250 Mohm node) and 55 nA at ff, 70 C, 1.98 V.
- Cause: four diodes in series across the supply set their own current, which is an exponential of VDD/4 and of the threshold.
- Fix: the string now only senses VDD/2 (L 20, one gate as its load), and a five-transistor buffer with a VBN tail (L 16, 7.4 to 8.8 nA) drives VCM and CCD. VCM sits 2.7 to 6.9 mV above VDD/2 at tt, ss, ff and at ff, 70 C, 1.62 V and ss, 0 C, 1.98 V. With EN low the tail is off with VBN and MCEN opens the string.
- Still open: the sense string itself still follows the supply, 0.03 nA at ss and 21 nA at ff, 70 C, 1.98 V. A diode string fed from a VBP or VBN mirror did not stay near VDD/2. Its voltage is a sum of thresholds, which rise at ss and 0 C where VDD/2 falls, and we saw it move 0.2 to 0.5 V from VDD/2 over the same corners.
- Run: operating points of the bias block with the board's IBIAS mirror at those five corners (ngspice with the kit's corner files), and `signoff sim signoff/virlo.toml split` at tt, ss and ff, on the tree that became commit f09253d (2026-12-23, schematic).

## Noise margin at ff lost once the MEMS junctions were counted

- Seen: ngspice's junctions and gmin make no noise, so the noise bench now adds a 4kTG source for each junction on MEMS, its G taken from the operating point (MRB1 and MRB2 0.574 pS each, MSW 0.397 pS at ff, gmin included). The leakage alone gives 0.71 uVrms at ff, and the input noise read 4.81 uVrms at ff and 4.93 at the ff_hot_low crossing, against the budget's 4.5.
- Cause: besides the leakage, the follower gave 56% of the noise power at ff (MF's channel about 40%, the MLP source stack about 10%) and the OA 37%. The MLP stack at 100 nA ran at a small overdrive, so its noise current was about a quarter of MF's.
- Attempt 1, MF's geometry at 100 nA (ff, ff_hot_low in uVrms): L 1 gave 4.98 and 5.10, W 320 gave 5.01 and 5.14, W 220 gave 4.87 and 4.99, L 0.35 gave 4.82 and 4.94, W 100 gave 4.80 and 4.91. W 160, L 0.5 stays, because its flicker share (7%) does not pay for more gate.
- Attempt 2, the follower at 125 nA: wider source units gave 4.69 and 4.80, a five-level reference 4.56 and 4.66, a six-level reference with a six-level source of five units 4.53 and 4.63. The source's noise falls with its overdrive, but 125 nA is not enough.
- Attempt 3, the follower at 150 nA: a six-level reference and a five-level source of five units gave 4.37 and 4.47. VREF is then 0.28 V at ss, about the lowest that MNB allows (seven levels, 0.25 V, gave 4.35 and 4.45).
- Fix: attempt 3, with MNP narrowed to W 3.4 so that the normal-mode current stays near 4.9 uA on the lower VREF. The 50 nA comes from the VBP copy (three units instead of four, same current a unit), VB_SF at half current (L 8) and the bias-good pull-down at L 16. The follower draws 180 nA at tt (was 130) and the macro 1.484 uA asleep.
- Run: attempts 1 and 2 on copies of the noise bench's run folders at ff and ff_hot_low with the follower's netlist edited, rerun in ngspice with signoff's start-up file and read by virlo/noise.py; attempt 3 with `signoff sim signoff/virlo.toml noise --corner ff` and `signoff sim benches/crossings.toml noise --corner ff_hot_low --samples 0` on the tree that became commit da7ac61 (2026-12-23, OA and AMP2 extracted).

## Trip bench mismatch sample above its ramp after the bias change

- Seen: after the bias block changed, mismatch sample 5 of `signoff sim signoff/virlo.toml trip --corner tt` gave no trip point at codes 14 and 15, so trim_step_mismatch and trim_monotonic_mismatch had no value. The nominal trip points did not move (code 15 at 84.8 mV against 85.5 mV before).
- Cause: the comparator's DAC scale spread (pending row trim_dac_scale_spread) against the bench's 120 mV ramp. Any change of the bias block's device list redraws every later mismatch sample, and the five samples at tt on commit f155a64 already reached 118.8 mV at code 15. The same bench with four VBP units restored also lost sample 5, with other figures in every sample. A copy of sample 5's deck with the ramp raised to 180 mV read code 15 at 142.8 mV and a 1.64 dB step from code 14, so this sample misses the 1.6 dB limit too. At ff, two of five samples lose codes 14 and 15 on commit f155a64 as on this tree.
- Fix: none in the bias block. The trip bench's ramp and the DAC's spread belong to the comparator.
- Run: `signoff sim signoff/virlo.toml trip --corner tt` and `--corner ff` on this tree and on an export of commit f155a64, and sample 5's deck rerun in ngspice with the ramp raised (2026-12-23, schematic).

## A mismatch sample woke in silence at one trim code (RV-15)

- Seen: mismatch sample 9 at ff trims to code 8, and at code 8 with no tone it woke 1.714 ms after the start at 0 C and 1.98 V, 0.427 ms after ARMED. Code 3 in the same deck stayed quiet. After the follower's release VREF_F fell at 1.8 mV/ms and MEMS at 1.6 mV/ms, and the drift through the chain tripped CMP1. Of the runs, only code 8 had needed source stepping for its operating point at time 0.
- Cause: the deck found its operating point with EN low, where AP and AN (the AMP2 outputs), AMP2's feedback pseudo-resistor midpoints RP and RN and the load-stack midpoints of each comparator's idle side have no conducting path. Newton's method then accepts almost any value on them, because their current error stays under abstol. A test node tied to 1 V through 1e15 ohm was left at 1 mV by source stepping and at 1 V by gmin stepping. Source stepping left AP at 0.83 V and AN at 1.68 V, where gmin stepping put both at 1.98 V, and no settle window resets the difference: at 1.04 ms the stack midpoints still sat at 0.79 V against 2.12 V, and RP and RN at 0.37 and 0.44 V against 1.16 V. Code 3 forced through source stepping (`gminsteps=0`) woke too, at 1.561 ms. Forcing AP and AN alone to 1.98 V at the operating point removed the drift, while forcing every inner node of the follower, the OA, AMP2, the comparators or the bias block did not. We have not found how the start value of AP and AN reaches VREF_F, because no device current into VREF_F above 1e-16 A differed between the two starts.
- Fix: every whole-macro transient now starts at 0 V and ramps VDD, the board's reference current and the pins in 5 us with EN low, so its operating point is the trivial one, and a log that shows any stepping is refused. Sample 9 at code 8 then stays quiet for 3.45 ms at 0 C and 1.98 V and at 27 C and 1.8 V, and the trim bench at ff keeps code 3 with the same thresholds as before. The silence bench enables the macro once for each of the 16 codes, each from the state that the previous one left. The design still leaves AP, AN and the comparators' OX floating with EN low (signoff/pending, amp2_outputs_disabled and cmp_disabled_ox).
- Run: the trim bench's trial deck for one trial without a tone, built by virlo/bench.py with the header of sample 9 at ff taken from a signoff run (seed 9) and signoff's start-up file beside it, at codes 3 and 8, 0 C, 1.98 V, with and without the ramp, and copies with `.ic` on each block's nodes, on the tree of commit f155a64 and the tree that became commit 6fddf19 (2026-12-23, OA and AMP2 extracted, rest schematic).

## Comparator node OX undriven with EN low

- Seen: with EN low each comparator's OX rests at 0.13 V at tt and 0.15 V at ff, 70 C, 1.98 V, and at 0.20 and 0.27 V in sample 9 at ff, 0 C, 1.98 V.
- Cause: the comparator has no EN. With EN low, VBP sits at VDD and VBN at VSS, and every device on OX is a mirror copy (MOB from the A stack, MNB from OM), so both are off once the currents stop. The only inputs that change with EN are VBP and VBN, which move by about 0.5 V from their rails, so no device gated by them is on with EN low and off with EN high. A ratioed detector built from them would draw nanoamps in each comparator, against the 19 nA left under the 1.5 uA stretch row.
- Fix: none in this tree. The comparator needs EN (or the bias block's ENB) as a port, with a minimum NMOS from OX to VSS gated by ENB, which holds OX, OB and CMP low, the state that silence gives, and draws no current in either state. The new port changes the instances in the front end's netlist, the trip and split decks and the model bench's comparator deck, so it waits for those owners.
- Run: the operating points of the split deck with EN low (2026-12-23), and the initial solution of the trial deck of sample 9 at ff above.

## Co-simulation time reversal at EN's fall

- Seen: the first silence run at ss stopped on "Error: time reversal (0.04088139991->0.04088139919) in Icarus Shim VPI!" at the EN fall after code 11, although ngspice finished the whole 54.6 ms.
- Cause: EN's fall resets the controller at once, and its settle drivers switch within a nanosecond. ngspice rejected the analog step in which the EN bridge had already advanced Icarus, and went back 0.72 ns. The shim reports this and carries on.
- Fix: the silence bench counts such reversals, prints their number and the longest, and fails on one longer than 2 ns. The other benches never lower EN and keep refusing every error line.
- Run: `signoff sim signoff/virlo.toml silence --corner ss --samples 0` before and after the change (2026-12-23, OA and AMP2 extracted, rest schematic).

## Comparator OX and the AMP2 outputs defined with EN low

- Seen: with EN low each comparator's OX rested on leakage (0.13 V at tt in the split deck's operating point), and AP and AN, the comparators' inputs, had no driven path (the design review, RV-15, and the two entries above).
- Cause: no device of the comparator saw EN, and VBP and VBN, its only inputs that move with EN, stay about 0.5 V from their rails.
- Fix: EN is a port of virlo_cmp, last in its list. A minimum inverter (MENP, MENN) inside the comparator drives MOXOFF, a minimum NMOS from OX to VSS, so OX, OB and OUT are held low, the state that silence gives. MINUP, a W 0.42, L 1 PMOS gated by EN, pulls the comparator's own INP to VDD, so CMP0 holds AP and CMP1 holds AN. With EN high MINUP leaks 0.07 pA and MOXOFF 6 pA at ff, 70 C, 1.98 V. In the split deck with EN low, OX now reads 6.8 nV, AP and AN sit at VDD, and gmin stepping and source stepping give the same operating point within 10 mV on every node of the front end, at tt and at ff, 0 C, 1.98 V with seed 9. The 42.5 nA that the two comparators drew at ff, 70 C, 1.98 V with EN low is the off-current of their output PMOS MP2 (W 0.84, L 0.15, 20.8 nA each), which flows in either state of EN, so it stays (42.7 nA).
- Still open: AMP2's pseudo-resistor midpoints RP and RN sit 3 to 5 mV under VDD with EN low, held only by leakage. A current of 1 pA into RP moves it by +0.31 V or -1.70 V (ff, 0 C, 1.98 V, seed 9). Defining them needs a change inside AMP2.
- Run: the split deck from `signoff sim signoff/virlo.toml split --corner tt`, rerun in ngspice with EN low, `option noopiter` or `option noopiter gminsteps=0`, and the same with the headers of ff, 0 C, 1.98 V with seed 9 and of ff, 70 C, 1.98 V without mismatch, on the tree of commit 474ed76 and with the comparator of commit 414dbcb (2026-12-23, OA and AMP2 extracted, rest schematic). The leakage figures come from operating points of single devices at the kit's ff corner.

## Comparator trip points spread with the DAC's reference

- Seen: over the five samples of `signoff sim signoff/virlo.toml trip --corner tt` on commit 414dbcb, code 15 tripped at 59.0 to 115.3 mV and above the bench's 120 mV ramp in sample 5, and code 0 at 14.6 to 21.4 mV (nominal 84.8 and 18.5 mV). Sample 5 gave no value at codes 14 and 15.
- Cause: the ratio of DAC current to tail current passed through three mirrors of unlike devices. MREF (LVT PMOS, W 0.5, L 17) copied the bias block's VBP diodes (LVT, W 0.5, L 4), the VBP diode was fed from a VBN copy, and the tail's two NMOS units (W 0.5, L 4) copied the VBN diode. The kit's threshold mismatch of the LVT PMOS (10.9 mV um) alone gives MREF about 3.7 mV, some 10% of its weak-inversion current. The trip point goes as atanh of that ratio, which is about 0.8 at code 15, so an error in the ratio is roughly doubled at the top codes.
- Fix: the tail is fourteen NMOS units (W 1, L 10) on MDIO's gate, so the tail and every DAC unit copy one diode, and the ratio is a count of matched devices. MREF now sets the scale of the tail and of the DAC together, and VBN has left the comparator. An L 10 unit carries 1.95 L 20 units within 0.6% at equal drain voltage, in six combinations of tt, ss and ff with 0, 27 and 70 C, so the tail needs 14 instances and not 28. At tt the nominal trip points moved from 18.50, 35.56 and 84.80 mV to 18.12, 34.80 and 81.67 mV at codes 0, 5 and 15. Over 20 samples at tt, code 15 trips at 77.9 to 89.7 mV, the largest step is 1.27 to 1.51 dB, the smallest 0.62 to 0.71 dB and the span 12.66 to 13.53 dB, so the 120 mV ramp is kept. The comparator's own current now spreads with MREF, 90 to 145 nA over those samples (119.7 nA nominal, 118.4 before).
- Run: `signoff sim signoff/virlo.toml trip --corner tt` on commit 414dbcb and on commit 474ed76, `signoff sim signoff/virlo.toml trip --corner tt --samples 20` on the tree that became commit 474ed76, and operating points of single L 10 and L 20 units at the kit's corners (2026-12-23, schematic).

## A mismatch sample at ff reads over 450 uV at 70 C

- Seen: in ten fixed-seed samples of the trim bench at ff, sample 8 kept code 3 at 27 C and 1.8 V and read 518.6 uV at 70 C and 1.98 V, against the specification's 450 uV. The other nine read 346.6 to 367.2 uV there. Its 300 uV trial at code 3 woke 0.87 ms after the tone began, where the other samples woke within a few cycles.
- Cause: not found yet. The late wake at 27 C says that code 3 sits at the edge of the test tone for this part, so the tester keeps a code that the 0.5 dB bisection at ff then reads high.
- Fix: none yet. The case stays in signoff/pending (trim_ff_mismatch_hot). The locked mismatch rows run at tt, where all five samples pass.
- Run: `signoff sim signoff/virlo.toml trim --corner ff --samples 10` on commit 07c7742 (2026-12-23, OA and AMP2 extracted, rest schematic; doc/crossings.md).

## CI over its CPU budget with the repair benches

- Seen: `.ci/run` on a clean clone of d868c1d took 132.3 CPU-minutes on 8 cores, against the plan's 90.
- Cause: the rows of the design review's repairs need long transients of the whole macro. The silence bench enables the macro 16 times (54.6 ms a run, eight runs of 3.8 to 4.2 CPU-minutes with the five ff samples), and the sustain bench plays two 20 ms tones (4.7 to 5.6 CPU-minutes a corner). The chain netlist also ran at 4.1 to 5.8 CPU seconds per simulated millisecond with every bench at once, against 3.
- Fix: none that keeps every row, corner and sample; the overrun stays in signoff/pending (cpu_chain). A faster chain netlist is the way down.
- Run: that `.ci/run` (2026-12-23), per-bench figures from its command logs.
- Seen again: `.ci/run` on a clean clone of ac8a1d3 (2026-12-23) took 460.3 CPU-minutes on another machine of 8 cores at 2.0 GHz, where the chain netlist ran at 18.0 to 21.7 CPU seconds per simulated millisecond; the cause and the row stand as above.
