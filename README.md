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

RESULTS_TABLE

Every figure above comes from the schematics (no block is drawn yet), with the run named
beside it. Rows not met, and every part not built yet, are listed in signoff/pending, which
`signoff run` prints.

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
