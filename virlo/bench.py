"""Deck assembly and the tester's trial for the transistor benches."""

import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import waves
from .search import search_code, step_db, walk_threshold
from .spice import ROOT, SpiceError, figures, read_table, run

CLOCK_PERIOD = 1 / 32768
TONE_HZ = 1e3
ENABLE_AT = 10e-6
POWER_RAMP = 5e-6
EDGE = 20e-9
SIGNALS = ["wup", "armed", "mems", "cmp0", "cmp1"]
TRIM_TEMP, TRIM_VDD, TRIM_PEAK = 27.0, 1.8, 300e-6


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    cpu_seconds: float = 0.0
    simulated: float = 0.0
    runs: int = 0
    log: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SystemExit(f"missing environment variable {missing}")

    def note(self, text):
        self.log.append(text)
        with open(self.folder / "trials.txt", "a") as handle:
            handle.write(text + "\n")


def header_at(setup, temp, vdd):
    """The corner's header with the trial's own temperature and supply."""
    text = setup.header.read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SpiceError("the header does not set .temp and vdd exactly once")
    return text


def macro_text(top=True):
    """Netlist levels above the leaf cells, with the controller and the board for a whole-macro run."""
    names = ["spice/virlo_afe.sp"]
    if top:
        names += ["spice/virlo.sp", "spice/virlo_ctrl_cosim.sp"]
    names.append("benches/board.sp")
    parts = [(ROOT / name).read_text().replace("$ROOT", str(ROOT)) for name in names]
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parts.append(f".include {cells}")
    return "\n".join(parts)


def tone_source(segments):
    """A B-source playing whole-cycle 1 kHz bursts: (start, stop, peak volts)."""
    terms = [f"((time >= {start:.9g}) && (time < {stop:.9g}) ? {peak:.9g} * sin({2 * math.pi * TONE_HZ:.9g} * (time - {start:.9g})) : 0)"
             for start, stop, peak in segments]
    return "btone TONE 0 V = " + (" + ".join(terms) if terms else "0")


def pin(name, source):
    return f"v{name.lower()}_s {name}_S 0 {source}\nxpin_{name.lower()} {name}_S {name} board_drive"


def pwl_bits(name, bits, schedule, vdd):
    """PWL sources for a bus from a list of (time, value) steps, the first taken at the end of the
    supply ramp; every later step must come after it."""
    lines = []
    for bit in range(bits):
        points = []
        level = None
        for time, value in schedule:
            new = vdd if (value >> bit) & 1 else 0.0
            if level is None:
                points.append(f"0 0 {POWER_RAMP:.9g} {new:g}")
            elif new != level:
                points.append(f"{time:.9g} {level:g} {time + EDGE:.9g} {new:g}")
            level = new
        lines.append(pin(f"{name}{bit}", "pwl(" + " ".join(points) + ")"))
    return "\n".join(lines)


# POWER-UP START
# Every transient starts with VDD, IBIAS and the pins at 0 V and ramps them up with EN low, so
# the operating point at time 0 is the trivial one. A start from the operating point with EN
# low left the nodes that float there (the AMP2 outputs and the nodes behind them) wherever
# ngspice's source stepping put them, and one part woke in silence at one code only (the
# design review, RV-15).
def power_up_reference():
    """The board's IBIAS mirror with its reference current ramped with the supply."""
    device = "sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    return "\n".join([f"iref_board MREF_BOARD 0 pwl(0 0 {POWER_RAMP:.9g} 100n)",
                      f"xref_board MREF_BOARD MREF_BOARD VDD VDD {device}",
                      f"xout_board IBIAS MREF_BOARD VDD VDD {device}"])


def enable_source(vdd, schedule=None):
    """EN from (rise, fall) pairs, by default one rise at ENABLE_AT that stays high."""
    points = ["0 0"]
    for rise, fall in schedule or [(ENABLE_AT, None)]:
        points.append(f"{rise:.9g} 0 {rise + EDGE:.9g} {vdd:g}")
        if fall is not None:
            points.append(f"{fall:.9g} {vdd:g} {fall + EDGE:.9g} 0")
    return "pwl(" + " ".join(points) + ")"


def deck(setup, temp, vdd, code, hold_schedule, segments, stop, table, stop_on_wake=False, probes=(),
         enable=None):
    """probes are extra (name, node) pairs written beside SIGNALS; code is a trim code or a
    list of (time, code) steps; enable is a list of (rise, fall) pairs for EN."""
    high = vdd
    trim_schedule = [(0.0, code)] if isinstance(code, int) else list(code)
    stimulus = "\n".join([
        "* SUPPLY",
        f"vsupply VSUPPLY 0 pwl(0 0 {POWER_RAMP:.9g} {vdd:g})",
        "rsupply VSUPPLY VDD 10",
        "cboard VDD 0 100p",
        "vss VSS 0 0",
        "* BOARD",
        power_up_reference(),
        pin("CLK", f"pulse(0 {high:g} 5u {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE:.9g} {CLOCK_PERIOD:.9g})"),
        pin("EN", enable_source(high, enable)),
        pwl_bits("TRIM", 4, trim_schedule, high),
        pwl_bits("HOLD", 3, hold_schedule, high),
        tone_source(segments),
        "xmems TONE MEMS board_mems",
        "* MACRO",
        "xdut VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED virlo",
        "csfout SFOUT 0 200f",
        "cwup WUP 0 50f",
        "carmed ARMED 0 50f",
    ])
    # A trial ends at the first WUP rise, since nothing after it is read.
    ending = [f"stop when v(WUP) > {vdd / 2:g}"] if stop_on_wake else []
    control = "\n".join([
        ".save v(WUP) v(ARMED) v(MEMS) v(xdut.xcore.CMP0) v(xdut.xcore.CMP1)" +
        "".join(f" v({node})" for _, node in probes),
        ".control",
        "set num_threads=1",
        *ending,
        f"tran 0.5u {stop:.9g} 0 5u",
        "let wup = v(WUP)",
        "let armed = v(ARMED)",
        "let mems = v(MEMS)",
        "let cmp0 = v(xdut.xcore.CMP0)",
        "let cmp1 = v(xdut.xcore.CMP1)",
        *[f"let {name} = v({node})" for name, node in probes],
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {table} " + " ".join(SIGNALS + [name for name, _ in probes]),
        ".endc",
        ".end",
    ])
    return "\n".join(["Virlo transistor bench", header_at(setup, temp, vdd), setup.netlist.read_text(),
                      macro_text(), stimulus, control, ""])


def charge(setup, before, simulated):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu_seconds += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    setup.simulated += simulated
    setup.runs += 1


def simulate(setup, name, temp, vdd, code, hold_schedule, segments, stop, stop_on_wake=False, probes=(),
             enable=None):
    """One transient of the whole macro; returns the sampled signals."""
    table = f"{name}.dat"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(deck(setup, temp, vdd, code, hold_schedule, segments, stop, table, stop_on_wake, probes, enable),
              setup.folder, name, stop_on_wake)
    check_start(log, name)
    data = read_table(setup.folder / table, SIGNALS + [probe for probe, _ in probes])
    charge(setup, before, data["time"][-1])
    (setup.folder / table).unlink()
    return data


def check_start(log, name):
    """Refuse a transient whose operating point at time 0 needed any stepping."""
    for line in log.splitlines():
        if re.search(r"(?i)stepping|transient op", line):
            raise SpiceError(f"{name}: the start needed more than a plain operating point ({line.strip()})")


def events(data, vdd):
    level = vdd / 2
    return {name: waves.edges(data["time"], data[name], level) for name in ["wup", "armed", "cmp0", "cmp1"]}


# SOURCE TO MEMS DIVIDER
def divider_deck(setup, temp, vdd):
    """AC transfer from the microphone's source to MEMS at the asleep, armed operating point."""
    return "\n".join([
        "Virlo source to MEMS divider", header_at(setup, temp, vdd), setup.netlist.read_text(),
        macro_text(top=False),
        "vsupply VDD 0 {vdd}", "vss VSS 0 0", "xibias IBIAS VDD board_ibias",
        "ven EN 0 {vdd}", "vsettle SETTLE 0 0", "vnormal NORMAL 0 0",
        "vtrim3 TRIM3 0 0", "vtrim2 TRIM2 0 {vdd}", "vtrim1 TRIM1 0 0", "vtrim0 TRIM0 0 {vdd}",
        "vtone TONE 0 dc 0 ac 1", "xmems TONE MEMS board_mems",
        "xafe VDD VSS MEMS SFOUT IBIAS EN TRIM3 TRIM2 TRIM1 TRIM0",
        "+ SETTLE SETTLE SETTLE NORMAL BIAS_OK CMP1 CMP0 virlo_afe",
        "csfout SFOUT 0 200f",
        "* The pseudo-resistor nodes need a gmin far under the default; see the noise bench.",
        ".option gmin=1e-13",
        ".control", "set num_threads=1", "ac lin 1 1k 1k",
        "let divider = mag(v(MEMS))", "print divider", ".endc", ".end", ""])


def mems_divider(setup, temp, vdd):
    """Peak at MEMS over the source's peak at 1 kHz, asleep and armed, at one temperature and supply."""
    name = f"divider_{temp:g}c_{vdd:g}v".replace(".", "p")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(divider_deck(setup, temp, vdd), setup.folder, name)
    charge(setup, before, 0.0)
    if "transient op started" in log.lower():
        raise SpiceError(f"{name}: the operating point was found only by a transient, so the divider is not the asleep one")
    found = figures(log)
    value = found.get("divider")
    if value is None or not 0.5 < value < 1.0:
        raise SpiceError(f"{name}: no plausible source to MEMS divider ({value})")
    setup.note(f"{name}: {value:.6f} at T={temp:g} C VDD={vdd:g} V")
    return value


# TESTER TRIAL
TRIAL_TONE_AT = 1.45e-3
TRIAL_WINDOW = 2.0e-3
FIT_BEFORE = 0.3e-3
FIT_LEAST = 0.1e-3


def tone_at_mems(data, onset, stop, frequency=TONE_HZ):
    """Peak of a tone that starts at onset at phase zero, fitted on MEMS until stop.

    The window begins FIT_BEFORE ahead of the onset, so the offset and drift are fixed by the
    silence before it, and ends before the follower's mode step at WUP. None when the window
    after the onset is shorter than FIT_LEAST.
    """
    if stop - onset < FIT_LEAST:
        return None
    return waves.onset_amplitude(data["time"], data["mems"], frequency, onset, stop, onset - FIT_BEFORE)


def trial(setup, name, temp, vdd, code, peak_source, hold=5):
    """Enable in silence, wait for ARMED, play the tone for 2 ms, read WUP.

    Returns (woke, tone peak at the MEMS node, or None where WUP rose too soon to fit it).
    A WUP before the tone or a late ARMED makes the trial void, which stops the bench.
    """
    start, stop = TRIAL_TONE_AT, TRIAL_TONE_AT + TRIAL_WINDOW
    data = simulate(setup, name, temp, vdd, code, [(0.0, hold)], [(start, stop, peak_source)], stop,
                    stop_on_wake=True)
    found = events(data, vdd)
    armed = waves.rises(found["armed"])
    if not armed or armed[0] > start:
        raise SpiceError(f"{name}: ARMED did not rise before the tone ({armed})")
    wakes = waves.rises(found["wup"])
    early = [time for time in wakes if time < start]
    if early:
        raise SpiceError(f"{name}: WUP rose in silence at {early[0] * 1e3:.3f} ms")
    wake = waves.first_after(wakes, start, stop + 1e-9)
    if wake is None and data["time"][-1] < stop * (1 - 1e-6):
        raise SpiceError(f"{name}: the run stopped at {data['time'][-1] * 1e3:.3f} ms with no WUP")
    peak = tone_at_mems(data, start, stop if wake is None else wake)
    return wake is not None, peak, armed[0], wake


@dataclass
class Played:
    name: str
    code: int
    wanted: float
    source: float
    woke: bool
    measured: float = None

    def error_db(self):
        return None if self.measured is None else step_db(self.wanted, self.measured)

    def line(self):
        measured = "not fitted" if self.measured is None else \
            f"{self.measured * 1e6:.2f} uV ({self.error_db():+.3f} dB)"
        return (f"{self.name}: code {self.code}, wanted {self.wanted * 1e6:.2f} uV, source "
                f"{self.source * 1e6:.2f} uV, at MEMS {measured}, woke {int(self.woke)}")


class Tester:
    """Trials at fixed conditions. The source is the wanted peak over a divider that was found
    once for these conditions, and nothing a trial measures ever changes it."""

    def __init__(self, run_trial, divider, label, report=print):
        self.run_trial, self.divider, self.label, self.report = run_trial, divider, label, report
        self.played = []

    def wakes(self, code, peak_mems):
        name = f"{self.label}{len(self.played) + 1}"
        source = peak_mems / self.divider
        woke, measured = self.run_trial(name, code, source)
        played = Played(name, code, peak_mems, source, bool(woke), measured)
        self.played.append(played)
        self.report(played.line())
        return played.woke

    def known(self, code):
        return [(played.wanted, played.woke) for played in self.played if played.code == code]

    def threshold(self, code, centre):
        """Lowest peak at MEMS that wakes, to 0.5 dB, searched from a predicted peak."""
        try:
            found, _ = walk_threshold(lambda peak: self.wakes(code, peak), centre, known=self.known(code))
        except RuntimeError as error:
            raise SpiceError(f"{self.label}: {error}")
        return found


def trim_code(tester, target=TRIM_PEAK):
    """Four trials, as the production tester runs them."""
    code, _ = search_code(lambda candidate: tester.wakes(candidate, target))
    return code


def transistor_tester(setup, label, temp, vdd):
    """A tester on the whole macro in ngspice at one temperature and supply."""
    def run_trial(name, code, source):
        woke, peak, armed, wake = trial(setup, name, temp, vdd, code, source)
        shown = "none" if wake is None else f"{wake * 1e3:.3f} ms"
        setup.note(f"{name}: T={temp:g} C VDD={vdd:g} V code={code} source={source * 1e6:.2f} uV "
                   f"mems={'none' if peak is None else f'{peak * 1e6:.2f} uV'} woke={int(woke)} "
                   f"armed={armed * 1e3:.3f} ms wup={shown}")
        return woke, peak
    return Tester(run_trial, mems_divider(setup, temp, vdd), label, report=lambda line: print("# " + line))


def amplitude_figures(testers, extra=()):
    """Worst distance of any played tone from its wanted peak, and the trials that had no fit."""
    played = [item for tester in testers for item in tester.played] + list(extra)
    errors = [abs(item.error_db()) for item in played if item.measured is not None]
    found = {"amplitude_unfitted": sum(1 for item in played if item.measured is None)}
    if errors:
        found["amplitude_error_db"] = max(errors)
    return found


# COMMAND BENCHES
def report(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def cpu_figures(setup):
    if setup.simulated <= 0:
        raise SpiceError("nothing was simulated")
    return {"cpu_s": setup.cpu_seconds, "cpu_s_per_ms": setup.cpu_seconds / (setup.simulated * 1e3)}


def run_command(main, label):
    """Run a bench's main, turning a simulation failure into a message and exit 1."""
    try:
        sys.exit(main())
    except SpiceError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
