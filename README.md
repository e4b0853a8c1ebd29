# Virlo

Virlo is an always-on acoustic wake-up macro for a SKY130 microcontroller. It watches a
capacitive MEMS microphone while the core sleeps and raises WUP when sound rises above a
threshold that is trimmed once on the production tester. It has no envelope detector: a
source follower, an open-loop amplifier (OA) and a capacitive-feedback amplifier (AMP2)
raise the tone by about 40 dB, and two continuous-time comparators with a trimmed offset
turn every crossing of that offset into an edge. A SystemVerilog wake controller asserts
WUP on the first edge and releases it after a programmable silence.

```
 MEMS ──┬──[SF]──SFOUT──┬─ (main channel, later)
        │   LP/NP mode  │
  pseudo-R + switch     └─[C]─┬─[OA: inverter pair, CMFB]═[AMP2: Cin/Cf = 2, 2-stage OTA]═╦═[CMP0 + trim DAC]── CMP0
        VB_SF                 └ pseudo-R + switch (each side)   └ pseudo-R + switch          ╚═[CMP1 + trim DAC]── CMP1
 IBIAS ─[BIAS: mirrors, VCM, VB_SF, BIAS_OK, power-down, switch drivers]── BIAS_OK              (inputs swapped)
 CLK, EN, HOLD[2:0] ─────────[CTRL: edge capture, synchroniser, hold, settle windows]◄── CMP0, CMP1
                                  │ WUP, ARMED, NORMAL, SETTLE_SF, SETTLE_OA, SETTLE_AMP2
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), 0 to 70 C |
| MEMS | analog in | MEMS sense node, gate of the follower |
| SFOUT | analog out | follower output |
| IBIAS | analog in | 100 nA reference current sunk by the macro |
| CLK | in | 32.768 kHz, always running |
| EN | in | high enables the macro; low powers down the analog and resets the controller |
| TRIM[3:0] | in | threshold code, a higher code gives a higher threshold |
| HOLD[2:0] | in | silence before WUP falls, 2^(HOLD+1) clock periods |
| WUP | out | wake request |
| ARMED | out | high from the end of the first settle window until reset |

## Results

The figures below come from one `signoff run signoff/virlo.toml` on the tree of commit
d8af14b (2026-12-22), on the schematics with estimated wire loads (no block is drawn yet).
Corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V), with five mismatch
samples at tt where a row asks for them.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Whole chain works (function) | 1 | 1 | 1 | 1 | met |
| Latency, 1 mV tone to WUP | 2 ms | 0.16 ms | 0.16 ms | 0.19 ms | met |
| Latency with the tone on at switch release | 2 ms | 0.50 ms | 1.26 ms | 0.53 ms | met (own row) |
| ARMED after EN | 3 ms | 1.28 ms | 1.28 ms | 1.28 ms | met |
| Silence after ARMED with no WUP | 2 ms | 2.71 ms | 2.71 ms | 2.71 ms | met, also in 5 samples |
| Silence after the fall at the shortest hold | 2 ms | 4.81 ms | 4.81 ms | 4.81 ms | met, also in 5 samples |
| Trimmed threshold at the corner | 150 to 450 uV | 393 uV | 402 uV | 421 uV | met; samples 266 to 367 uV |
| Trimmed threshold at 0 C | 150 to 450 uV | 235 uV | 402 uV | 275 uV | met; samples 247 to 424 uV |
| Trimmed threshold at 70 C | 150 to 450 uV | 401 uV | 406 uV | 421 uV | missed in sample 4 (481 uV) |
| Untrimmed threshold, code 5 | recorded | 302 uV | | | |
| Input noise, 600 Hz to 2 kHz | 5 uVrms | 4.03 | 3.77 | 4.55 | met |
| AMP2 phase margin | 60 deg | 83 | 82 | 90 | met |
| AMP2 and OA CMFB phase margins | 45 deg | 69, 102 | 69, 112 | 71, 93 | met |
| Power-up with EN high: ARMED, latency | 3 ms, 2 ms | 0.84, 0.17 ms | 0.99, 0.14 ms | 0.74, 0.20 ms | met |
| Asleep current | 3.0 uA | no figure | | | open, see signoff/pending |
| Trim step, span | 1.6 dB, 12 dB | 1.43, 12.7 | 1.45, 12.7 | 1.37, 12.8 | met; sample 2 step 1.72 dB |
| Chain gain drift, 27 C to corner | 1 dB | 0 | +0.20 | -2.03 | missed at ff (own row) |
| Controller bench failures, checks | 0, 1000 | 0, 94818 | | | met |
| Controller slack, slow and fast | 0 ns | setup 24412, hold 0.18 (slow); hold 0.10 (fast) | | | met, 0 route violations |

Simulation time (DR-9): in the run above, with eight benches sharing the machine, `chain`
took 5.0 and `trim` 4.5 CPU seconds per simulated millisecond at tt; in the CI run
they took 4.4 and 4.4. The budget is 3. `.ci/run` on a clean clone of commit c302958, with
an empty HOME, took 12 min 19 s of wall time and 80 CPU minutes on 8 cores, and ended
SIGNOFF OPEN.

Rows not met, and every part not built yet, are listed in signoff/pending, which
`make check` prints before it runs `signoff run`.

## Production trim

The threshold is trimmed once on the tester at 27 C and 1.8 V with a 300 uV peak, 1 kHz
tone at the MEMS node. Each trial must be run as follows, and both the `chain` and `trim`
benches run it so:

1. With the tone off, raise EN and wait for ARMED.
2. Start the tone, and read WUP over the next 2 ms.
3. Stop the tone and lower EN before the next trial.

The four trials set the code bits from the top down, and a bit is kept when the part still
wakes. A tone left on while EN is pulsed would be stored as offset when AMP2's settle switch
opens, at a random phase, and the search would end near code 0 or code 15.

## Getting started

The project needs these tools on the PATH: `signoff` (the sign-off command, read
`signoff help`), ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys with read_slang,
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`.
Python 3.11 with pytest runs the measurement code.

```
make chain        # whole chain at tt: tester trim, then enable, silence, burst, silence
make check        # pytest, then signoff run on every configuration in signoff/
```

`make chain CORNER=ss` and `make trim CORNER=ff` run other corners. `make logic` and
`make flow` run the controller's testbench and its OpenROAD flow. `make noise`, `make gain`,
`make stab`, `make trip`, `make idle` and `make startup` run one bench at one corner.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is where this first cut stands.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: virlo_sf, virlo_oa, virlo_amp2, virlo_cmp, virlo_bias |
| spice/ | SPICE above the leaves: virlo_afe, virlo, the d_cosim wrapper of the controller |
| rtl/ | virlo_ctrl.sv, its testbench and the d_cosim top |
| benches/ | ngspice decks and command benches |
| virlo/ | Python measurement, tester trial and trim search |
| flow/ | Yosys synthesis to sky130_fd_sc_hd, its SPICE writer, the OpenROAD configuration |
| signoff/ | sign-off configuration, the copied limits file, the pending list |
| tests/ | pytest cases |
| doc/ | design review, design failures |
