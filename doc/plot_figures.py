"""Generates the PNG figures in doc/figures from a signoff run's folders and the layouts' GDS.

    python doc/plot_figures.py [RUN]

RUN is the folder of a whole `signoff run signoff/virlo.toml` (default build/signoff/virlo).
The curves come from its model, split and idle benches at tt, ss and ff, the layouts from
build/layout. Needs matplotlib and the klayout module.
"""

import json
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from virlo import model, model_bench  # noqa: E402

FIGURES = ROOT / "doc/figures"
CORNERS = {"tt": ("tt, 27 C, 1.8 V", "tab:blue"), "ss": ("ss, 0 C, 1.62 V", "tab:green"),
           "ff": ("ff, 70 C, 1.98 V", "tab:red")}
SIZE = (5.0, 3.2)
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LAYOUTS = ["virlo_oa", "virlo_amp2"]


def load(run, corner):
    path = run / "spec/model" / corner / "model.json"
    if not path.exists():
        raise SystemExit(f"no model record {path}")
    return json.loads(path.read_text())


def figures_of(log_path, bench):
    if not log_path.exists():
        raise SystemExit(f"no log {log_path}")
    found = {}
    for line in log_path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if not found:
        raise SystemExit(f"{bench}: no figures in {log_path}")
    return found


def save(figure, name, axes=None, legend=7):
    if axes is not None:
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=legend)
    figure.tight_layout()
    target = FIGURES / name
    figure.savefig(target, dpi=100)
    plt.close(figure)
    print(f"wrote {target.relative_to(ROOT)}")


# DETECTION
def detection(records):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        label, colour = CORNERS[corner]
        curve = record["corner"]["curve"]
        code = int(record["figures"]["transistor_code"])
        axes.semilogx([a * 1e6 for a in curve["amplitude"]], curve["at_transistor_code"], color=colour,
                      label=f"{label}, model at code {code}")
        tester = "search" if corner == "tt" else "corner"
        played = [p for p in record["corner"]["played"] if p["tester"] == tester and p["code"] == code]
        axes.plot([p["peak"] * 1e6 for p in played], [1.0 if p["woke"] else 0.0 for p in played], "o",
                  color=colour, fillstyle="none", label=f"transistors, code {code}")
    axes.set_xlabel("tone peak at MEMS (uV)")
    axes.set_ylabel("P(WUP within 2 ms)")
    axes.set_xlim(180, 500)
    axes.set_xticks([200, 250, 300, 350, 400, 450, 500])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    save(figure, "detection.png", axes, 6)


# TRIP POINT AGAINST CODE
def trip(records):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        label, colour = CORNERS[corner]
        blocks = record["corner"]
        codes = list(range(len(blocks["trip"][0])))
        axes.plot(codes, [v * 1e3 for v in blocks["trip"][0]], "o-", color=colour, markersize=3, label=label)
        axes.plot(codes, [v * 1e3 for v in blocks["release"][0]], "--", color=colour, linewidth=0.8)
    axes.set_yscale("log")
    axes.set_xlabel("trim code")
    axes.set_ylabel("AP - AN at CMP0 (mV)")
    axes.set_title("trip (solid) and release (dashed)", fontsize=8)
    save(figure, "trip.png", axes, 7)


# INPUT NOISE
def noise(records):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        label, colour = CORNERS[corner]
        spectrum = record["corner"]["noise"]
        pairs = [(f, d) for f, d in zip(spectrum["frequency"], spectrum["input"]) if f >= 1.0]
        axes.loglog([f for f, _ in pairs], [d * 1e9 for _, d in pairs], color=colour, label=label)
    axes.axvspan(600, 2000, color="grey", alpha=0.15, label="600 Hz to 2 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise at MEMS (nV/rtHz)")
    save(figure, "noise.png", axes, 7)


# CHAIN GAIN
def gain(records):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        label, colour = CORNERS[corner]
        table = dict(record["corner"]["gain"])
        table["time"] = table.pop("frequency")
        pairs = [(f, g) for f, g in zip(table["time"], table["chain"]) if 1e-3 <= f <= 1e5]
        axes.semilogx([f for f, _ in pairs], [model.db(g) for _, g in pairs], color=colour, label=f"{label}, AC")
        follower, amplifier, amp2 = record["corner"]["released_gains"]
        chain = replace(model_bench.chain_from(table), follower=follower, amplifier=amplifier, amp2=amp2)
        axes.semilogx([f for f, _ in pairs], [model.db(chain.gain(f)) for f, _ in pairs], ":", color=colour,
                      linewidth=1.2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("MEMS to AP - AN (dB)")
    axes.set_ylim(0, 45)
    axes.set_title("AC (solid) and the model (dotted)", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    save(figure, "gain.png")


# ASLEEP CURRENT
def current(run):
    split = figures_of(run / "spec/split/tt/run.log", "split")
    idle = figures_of(run / "spec/idle/tt/run.log", "idle")
    parts = [("IBIAS", split["reference_na"]), ("bias", split["bias_na"]), ("follower", split["sf_na"]),
             ("OA", split["oa_na"]), ("AMP2", split["amp2_na"]), ("comparators", split["cmp_na"]),
             ("logic", idle["i_logic_ua"] * 1e3)]
    figure, axes = plt.subplots(figsize=SIZE)
    bars = axes.bar([name for name, _ in parts], [value for _, value in parts], color="tab:blue")
    for bar, (_, value) in zip(bars, parts):
        axes.text(bar.get_x() + bar.get_width() / 2, value + 8, f"{value:.0f}", ha="center", fontsize=7)
    axes.set_ylabel("asleep current at tt (nA)")
    axes.set_title(f"total {sum(v for _, v in parts) / 1e3:.3f} uA (idle bench {idle['i_asleep_ua']:.3f} uA)",
                   fontsize=8)
    axes.tick_params(axis="x", labelsize=7)
    save(figure, "current.png")


# LAYOUTS
def layout(cell, width=900):
    import klayout.lay as lay

    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.exists():
        raise SystemExit(f"no layout {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    target = FIGURES / f"{cell}_layout.png"
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)}")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/virlo"
    FIGURES.mkdir(parents=True, exist_ok=True)
    records = {corner: load(run, corner) for corner in CORNERS}
    detection(records)
    trip(records)
    noise(records)
    gain(records)
    current(run)
    for cell in LAYOUTS:
        layout(cell)
    if not all(math.isfinite(r["figures"]["agreement_db"]) for r in records.values()):
        raise SystemExit("a model record has no agreement figure")


if __name__ == "__main__":
    main()
