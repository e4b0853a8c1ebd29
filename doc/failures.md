# Design failures

Each entry is a failure met while building Virlo, with its cause and the fix that went in.
Where a figure is quoted, the run that showed it is named.

## MEMS node drifted after the follower's switch opened

- Seen: in a whole-macro transient at tt, MEMS fell at about 0.45 mV/ms after SETTLE_SF opened. The chain gain turned this into a false comparator edge 0.4 ms after ARMED.
- Cause: the settle switch across the MEMS pseudo-resistor was an NMOS, so its drain junction (with the simulator's gmin in parallel, 1 pS) pulled MEMS towards VSS. The operating point of the follower alone put MEMS 180 mV below VB_SF, and the pseudo-resistor only lets the node relax towards that point over about a second.
- Fix: the switch is a PMOS in the VB_SF well, so its junction on MEMS sits at zero bias. The operating point now puts MEMS on VB_SF to within 0.1 mV.

## Follower output drifted after release

- Seen: with MEMS fixed, SFOUT still rose 0.2 mV/ms after release, and the OA outputs ramped apart at about 10 mV/ms.
- Cause: the same fault on the filter node VREF_F of the follower's current source, whose switch was also an NMOS to VSS. The source current crept, and SFOUT with it.
- Fix: a PMOS switch in the VREF well. The outputs of the OA and AMP2 then held within 0.1 mV over 2.7 ms of silence.

## AMP2 latched with its outputs at VSS

- Seen: in one whole-macro transient at tt (an operating point that fell back to a transient start) and in mismatch sample 4 of the chain bench, AP and AN sat near 0 V and no trial woke at any code.
- Cause: the two-stage OTA has a second stable state. With the outputs at VSS the settle switches hold the inputs at VSS, so the NMOS input pair and the tail are off, X1 and X2 float high and the PMOS second stage stays off. The CMFB cannot help, because its sense pairs are off too.
- Fix: during every settle window a 5 nA sink (NMOS at VBN, L = 20) pulls X1 and X2 through small switches. Sample 4 then started normally.

## Tone amplitude at MEMS read wrongly after a wake

- Seen: the trim search printed 2.3 mV at MEMS for a 0.3 mV tone, scaled the next source by that figure, and the chain then played its burst at about 0.13 mV and never woke.
- Cause: NORMAL rises with WUP and the follower's gate capacitance steps MEMS by about 8 mV (tt). The least-squares fit of sine, cosine, offset and slope took part of the step as tone.
- Fix: the fit has a step term at every WUP rise, its window ends at the first WUP fall (where the MEMS switch closes), and the waveform is resampled onto a uniform grid first.

## Chain gain 6 dB above plan

- Seen: the gain bench at tt gave 40.2 dB for the OA and 46 dB for the chain, so the trim search ended at code 13 to 14 of 15.
- Cause: the inverters of the OA had L = 2, and the weak-inversion gain grows with L.
- Fix: L = 1 with twice the width (same area for flicker noise). The OA gives 35.3 dB and the chain 41.2 dB at tt.

## Simulation time of the whole macro over budget

- Seen: 6 to 10 CPU seconds per simulated millisecond for the chain netlist, against a budget of 3.
- Cause: each comparator's trim DAC was built from units of four series L = 18 devices, about 100 transistors per comparator.
- Fix: one W = 0.5, L = 20 device per half LSB, weighted by the kit's device multiplier, with a local reference, so a comparator has 27 transistors. One comparator alone fell from 0.43 s to 0.11 s of analysis per 2 ms simulated.

## Comparator loads outside the model at ss

- Seen: the old cross-coupled load (W = 1.03) stopped the trip bench at ss with a model error ("Pclm not positive").
- Fix: all four loads are W = 1, with the diodes at L = 8.4 against L = 8 for the cross pair to set the hysteresis.

## Bench set-up faults

- A `.control` block cannot read `.param` values, so the start-up bench repeats the ramp end and tone onset as numbers.
- ngspice's `.ic` does not take expressions such as `{vdd}`, so the idle bench forces its flops with numbers.
- The sign-off tool runs ngspice with `ngbehavior=hsa`. Development runs without it gave different mismatch results, which hid the AMP2 latch above.
