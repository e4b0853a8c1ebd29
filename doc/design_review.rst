Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
specification and the plan, and reported faults that they could show with a concrete
case. A second reading of the plan added three cases (R2-1 to R2-3). Every fault below
changed the design or its benches. No limit was eased.

The last column says whether the covering test exists in this tree. A bench that exists
may still miss its limit; signoff/pending lists every such row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - DR-1
     - At HOLD = 0 (61 us hold) the 1 mV burst gives comparator edges 13 T to 20 T apart,
       so WUP falls and rises again inside the burst.
     - fatal
     - The chain plays the burst at HOLD = 5 and steps HOLD to 0 at its end. The silence
       count is compared with 2^(HOLD+1) every cycle, and a change of HOLD takes effect once
       its synchroniser has taken it, a few periods after the pins change.
     - chain bench (one rise, one fall); logic bench cases with edges 13, 20 and 33 T
       apart at every HOLD and a HOLD change while WUP is high
     - yes
   * - DR-2
     - Leakage-set pseudo-resistors lose 13 to 50 times their resistance from 27 C to
       70 C and at ff, which moves the high-pass corners above 1 kHz.
     - fatal
     - Corners bounded at ff 70 C (MEMS node 0.5 Hz, OA servo 20 Hz, AMP2 150 Hz), and the
       1 kHz gain within 1 dB of its 27 C value at each process. The pseudo-resistor noise
       is in the noise budget.
     - gain bench at tt, ss and ff (own rows mems_corner, oa_corner, amp2_corner,
       gain_drift); trim and noise benches at ff. Every corner bound is met, but the chain's
       1 kHz gain at ff 70 C is 2.03 dB under its 27 C value (signoff run on commit d8af14b,
       schematic), because the weak-inversion OA gain falls as 1/T. This stays open in signoff/pending.
     - yes
   * - DR-3
     - A weak-inversion comparator cannot reach a 60 to 240 mV threshold span linearly;
       the top step is 3.5 dB and a small DAC error stops it tripping at code 15.
     - serious
     - Chain gain of about 40 dB, threshold about 30 mV at code 5, the top code at most
       75% of the tail, a DAC on a 5-LSB pedestal (5 to 20 LSB, 12 dB).
     - trip bench over all 16 codes at tt, ss and ff with mismatch samples (own rows
       trim_step, trim_span, trim_step_mismatch, trim_monotonic_mismatch); trim bench
     - yes
   * - DR-4
     - EN comes from logic on the same supply, so a supply ramp with EN high starts the
       controller in any state, and the co-simulation bridge hides it.
     - fatal
     - A bias-good detector in virlo_bias (BIAS_OK). The controller is reset while EN or
       BIAS_OK is low and released synchronously.
     - startup bench (1 ms ramp, reset from BIAS_OK) at every corner; idle bench (10 us
       ramp, controller as kit cells, forced flop states); logic-bench reset case
     - yes
   * - DR-5
     - With 150 nA inverters and the pseudo-resistor noise left out, the input noise
       reaches 5.1 uVrms at ff 70 C.
     - serious
     - The OA runs at 450 nA, the follower's source is in strong inversion, the corners
       are bounded (DR-2) and every source is budgeted at ff 70 C.
     - noise bench at every corner with each block's share
     - yes
   * - DR-6
     - Mismatch rows judged only at typical, and five samples that print identical
       clock-quantised figures are refused.
     - serious
     - Each such row is split into a corner row and a mismatch row, and the benches print
       an analog quantity beside their counts (first comparator edge to 0.01 us).
     - signoff run with five differing samples
     - yes
   * - DR-7
     - An edge inside the synchroniser at the terminal count raises WUP one period after
       it falls.
     - serious
     - Capture flops and both synchroniser stages are cleared together after each edge,
       and capture stays clear for 24 T after the fall (see R2-3 for the decision rule).
     - logic bench stepping one edge by T/8 across the 3 T before the terminal count and
       across each window edge, at HOLD 0 and 7
     - yes
   * - DR-8
     - Weak-inversion gain goes as 1/T and a weak-inversion trip point as T, so the input
       threshold drifts as T squared (+2.3 dB at 70 C, -1.6 dB at 0 C).
     - serious
     - The drift and the hot-end margin are budgeted; the corners are bounded (DR-2).
     - trim bench at every corner with five samples; make crossings at ff 70 C 1.62 V
     - trim yes, crossings no
   * - DR-9
     - The trim bench was costed at half the chain's simulation rate, which breaks the CI
       time on a two-core machine.
     - minor
     - Short trials, five-step bisections, thresholds reused at the corner that equals
       0 C or 70 C, and a budget of 3 CPU seconds per simulated millisecond.
     - chain and trim print cpu_s_per_ms; recorded in the README
     - yes
   * - R2-1
     - WUP falls and a tone starts soon after. AMP2's switch opens at a tone peak and stores
       it as offset, so the comparator input swings away from a one-sided threshold and
       the part stays deaf for many milliseconds. The window at WUP rise does the same.
     - fatal
     - Two comparators with opposite thresholds and the same trim code; the controller
       acts on edges of either.
     - rewake bench: a 1 mV tone starts 15 T after a burst ends, so it is on while every
       settle switch opens, and WUP must rise within 2 ms of its onset (own row
       latency_tone_at_release at every corner)
     - yes
   * - R2-2
     - A tester that leaves the tone on and pulses EN for each code opens AMP2's switch at
       a random phase, so the search ends near code 0 or code 15.
     - serious
     - The trial is defined as enable in silence, wait for ARMED, start the tone, read WUP
       for 2 ms, stop the tone. Both the chain and the trim bench use it.
     - chain and trim benches
     - yes
   * - R2-3
     - An "edge in flight" term taken from the capture flop or the first synchroniser stage
       gates WUP, NORMAL and the settle counter, and can be metastable at a clock edge.
     - serious
     - Every decision is taken from the second synchroniser stage alone. Late edges are
       discarded by the capture hold-off after the fall.
     - logic bench (DR-7 cases)
     - yes

Review of the first cut
-----------------------

The first cut, once built, was reviewed against the specification and its own benches.
Each finding below is fixed in this tree unless its last column says otherwise. Figures of
the fixed design come from `.ci/run` on a clean clone of the commit named in the README's
results (OA and AMP2 extracted, the rest schematic) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - RV-1
     - The tester re-estimated the source-to-MEMS ratio after every trial from a fit of
       the MEMS node, and the follower's mode step after a wake corrupted the fit. In the
       chain bench at tt the trials ran at 301, 272 and 393 uV for a wanted 300 uV, so
       code 6 was kept after waking at 393 uV, and every threshold figure of the first cut
       inherited the error.
     - serious
     - The divider from the source to MEMS is taken once for each temperature and supply
       from an AC analysis at the asleep, armed operating point, and refused if that point
       was found only by a transient. The source of every trial is the wanted peak over
       that divider. Each trial's peak at MEMS is fitted with a known onset phase from the
       silence before the tone to the first WUP rise, and never changes the source.
     - trim and chain benches print every trial's wanted and fitted peak and
       amplitude_error_db (own rows trim_amplitude and chain_amplitude, at most 0.1 dB);
       pytest cases with a fake part whose fit reads 30% high after a wake
     - yes
   * - RV-2
     - The asleep current had no sign-off figure, because the idle bench's controller as
       kit cells miscounted in its transient.
     - fatal
     - The idle bench's clock now keeps the breakpoints of every edge, so the transient no
       longer steps over the kit cells' switching (Design failures, "Controller as kit cells
       miscounts in the idle bench"). The controller's cells sit on their own measured branch.
     - idle bench: i_asleep_ua with its analog and logic parts, i_disabled_ua
     - yes
   * - RV-3
     - Copies made with m share one mismatch draw, so weighted arrays (the trim DAC, the
       pedestal, the bias mirrors and every weighted current source) drew as one device.
       The kit's models divide that draw by sqrt(l w mult), so the spread of a whole
       weighted device was right to first order, but its units never differed from each
       other.
     - serious
     - Every unit of a matched or weighted array is its own instance (xschem instance
       arrays such as MT[15:0]).
     - netlists of every leaf; trip and trim mismatch samples
     - yes
   * - RV-4
     - The comparator's pedestal is 5.5 LSB (about 16 mV), so 1.4 mV of comparator offset
       breaks the 1.6 dB first step, and the W 6, L 3 pair with W 1, L 8 loads gave more
       (mismatch sample 2: 1.72 dB).
     - serious
     - The input pair is W 28, L 8 (224 um2 a device, 0.32 mV sigma), each load is a stack
       of three W 0.42 PMOS in strong inversion (diodes L 19.9, cross pair L 19.1), and the
       DAC is built of W 1, L 20 units, one an LSB. The first step is 1.45 dB at tt and at
       most 1.49 dB in the five samples.
     - own rows trim_step_mismatch and trim_monotonic_mismatch (trip bench, 5 samples)
     - yes
   * - RV-5
     - The OA's gain was its inverters' gm/gds, which falls with temperature, and the
       comparator's weak-inversion trip point rises as T. Code 6 of the first cut read 299,
       335 and 447 uV at tt 0, 27 and 70 C, and 376 and 562 uV at ff 27 C 1.8 V and
       70 C 1.98 V, so a part trimmed to 300 uV read about 450 uV at ff 70 C.
     - fatal
     - The OA's gain is set by a ratio of transconductances: each output carries a
       weak-inversion diode on a shared sink, and the inverters are long enough that
       their gds stays near half of the diode's gm. AMP2 goes to Cin/Cf = 4 to keep the
       chain near 40 dB. The change was reviewed before it was built (table below).
     - own row gain_drift (gain bench at every corner); trimmed threshold rows at the
       corner, 0 C and 70 C with 5 samples
     - yes
   * - RV-6
     - EN low left the VCM diode string drawing current.
     - minor
     - An NMOS gated by EN at the foot of the VCM string. With EN low the macro draws
       0.017 uA at tt, nearly all of it the controller's clocked cells.
     - idle bench: i_disabled_ua (recorded)
     - yes
   * - RV-7
     - The leaf schematics were grids of devices joined only by labels.
     - serious
     - Every leaf is drawn as a circuit with wires, the halves of differential circuits
       mirrored and the supplies at top and bottom. The device lines of each netlist are
       unchanged except for the repairs above.
     - the schematics themselves; rendered with xschem
     - yes
   * - RV-8
     - A clean-clone CI run took 27 minutes and 187 CPU-minutes on 8 cores, over the
       120-minute stop on a two-core machine.
     - serious
     - Board pins are driven through a 1 kohm source resistance instead of kit buffers
       (the kit buffer's switching at every clock edge cost half of each transient), a
       trial ends at the first WUP rise, the tone starts 1.45 ms after EN instead of
       1.6 ms, and every threshold is bisected from a guessed bracket whose two ends are
       always tried, reusing the search's trials where they apply.
     - every command bench prints cpu_s; the README gives the CPU-minutes of the run
     - yes

Review of the signed-off design
-------------------------------

The design that first ended SIGNOFF PASS on every configuration was reviewed by reading its
schematics, netlists, layouts and benches and by short simulations of copies of its own decks.
Each finding is fixed in this tree unless its last column says otherwise. The covering rows
were met at tt, ss and ff in `.ci/run` on a clean clone of commit d868c1d (2026-12-23, OA and
AMP2 extracted, rest schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - RV-9
     - A continuous 1 mV tone at HOLD = 5 and the tester's code raised WUP at 4.19 ms,
       dropped it at 12.43 ms and raised it again (tt); WUP also fell at ff, at HOLD = 7
       and for a tone at twice the threshold. NORMAL's rise kicked MEMS by about 21 mV
       through the follower's gate charge, and with the SF switch left open at the rise
       the pseudo-resistor's relaxation drifted AP - AN past the tone's margin.
     - fatal
     - WUP's rise is handled as its fall: all three settle switches close with NORMAL,
       open at 16, 18 and 20 T, and capture and the silence count restart at 24 T.
     - sustain bench: 20 ms tones at 1 mV and at twice the corner's trimmed threshold
       (own rows sustain_held, sustain_falls, sustain_fall_time at every corner); logic
       bench cases stepped across the new window's edges
     - yes
   * - RV-10
     - At ss, 0 C, 1.62 V the normal-mode source's gate switch (a minimum PMOS) could not
       pass VREF of 0.35 V, so the normal-mode current crept from 0.41 uA to 3.2 uA over
       2 ms and WUP fell at every hold expiry under a continuous tone.
     - serious
     - MNP's gate stays on VREF and a PMOS from VDD, gated by NPB, switches its source.
     - sfmode bench: the current 16 T after NORMAL's rise over its settled value (own row
       normal_current_settled at every corner, and the ss_cold crossing); sustain bench
       at ss
     - yes
   * - RV-11
     - Every net of the OA and AMP2 climbed in one channel, so the halves extracted
       unequal (GB 641.7 fF against GA 604.0 fF) and each switch riser sat beside one
       output only (OUTN to SW_OAB 7.68 fF against 0.50 fF for OUTP).
     - serious
     - Each half has its own riser channel, the mirror of the other; every switch line has
       VSS on both sides; via 4 lands beside each MIM contact; AMP2's floating VBP riser is
       gone.
     - doc/pairs.md (extracted pairs, written by doc/pairs.py from `make pex`); own row
       release_step (AP - AN step at every settle release in silence, sustain bench, every
       corner)
     - yes
   * - RV-12
     - Magic's antenna check gave 33 markers in the OA and 58 in AMP2 on the ten settle
       switch gates, and signoff's analog DRC runs no antenna rules.
     - serious
     - A kit antenna diode on each switch lane in each half, in the schematic and the
       layout; `make layout` runs the antenna check and fails on any marker.
     - `make layout`; planted tests/faults/oa_antenna_diodes.patch run by
       tests/test_antenna.py; pending row antenna_rules (tool)
     - yes
   * - RV-13
     - ngspice's junctions make no noise, and the MEMS node's junction leakage adds about
       0.6 uVrms at ff, which leaves the noise budget's 0.5 uV margin unmet.
     - serious
     - The noise bench adds a 4kTG source for every junction on MEMS from the operating
       point. The follower runs at 150 nA from a higher-overdrive source, paid for by
       trimming spare current in the bias block.
     - noise bench (own row input_noise_margin, at most 4.5 uVrms at every corner: 3.81,
       3.55 and 4.36 uVrms in the CI run of d868c1d; 4.46 at ff_hot_low in
       `make crossings`)
     - yes
   * - RV-14
     - In normal mode the follower's current source carries VREF's unfiltered noise to
       SFOUT: 98 uVrms over 100 Hz to 10 kHz at tt.
     - serious
     - Not fixed here. It belongs to the main channel's figures, which are not built yet.
     - main-channel rows (not built); pending row main_channel_noise
     - no
   * - RV-15
     - Mismatch sample 9 at ff trimmed to code 8 and at that code woke in silence 0.43 ms
       after ARMED, because the deck's operating point with EN low left AP, AN and other
       floating nodes wherever its stepping put them.
     - fatal
     - Every whole-macro transient starts from a supply ramp with EN low and refuses any
       stepped operating point. Each comparator takes EN, holds OX low and pulls its own
       input (so AP and AN) to VDD while EN is low. AMP2's pseudo-resistor midpoints are
       still held by leakage alone (pending row amp2_midpoints_disabled). The ten-sample
       trim at ff found no wake in silence, but sample 8 reads 518.6 uV at 70 C, 1.98 V
       (pending row trim_ff_mismatch_hot).
     - silence bench: each of the 16 codes enabled in silence (own rows silence_codes at
       every corner, silence_codes_mismatch with 5 samples at ff); trim bench at ff with
       10 samples, recorded in doc/crossings.md
     - yes
   * - Lesser
     - The VCM string's current followed the supply (0.12 nA at ss 0 C 1.62 V to 55 nA at
       ff 70 C 1.98 V).
     - minor
     - VCM is driven by a buffer whose tail comes from VBN; the string only senses VDD/2.
     - split bench (the bias block's current at every corner); stab bench
     - yes
   * - Text
     - The documents claimed WUP held under any tone at any hold, a HOLD change acting at
       once, and the release latency for any onset.
     - minor
     - Each claim narrowed to what the benches show.
     - sustain, logic, rewake benches
     - yes

Review of the changed OA
------------------------

The change of the OA's architecture (RV-5) was written up as a changed plan and reviewed,
before it was built, by a reviewer who had only the specification and that plan. The
reviewer simulated the OA alone with ideal bias, and AMP2 as a behavioural OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - OA-1
     - The plan said that Cin/Cf = 4 lowers AMP2's crossover. With the OA's transistor
       output (about 3.8 Mohm) driving Cin, the feedback factor above 300 kHz is the same
       for Cin/Cf = 2 and 4, and two 200 um2 comparator inputs add about 1.5 pF to each
       output. A behavioural OTA compensated to 59.5 deg fell to 44 to 46 deg, and a bench
       driven from an ideal source would still show 69 deg.
     - serious
     - The stability bench drives AMP2 from the OA netlist and loads it with both
       comparators, and AMP2's own bench drives it through 3 Mohm with 1.5 pF on each
       output. AMP2's margins stayed above 90 deg (differential) and 56 deg (CMFB) with
       1.5 pF added to each output (stab bench at tt, ss and ff on the schematic,
       2026-12-23), so it was not recompensated.
     - stab bench (amp2_stability, amp2_cmfb_stability); amp2 bench (amp2_phase_margin)
     - yes
   * - OA-2
     - The noise budget was worked at tt only, but the row holds at the worst corner.
     - serious
     - The noise bench runs at every corner with the drawn OA and AMP2 extracted; the
       margin at ff is recorded.
     - noise bench at tt, ss and ff
     - yes
   * - OA-3
     - The 0.45 mV offset target comes from the 1.6 dB step budget, not from a row, and
       the twelvefold pair area loads AMP2.
     - minor
     - The step rows are own rows that stay; the comparator was sized for them, and its
       input capacitance was checked against AMP2's margins (OA-1).
     - trip bench mismatch samples; stab bench
     - yes
   * - OA-4
     - The plan's explanation of the OA's remaining drift did not match: the cell alone
       with ideal bias is flat to 0.1 dB from 27 to 70 C at ff.
     - minor
     - In the macro at ff the PMOS input's gds rises 51% from 27 to 70 C (0.046 to
       0.070 uS) and its gm, in moderate inversion, falls less than the diode's (operating
       point of the gain bench at ff, schematic). With the drawn OA the chain's 1 kHz gain
       at ff 70 C is 0.31 dB under its 27 C value.
     - own row gain_drift
     - yes

Changes to the plan
-------------------

These departures from the plan were made while building, each for the reason given.

- The OA's reference input is AC-coupled to VSS, not to a quiet reference. VCM comes from
  a nanoamp diode string, and its noise would reach the OA input unfiltered.
- There are two comparators with swapped inputs and the same trim code (R2-1), and the
  controller captures edges of both.
- The follower's settle switches are PMOS devices in the well of the node they bias (VB_SF
  for MEMS, VREF for the source filter). An NMOS switch to VSS leaked enough to drift the
  MEMS node into a false wake (Design failures, "MEMS node drifted after the follower's switch opened").
- AMP2 has a weak pull on both first-stage outputs during every settle window, because the
  OTA can latch with its outputs and inputs at VSS.
- The comparator's trim DAC sits on a pedestal of 5.5 LSB, built of W = 1, L = 20 units, one
  instance an LSB (the half LSB of the pedestal is two units in series). With 5 LSB the first
  step was 1.62 dB (trip bench, tt, schematic), over the 1.6 dB step budget.
- The OA's gain is a ratio of transconductances (RV-5): LVT inverters (NMOS W = 32, L = 2,
  PMOS W = 48, L = 3) with LVT diode loads (W = 1, L = 4) on a shared 17 nA sink, behind
  8 pF of unit MIM capacitors, and AMP2 has Cin/Cf = 4. The follower is W = 160, L = 0.5.
  Before this, the OA's inverters were W = 32 against L = 0.6 and 1.5. With the first sizes
  the chain gain was 46 dB (gain bench, tt, schematic) and the input noise about 15 uVrms
  (diagnostic .noise run, Design failures, "Input noise three times the limit"), nearly all of it flicker noise
  of the OA's NMOS. The LVT NMOS has about a fifth of the standard device's flicker noise
  for the same area in this PDK.
- Every transistor carries its diffusion squares (nrd, nrs of 0.29 / W). With zero the
  models give each device 1 kS drain and source resistors in a noise analysis only, and
  its operating point could not be found.
