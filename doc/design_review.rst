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
       count is compared with 2^(HOLD+1) every cycle, so the change acts at once.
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
- The comparator's trim DAC uses one W = 0.5, L = 20 device for each half LSB, weighted with
  the kit's device multiplier, on a pedestal of 5.5 LSB. With 5 LSB the first step was
  1.62 dB (trip bench, tt, schematic), over the 1.6 dB step budget.
- The OA inverters use an LVT NMOS (W = 32, L = 0.6) against an LVT PMOS (W = 32, L = 1.5),
  behind 8 pF coupling capacitors, and the follower is W = 160, L = 0.5. With the first sizes
  the chain gain was 46 dB (gain bench, tt, schematic) and the input noise about 15 uVrms
  (diagnostic .noise run, Design failures, "Input noise three times the limit"), nearly all of it flicker noise
  of the OA's NMOS. The LVT NMOS has about a fifth of the standard device's flicker noise
  for the same area in this PDK.
- Every transistor carries its diffusion squares (nrd, nrs of 0.29 / W). With zero the
  models give each device 1 kS drain and source resistors in a noise analysis only, and
  its operating point could not be found.
