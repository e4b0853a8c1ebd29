"""Deck assembly and the tester's trial for the transistor benches."""

import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import waves
from .spice import ROOT, SpiceError, read_table, run

CLOCK_PERIOD = 1 / 32768
TONE_HZ = 1e3
ENABLE_AT = 10e-6
EDGE = 5e-9
SIGNALS = ["wup", "armed", "mems", "cmp0", "cmp1"]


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


def macro_text():
    """Netlist levels above the leaf cells, the controller and the board."""
    parts = []
    for relative in ["spice/virlo_afe.sp", "spice/virlo.sp", "spice/virlo_ctrl_cosim.sp",
                     "benches/board.sp"]:
        parts.append((ROOT / relative).read_text().replace("$ROOT", str(ROOT)))
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parts.append(f".include {cells}")
    return "\n".join(parts)


def tone_source(segments):
    """A B-source playing whole-cycle 1 kHz bursts: (start, stop, peak volts)."""
    terms = [f"((time >= {start:.9g}) && (time < {stop:.9g}) ? {peak:.9g} * sin({2 * 3.141592653589793 * TONE_HZ:.9g} * (time - {start:.9g})) : 0)"
             for start, stop, peak in segments]
    return "btone TONE 0 V = " + (" + ".join(terms) if terms else "0")


def pin(name, source):
    return f"v{name.lower()}_s {name}_S 0 {source}\nxpin_{name.lower()} {name}_S {name} VDD VSS board_pin"


def pwl_bits(name, bits, schedule, vdd):
    """PWL sources for a bus from a list of (time, value) steps."""
    lines = []
    for bit in range(bits):
        points = []
        level = None
        for time, value in schedule:
            new = vdd if (value >> bit) & 1 else 0.0
            if level is None:
                points.append(f"0 {new:g}")
            elif new != level:
                points.append(f"{time:.9g} {level:g} {time + EDGE:.9g} {new:g}")
            level = new
        lines.append(pin(f"{name}{bit}", "pwl(" + " ".join(points) + ")"))
    return "\n".join(lines)


def deck(setup, temp, vdd, code, hold_schedule, segments, stop, table):
    high = vdd
    stimulus = "\n".join([
        "* SUPPLY",
        f"vsupply VSUPPLY 0 {vdd:g}",
        "rsupply VSUPPLY VDD 10",
        "cboard VDD 0 100p",
        "vss VSS 0 0",
        "* BOARD",
        "xibias IBIAS VDD board_ibias",
        pin("CLK", f"pulse(0 {high:g} 5u {EDGE} {EDGE} {CLOCK_PERIOD / 2 - EDGE:.9g} {CLOCK_PERIOD:.9g})"),
        pin("EN", f"pwl(0 0 {ENABLE_AT:.9g} 0 {ENABLE_AT + EDGE:.9g} {high:g})"),
        pwl_bits("TRIM", 4, [(0.0, code)], high),
        pwl_bits("HOLD", 3, hold_schedule, high),
        tone_source(segments),
        "xmems TONE MEMS board_mems",
        "* MACRO",
        "xdut VDD VSS MEMS SFOUT IBIAS CLK EN TRIM3 TRIM2 TRIM1 TRIM0 HOLD2 HOLD1 HOLD0 WUP ARMED virlo",
        "csfout SFOUT 0 200f",
        "cwup WUP 0 50f",
        "carmed ARMED 0 50f",
    ])
    control = "\n".join([
        ".save v(WUP) v(ARMED) v(MEMS) v(xdut.CMP0) v(xdut.CMP1)",
        ".control",
        "set num_threads=1",
        f"tran 0.5u {stop:.9g} 0 5u",
        "let wup = v(WUP)",
        "let armed = v(ARMED)",
        "let mems = v(MEMS)",
        "let cmp0 = v(xdut.CMP0)",
        "let cmp1 = v(xdut.CMP1)",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {table} " + " ".join(SIGNALS),
        ".endc",
        ".end",
    ])
    return "\n".join(["Virlo transistor bench", header_at(setup, temp, vdd), setup.netlist.read_text(),
                      macro_text(), stimulus, control, ""])


def simulate(setup, name, temp, vdd, code, hold_schedule, segments, stop):
    """One transient of the whole macro; returns the sampled signals."""
    table = f"{name}.dat"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(deck(setup, temp, vdd, code, hold_schedule, segments, stop, table), setup.folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu_seconds += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    setup.simulated += stop
    setup.runs += 1
    data = read_table(setup.folder / table, SIGNALS)
    (setup.folder / table).unlink()
    return data


def events(data, vdd):
    level = vdd / 2
    return {name: waves.edges(data["time"], data[name], level) for name in ["wup", "armed", "cmp0", "cmp1"]}


# TESTER TRIAL
TRIAL_TONE_AT = 1.6e-3
TRIAL_WINDOW = 2.0e-3
TONE_FIT_FROM = 0.25e-3
TONE_FIT_LENGTH = 1.0e-3


def trial(setup, name, temp, vdd, code, peak_source, hold=5):
    """Enable in silence, wait for ARMED, play the tone for 2 ms, read WUP.

    Returns (woke, tone peak at the MEMS node). The peak is None where WUP fell too soon
    to fit the tone. A WUP before the tone or a late ARMED makes the trial void, which
    stops the bench.
    """
    start, stop = TRIAL_TONE_AT, TRIAL_TONE_AT + TRIAL_WINDOW
    data = simulate(setup, name, temp, vdd, code, [(0.0, hold)], [(start, stop, peak_source)], stop)
    found = events(data, vdd)
    armed = waves.rises(found["armed"])
    if not armed or armed[0] > start:
        raise SpiceError(f"{name}: ARMED did not rise before the tone ({armed})")
    wakes = waves.rises(found["wup"])
    early = [time for time in wakes if time < start]
    if early:
        raise SpiceError(f"{name}: WUP rose in silence at {early[0] * 1e3:.3f} ms")
    woke = any(start <= time <= stop for time in wakes)

    # The follower's mode change at WUP moves MEMS by a few millivolts, so each rise
    # gets a step term. A fall closes the MEMS switch, which ends the window.
    fall = waves.first_after(waves.falls(found["wup"]), start)
    window_end = stop if fall is None else fall
    peak = None
    if window_end - start >= TONE_FIT_FROM + TONE_FIT_LENGTH:
        peak = waves.tone_amplitude(data["time"], data["mems"], TONE_HZ, start + TONE_FIT_FROM,
                                    window_end, steps=wakes)
    shown = "none" if peak is None else f"{peak * 1e6:.2f} uV"
    setup.note(f"{name}: T={temp:g} C VDD={vdd:g} V code={code} source={peak_source * 1e6:.2f} uV "
               f"mems={shown} woke={int(woke)} armed={armed[0] * 1e3:.3f} ms")
    return woke, peak


class Tester:
    """Trials at fixed conditions, with the source scaled to a peak at the MEMS node."""

    def __init__(self, setup, label, temp, vdd, ratio=1 / 1.32):
        self.setup, self.label, self.temp, self.vdd, self.ratio = setup, label, temp, vdd, ratio
        self.count = 0
        self.measured = {}

    def wakes(self, code, peak_mems):
        self.count += 1
        source = peak_mems / self.ratio
        woke, measured = trial(self.setup, f"{self.label}{self.count}", self.temp, self.vdd, code, source)
        if measured is not None:
            self.ratio = measured / source
            self.measured[peak_mems] = measured
        return woke

    def threshold(self, code, low=100e-6, high=631e-6, steps=5):
        """Lowest tone peak at the MEMS node that wakes, bisected to 0.5 dB."""
        from .search import bisect_threshold
        found, _ = bisect_threshold(lambda peak: self.wakes(code, peak), low, high, steps)
        return self.measured.get(found, found)


def trim_code(setup, target=300e-6):
    """Four trials at 27 C and 1.8 V, as the production tester runs them."""
    tester = Tester(setup, "search", 27.0, 1.8)
    from .search import search_code
    code, _ = search_code(lambda candidate: tester.wakes(candidate, target))
    return code, tester.ratio


# COMMAND BENCHES
def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_command(main, label):
    """Run a bench's main, turning a simulation failure into a message and exit 1."""
    try:
        sys.exit(main())
    except SpiceError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
