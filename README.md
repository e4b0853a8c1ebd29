# Virlo

Virlo is an always-on acoustic wake-up macro for a SKY130 microcontroller. It watches a
capacitive MEMS microphone while the core sleeps and raises WUP when sound rises above a
threshold that is trimmed once on the production tester. It has no envelope detector: a
source follower, an open-loop amplifier (OA) whose gain is a ratio of transconductances and
a capacitive-feedback amplifier (AMP2) raise the tone by about 40 dB, and two
continuous-time comparators with a trimmed offset
turn every crossing of that offset into an edge. A SystemVerilog wake controller asserts
WUP on the first edge and releases it after a programmable silence.

```
 MEMS ──┬──[SF]──SFOUT──┬─ (main channel, later)
        │   LP/NP mode  │
  pseudo-R + switch     └─[C]─┬─[OA: inverters, diode loads, CMFB]═[AMP2: Cin/Cf = 4, 2-stage OTA]═╦═[CMP0 + trim DAC]── CMP0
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

The figures below come from `.ci/run` (that is `make check`, whose `signoff run` covers
every configuration) on a clean clone of commit 1f236dd (2026-12-23) with an empty HOME.
An earlier run on commit e2731a2 gave the same figures.
The OA and AMP2 are simulated as extracted from their layouts (capacitance only); the
follower, comparators, bias and the controller are simulated from their schematics.
Corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V) and ff (70 C, 1.98 V), with five mismatch
samples at tt where a row asks for them. `signoff run signoff/virlo.toml` ended SIGNOFF OPEN,
with only the model's row open; `signoff/virlo_oa.toml` and `signoff/virlo_amp2.toml`
ended SIGNOFF PASS.

| Figure | Limit | tt | ss | ff | Samples at tt |
|---|---|---|---|---|---|
| Whole chain works (function) | 1 | 1 | 1 | 1 | |
| Latency, 1 mV tone to WUP | 2 ms | 0.19 ms | 0.16 ms | 0.19 ms | |
| Latency with the tone on at switch release (own row) | 2 ms | 0.50 ms | 0.50 ms | 0.53 ms | |
| ARMED after EN | 3 ms | 1.28 ms | 1.28 ms | 1.28 ms | |
| Silence after ARMED with no WUP | 2 ms | 2.71 ms | 2.71 ms | 2.71 ms | 2.71 ms |
| Silence after the fall at the shortest hold | 2 ms | 4.81 ms | 4.81 ms | 4.81 ms | 4.81 ms |
| Trimmed threshold at the corner | 150 to 450 uV | 283 uV | 254 uV | 378 uV | 300 uV in each |
| Trimmed threshold at 0 C | 150 to 450 uV | 252 uV | 254 uV | 260 uV | 256 to 279 uV |
| Trimmed threshold at 70 C | 150 to 450 uV | 337 uV | 315 uV | 378 uV | 357 to 372 uV |
| Untrimmed threshold, code 5 (recorded) | none | 355 uV | 284 uV | 494 uV | 268 to 392 uV |
| Trial amplitude at MEMS against wanted (own rows) | 0.1 dB | 0.046 dB | 0.042 dB | 0.040 dB | 0.008 to 0.045 dB |
| Input noise, 600 Hz to 2 kHz | 5 uVrms | 4.06 | 3.78 | 4.63 | |
| AMP2 phase margin | 60 deg | 96 | 95 | 100 | |
| AMP2 and OA CMFB phase margins | 45 deg | 59, 100 | 59, 100 | 60, 90 | |
| Power-up with EN high: ARMED, latency | 3 ms, 2 ms | 0.84, 0.20 ms | 0.99, 0.17 ms | 0.74, 0.23 ms | |
| Asleep current, VDD plus IBIAS | 3.0 uA (stretch 1.5) | 1.478 uA | | | |
| Chain gain drift, 27 C to the corner (own row) | 1 dB | 0.00 | -0.07 | -0.31 | |
| Trim step, span (own rows) | 1.6 dB, 12 dB | 1.45, 12.8 | 1.40, 12.6 | 1.44, 13.1 | steps 1.31 to 1.49 dB |
| OA alone, 1 kHz gain into AMP2's input (drawn block) | 27 to 31 dB | 28.4 | 28.4 | 27.5 | |
| AMP2 alone, phase margin (drawn block) | 60 deg | 95 | 93 | 99 | |
| Controller bench failures, checks | 0, 1000 | 0, 94818 | | | |
| Controller slack, slow and fast | 0 ns | setup 24412, hold 0.18 (slow); hold 0.10 (fast) | | | 0 route violations |

The asleep current splits into 1.461 uA of analog (IBIAS included) and 0.017 uA of logic,
and the macro draws 0.017 uA with EN low (idle bench at tt). The trimmed threshold in the
samples is 300 uV in each because the test tone that kept the code is the lowest amplitude
seen to wake, with a silent trial less than 0.5 dB below it. The stretch window of 200 to
350 uV is missed at ff (378 uV at 70 C and 1.98 V).

The drawn OA takes 37035 um2 and AMP2 31695 um2, mostly unit MIM capacitors. Their
layouts are in doc/figures/virlo_oa_layout.png and doc/figures/virlo_amp2_layout.png.

CPU time: that `.ci/run` took 9 min 35 s of wall time and 66 CPU-minutes on 8 cores (the
run on e2731a2 took 12 min 53 s and 78 CPU-minutes). With all benches running at once, the
chain netlist simulated at 3.9 to 4.5 CPU seconds per simulated millisecond (`chain` at tt
4.46), against a budget of 3; the eight `trim` runs took 3.2 to 4.1 CPU-minutes each, the
eight `chain` runs 1.5 to 1.6 and the `idle` bench 4.0.

Rows not met, and every part not built yet, are listed in signoff/pending, which
`make check` prints before it runs `signoff run`.

## Production trim

The threshold is trimmed once on the tester at 27 C and 1.8 V with a 300 uV peak, 1 kHz
tone at the MEMS node. Each trial must be run as follows, and both the `chain` and `trim`
benches run it so:

1. With the tone off, raise EN and wait for ARMED (the benches start the tone 1.45 ms after EN).
2. Start the tone, and read WUP over the next 2 ms.
3. Stop the tone and lower EN before the next trial.

The tone is set at the source from a divider from the source to MEMS that is measured once
for each temperature and supply, at the asleep, armed operating point. A trial that wakes
must never be used to re-estimate it, because the follower's mode step at WUP moves the MEMS
node. The benches fit each trial's peak at MEMS up to its first WUP rise and report it.

The four trials set the code bits from the top down, and a bit is kept when the part still
wakes. A tone left on while EN is pulsed would be stored as offset when AMP2's settle switch
opens, at a random phase, and the search would end near code 0 or code 15.

## Controller netlists

The controller is synthesised twice from rtl/virlo_ctrl.sv. flow/synth.tcl writes the Yosys
netlist (build/synth/virlo_ctrl.v). The OpenROAD flow synthesises the RTL again and routes
its own netlist (results/sky130hd/virlo_ctrl/base/6_final.v in the flow's run folder),
adding clock trees, port buffers and resized cells. The routed netlist is committed as
flow/virlo_ctrl_routed.v, which `make routed` writes from a fresh flow run.
flow/netlist_spice.py turns it into kit-cell SPICE (build/synth/virlo_ctrl_routed.spice, made
by `make synth`), and the idle bench simulates that. Its clock-tree buffers are powered from
the controller's supply, so their switching is part of the bench's logic current. Wire
capacitance is not in either netlist.

The flow bench (benches/flow.py) routes the controller again and checks the result:

- The testbench runs on the routed netlist in Icarus with the kit's functional cell models
  and unit delays. The outputs at every checked clock edge are written to a trace and
  compared with an RTL run of the same bench (rows gate_bench, gate_checks, gate_reset and
  gate_trace). Both runs leave out the two cases that force the RTL's inner registers,
  because a netlist has none of those names. The logic bench still runs them.
- yosys-abc `dsec` proves the Yosys netlist sequentially equivalent to the routed one (row
  netlist_equivalent). Both are read with the kit's Liberty, with tap, fill and decap cells
  deleted, their clocks and asynchronous resets modelled as logic (`clk2fflogic`), every
  flop starting at zero and the ports matched by name. A counterexample prints
  `netlist_equivalent = 0`, and an undecided proof fails the bench.
- The netlist just routed is compared with flow/virlo_ctrl_routed.v (row routed_netlist).
  Both are parsed and every declaration and every cell, by instance name with its type and
  its pin connections, must match. Comments and layout of the text are ignored. Each
  difference counts one in `routed_netlist_differences`, and a file that can't be parsed
  fails the bench.

The comparison is exact because the flow is deterministic here (NUM_CORES = 2). Two runs of
the flow bench with the stock clock tree gave identical 6_final.v and 6_final.def files. With
the committed settings, a run of benches/flow.py, `make routed` and `signoff sim
signoff/virlo.toml flow --corner tt` routed the same netlist. Any change to the RTL,
flow/config.mk or flow/constraint.sdc, or to the installed flow, needs `make routed`, a
commit of the new netlist, and a fresh idle bench.

The flow bench reads build/synth/virlo_ctrl.v, so `make synth` must run before `make flow`.
`make build/synth/virlo_ctrl_cells.spice` still converts the Yosys netlist for comparison.

### Clock tree

The stock clock-tree settings built the CLK tree from clkbuf_16 cells and added dummy loads
(a bufinv_16, an inv_6 and a clkinvlp_4) to balance it. That is far more than 39 sinks at
32.768 kHz need, so flow/config.mk now gives CTS clkbuf_1 alone and no dummy loads. Each
comparator clock still gets a three-buffer tree for its two capture flops.

The idle figures below come from `signoff sim --corner tt` runs of the idle bench. The first
and last rows are the deck itself before and after the change, and the other three are
scratch copies of it that include the routed netlist of each setting. The flow figures come
from benches/flow.py with the stock settings and from `signoff sim signoff/virlo.toml flow
--corner tt` with the committed ones.

| Netlist in the idle bench | Cells | i_asleep_ua | i_analog_ua | i_logic_ua |
|---|---|---|---|---|
| Yosys netlist | 179 | 1.4781 | 1.4606 | 0.0175 |
| Routed, stock tree (11 clkbuf_16, 5 dummy loads) | 228 | 1.4957 | 1.4544 | 0.0414 |
| Routed, clkbuf_2 with dummy loads | 228 | 1.4865 | 1.4573 | 0.0291 |
| Routed, clkbuf_2 without dummy loads | 223 | 1.4822 | 1.4599 | 0.0223 |
| Routed, clkbuf_1 without dummy loads (committed) | 223 | 1.4814 | 1.4600 | 0.0214 |

| Flow bench figure | Stock tree | clkbuf_1, no dummy loads |
|---|---|---|
| Setup slack, slow and fast (ns) | 24411.88, 24413.34 | 24411.35, 24413.19 |
| Hold slack, slow and fast (ns) | 0.1779, 0.0982 | 0.2579, 0.1103 |
| Route violations | 0 | 0 |
| Clock skew at finish, setup and hold (ns) | 0.040, 0.126 | 0.335, 0.418 |

The analog part differs by up to 6 nA between these runs. BIAS_OK rises 0.9 us later with
the routed netlists, and we have not checked whether that alone explains it.

## Getting started

The project needs these tools on the PATH: `signoff` (the sign-off command, read
`signoff help`), ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog, Yosys with
read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`.
Python 3.11 with pytest runs the measurement code, and KLayout's Python module
(`$PYTHON_EXE`) draws the layout pictures.

```
make chain        # whole chain at tt: tester trim, then enable, silence, burst, silence
make check        # pytest, then signoff run on every configuration in signoff/
```

`make chain CORNER=ss` and `make trim CORNER=ff` run other corners. `make logic` and
`make flow` run the controller's testbench and its OpenROAD flow. `make noise`, `make gain`,
`make stab`, `make trip`, `make idle` and `make startup` run one bench at one corner.
`make layout` draws the OA and AMP2 into build/layout, `make pex` extracts them with
`signoff extract`, and `make crossings` runs each block's shortest bench at the crossings
of the operating ranges (results in doc/crossings.md). `$PYTHON_EXE doc/plot_layouts.py`
redraws the layout pictures after `make layout`.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: virlo_sf, virlo_oa, virlo_amp2, virlo_cmp, virlo_bias |
| layout/ | Magic Tcl scripts of the drawn OA and AMP2, and their shared row helpers |
| spice/ | SPICE above the leaves: virlo_afe, virlo, the d_cosim wrapper of the controller |
| rtl/ | virlo_ctrl.sv, its testbench and the d_cosim top |
| benches/ | ngspice decks and command benches |
| virlo/ | Python measurement, tester trial and trim search |
| flow/ | Yosys synthesis to sky130_fd_sc_hd, its SPICE writer, the OpenROAD configuration |
| signoff/ | sign-off configurations (the macro, the drawn OA and AMP2), the copied limits file, the pending list |
| tests/ | pytest cases, and tests/faults/ with the planted faults |
| doc/ | design review, design failures, crossings, layout pictures and their script |
