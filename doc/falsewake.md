# False wakes in silence

The false-wake figure of the behavioural model (`Model.log10_false_wakes_per_hour`) is a
level-crossing estimate from .noise, and the false-wake bench sets it beside a count from the
whole macro. The macro is simulated at tt through long silences in which the path's own noise,
referred to the microphone's source, is played at node TONE behind the board's 1 pF. ngspice's
devices make no noise in a transient, so the played noise is the only noise in the run.

We run the bench twice in one command. The first run plays the noise as .noise gives it, and the
second plays it raised by a factor at which the model expects 4 comparator trips over the record.

## Bench

`make falsewake` runs `signoff sim benches/falsewake.toml falsewake --corner tt --samples 0`,
which runs `python3 -m virlo.falsewake`:

1. `simulate_blocks` at tt gives the model and the noise densities.
2. The tester's four trials (`trim_code` from virlo.bench, at 27 C and 1.8 V) choose the trim code.
   The model's own `trim_code()` is printed beside it.
3. Twelve segments of the whole macro, six for each run, are simulated with at most four ngspice
   processes at once, one thread and one run folder each.

Every segment is a `deck` from virlo.bench with HOLD at 0 (its shortest setting), EN at 10 us
and the tone source replaced by the noise source. It stops at 127.5 ms. ARMED must rise by 2 ms
and never fall, WUP must not rise before ARMED, and the run must reach its stop time. Otherwise
the segment is void and the bench exits 1, as it does on any ngspice error.

Counting starts 0.5 ms after ARMED rises. We count WUP rises as wakes, and rises of CMP0 and
CMP1 (`v(xdut.xcore.CMP0)`, `v(xdut.xcore.CMP1)`) as trips. The bench also saves AP and AN and
reports the mean and the rms of AP - AN from the start of counting to the first wake.

## Played noise

The density at TONE is the input-referred density of `record["noise"]["input"]` divided by the
source to MEMS divider (`record["gain"]["divider"]`, 0.761 in the band). Each segment gets its
own sequence, built bin by bin in the frequency domain from a fixed seed (101 to 106 for the
first run, 201 to 206 for the second) and played as a PWL with a 10 us step.

| Item | Value |
|---|---|
| Step | 10 us |
| Sequence length (one period) | 127.51 ms, 12751 points |
| Band filled | 7.84 Hz to 50 kHz (every bin from 1/length to under Nyquist) |
| Noise at TONE over that band, first run | 30.3 uVrms |
| Input noise at MEMS, 600 Hz to 2 kHz, from .noise | 4.15 uVrms |

The PWL's linear interpolation shapes the sequence by sinc^2(f x 10 us) and adds an image
between 50 and 100 kHz. The model's expectation is computed for exactly what is played: a
`model.Noise` at AP - AN from 7.84 Hz to the end of the .noise grid at 100 kHz, with the band,
its image, the interpolation's shape and the path's gain at each frequency, times the raise
factor. Below 7.84 Hz nothing is played. That part holds about 0.75 mVrms of the 1.49 mVrms that
.noise gives at AP - AN over 1 mHz to 100 kHz, and with the interpolation's roll-off the played
band's rms is 1.17 mV.

## Results

Run: `make falsewake` on the tree of commit 06d22f8 (2026-12-23), at tt (27 C, 1.8 V), OA and
AMP2 extracted, the other blocks from their schematics. Trim code 3 (the tester's trials and the
model agree). The command exited 0.

| Figure | First run (as .noise) | Second run (raised) |
|---|---|---|
| Raise factor | 1 | 5.905 |
| Counted silence | 754.3 ms (6 x 125.71 ms) | 754.3 ms (6 x 125.71 ms) |
| Model's rms at AP - AN, played band | 1.172 mV | 6.923 mV |
| Measured rms of AP - AN | 1.400 mV | 7.106 mV |
| Rms of the segments' mean AP - AN | 2.20 mV | 7.13 mV |
| Model's expected trips | 3.3e-124 | 4.02 |
| Trips (CMP0 + CMP1 rises) | 0 | 2 |
| Wakes (WUP rises) | 0 | 1 |
| Model's expected trips with each segment's mean as offset | 9.5e-104 | 150 |

The trip point at code 3 is 28.44 mV with 5.66 mV of hysteresis on both comparators, 24.3 times
the played band's rms in the first run. The played band's zero-crossing rate is 12.3 kHz.

| Segment | Mean AP - AN | Rms | Trips (CMP0, CMP1) | Wakes | Expected with that mean |
|---|---|---|---|---|---|
| raised1 | -11.64 mV | 7.01 mV | 0, 0 | 0 | 81 |
| raised2 | -0.16 mV | 6.99 mV | 0, 0 | 0 | 0.67 |
| raised3 | +3.84 mV | 6.99 mV | 0, 0 | 0 | 2.8 |
| raised4 | -2.41 mV | 6.97 mV | 0, 0 | 0 | 1.4 |
| raised5 | -10.61 mV | 7.69 mV | 0, 2 | 1 | 56 |
| raised6 | -6.02 mV | 6.96 mV | 0, 0 | 0 | 8.2 |

The six first-run segments had no trip and means of -1.74 to -2.49 mV at rms of 1.23 to 1.51 mV.
The last column of the second table was computed afterwards from the printed means with
`log10_expected_offset` and the bench's played noise; it is not printed by the bench.

Cost: 6339 CPU s for the 12 segments (1530 ms simulated, 4.14 CPU s per ms with the noise's
breakpoints), 6450 CPU s in all, and 1734 s of wall time on 8 cores shared with other work.

## What the comparison shows

- The played noise reaches AP - AN at the level .noise predicts. In the second run the measured
  rms is 2.6% over the model's. In the first run it is 19% over, and the difference is what a
  component of about 0.77 mVrms that does not scale with the noise would add.
- The first run cannot test the estimate, because it expects 3e-124 trips. It shows only that
  no trip or wake comes from the release transients or the controller in 754 ms of silence.
- In the second run the count (2 trips, 1 wake) lies within Poisson scatter of the model's 4.02
  (2 or fewer has a probability of 0.24 at a mean of 4). We do not take this as agreement,
  because the segments break the model's assumptions in two ways that pull in opposite directions.
- The mean of AP - AN is not zero. Noise that is present when the settle switches open is held
  as an offset, since AMP2's corner is 0.009 Hz. A noise-free 5 ms segment gave -0.93 mV (the
  release's own offset), and all six first-run means sit near -2.2 mV. In the second run the
  means spread from -11.6 to +3.8 mV, about the rms of the noise itself. The model assumes noise
  about zero and leaves this out.
- With each segment's mean as an offset, the model expects 150 trips where 2 were seen. Segment
  raised1 sat 11.6 mV towards CMP1's trip point, about 2.4 rms from it, and gave no trip in 126 ms
  where 81 were expected. The only trips came in raised5, on CMP1, whose mean was also negative.
- So the comparators trip far less often on this broadband noise than trip points from the slow
  ramps of the trip sweep predict. A likely cause is that the low-current comparators cannot
  follow excursions of a few microseconds, whereas the level-crossing estimate counts every one at
  the 12.3 kHz zero-crossing rate. We have not checked this with a comparator bench.

The estimate is therefore not confirmed by this bench. Two corrections would be needed before the
counts could test it: the offset held at each switch release, and a trip point for short
excursions (for example from a comparator bench with pulses of several widths and overdrives).

The noise-free segment was run from a scratch script through `run_segments` of virlo.falsewake
with the noise scaled by 1e-6, on the same tree and header (tt), and is not part of the bench.

## Not covered

- Only tt was run. Nothing below 7.84 Hz was played, and the 1/f noise there acts as a slowly
  moving offset like the one above.
- The offset and rms of AP - AN stop at the first wake. Each wake closes and reopens the settle
  switches and draws a new offset, which the "with offset" estimate does not follow.
- The comparator's own noise at its decision node is absent from the played noise, because
  .noise refers only what appears at AP - AN.
