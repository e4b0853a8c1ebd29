"""Writes the generated tables of README.md and doc/datasheet.md from one whole signoff run.

    python3 doc/tables.py RUN COMMIT DATE

RUN is the build/signoff folder of `make check` on a clean clone of COMMIT, dated DATE. The
README gets the specification's rows, the datasheet every row and the model's figures, both
from the same values, so the two agree.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"virlo": "signoff/virlo.toml", "virlo_oa": "signoff/virlo_oa.toml",
           "virlo_amp2": "signoff/virlo_amp2.toml"}
LOCKED = "signoff/virlo.limits.toml"
CORNERS = ["tt", "ss", "ff"]
SOURCES = {"logic": "controller RTL", "flow": "routed controller", "model": "model against transistors",
           "oa": "OA extracted", "amp2": "AMP2 extracted", "split": "transistors"}
TRANSISTORS = "OA and AMP2 extracted, rest schematic"
MODEL_FIGURES = [("code", "code, model", "{:.0f}"), ("transistor_code", "code, transistors", "{:.0f}"),
                 ("thr_uv", "trimmed threshold, model (uV)", "{:.1f}"),
                 ("transistor_thr_uv", "trimmed threshold, transistors (uV)", "{:.1f}"),
                 ("agreement_db", "agreement (dB)", "{:.2f}"),
                 ("chain_gain_db", "chain gain at 1 kHz (dB)", "{:.2f}"),
                 ("offset_mv", "offset held at AP - AN after the release (mV)", "{:.2f}"),
                 ("trip_mv", "trip point of CMP0 at the code (mV)", "{:.2f}"),
                 ("hysteresis_mv", "hysteresis at the code (mV)", "{:.2f}"),
                 ("noise_uvrms", "input noise, 600 Hz to 2 kHz (uVrms)", "{:.2f}"),
                 ("output_noise_mvrms", "noise at the comparators, 1 mHz to 100 kHz (mVrms)", "{:.3f}"),
                 ("trip_sigmas", "trip point over that noise", "{:.1f}"),
                 ("detect_10_uv", "tone peak for 10% detection with the noise (uV)", "{:.1f}"),
                 ("detect_50_uv", "tone peak for 50% detection with the noise (uV)", "{:.1f}"),
                 ("detect_90_uv", "tone peak for 90% detection with the noise (uV)", "{:.1f}"),
                 ("false_wake_log10_per_hour_estimate", "false wakes, log10 per hour (estimate from .noise)",
                  "{:.1f}")]


def rows_of(path):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / path).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def values_of(path):
    if not path.exists():
        raise SystemExit(f"no values {path}")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if set(record) != {"row", "where", "value", "unit", "netlist"}:
                raise SystemExit(f"{path}: unexpected columns {sorted(record)}")
            found.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return found


STATUS = {"pass": "met", "fail": "missed", "open": "open, listed in signoff/pending"}


def stretch_statuses(path):
    """Status of each stretch row, by its description, from the run's table; the report has none."""
    if not path.exists():
        raise SystemExit(f"no table {path}")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        if cells[7].endswith("(stretch)"):
            found[cells[0]] = cells[7].split(" on the ")[0].split(" (")[0] + " (stretch)"
    return found


def statuses_of(folder):
    path = folder / "report.json"
    if not path.exists():
        raise SystemExit(f"no report {path}")
    report = json.loads(path.read_text())
    found = {item["name"]: STATUS.get(item["status"], item["status"]) for item in report["checks"]["spec"]["items"]}
    return report["verdict"], found, stretch_statuses(folder / "spec/table.md")


def number(value):
    if value == int(value) and abs(value) < 1e7:
        return f"{int(value)}"
    if 1e-3 <= abs(value) < 1e4:
        return f"{value:.4g}"
    if 1e4 <= abs(value) < 1e7:
        return f"{value:.0f}"
    return f"{value:.3g}"


def pending_rows(path=ROOT / "signoff/pending"):
    """Rows of the macro's configuration that the pending list holds open."""
    found = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key.startswith("virlo:spec:"):
            found.add(key.split(":", 2)[2])
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    else:
        text = "recorded"
    return text + (" (stretch)" if row.get("stretch") else "")


def samples(values):
    found = [v for where, v in values.items() if where.startswith("tt sample")]
    if not found:
        return ""
    low, high = min(found), max(found)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(config_rows, select=None, pending=frozenset()):
    lines = ["| Row | Condition | Limit | tt | ss | ff | Samples at tt | Netlist | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config, rows, values, (statuses, stretch) in config_rows:
        for row in rows:
            if select and not select(config, row):
                continue
            name = row["name"]
            found = values.get(name, {})
            bench = row["figure"].split(".")[0]
            cells = [number(found[c]) if c in found else "" for c in CORNERS]
            status = stretch.get(row.get("about"), "not run") if row.get("stretch") else statuses.get(name, "not run")
            if config == "virlo" and name in pending and "pending" not in status:
                status += ", listed in signoff/pending"
            lines.append(f"| `{name}` | {row.get('about', '')} | {limit(row)} | " + " | ".join(cells) +
                         f" | {samples(found)} | {SOURCES.get(bench, TRANSISTORS)} | {status} |")
    return lines


def model_table(run):
    lines = ["| Figure | tt | ss | ff |", "|---|---|---|---|"]
    records = {}
    for corner in CORNERS:
        path = run / "virlo/spec/model" / corner / "model.json"
        if not path.exists():
            raise SystemExit(f"no model record {path}")
        records[corner] = json.loads(path.read_text())["figures"]
    for key, label, form in MODEL_FIGURES:
        lines.append(f"| {label} | " + " | ".join(form.format(records[c][key]) for c in CORNERS) + " |")
    return lines


def replace(path, name, lines):
    text = path.read_text()
    pattern = re.compile(rf"(<!-- BEGIN {name} .*?-->\n).*?(<!-- END {name} -->)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"{path.name} has no markers for the {name} table")
    text = pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)
    path.write_text(text)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    run, commit, date = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    config_rows, verdicts = [], {}
    for config, path in CONFIGS.items():
        verdict, statuses, stretch = statuses_of(run / config)
        verdicts[config] = verdict
        config_rows.append((config, rows_of(path), values_of(run / config / "spec/values.csv"), (statuses, stretch)))
    locked = {row["name"] for row in rows_of(LOCKED)}
    heading = (f"From `make check` on a clean clone of commit {commit} ({date}): `signoff run` ended "
               + ", ".join(f"SIGNOFF {verdicts[c]} on {CONFIGS[c]}" for c in CONFIGS) + ".")
    pending = pending_rows()
    replace(ROOT / "README.md", "results", [heading, "",
            *table(config_rows, lambda config, row: config != "virlo" or row["name"] in locked, pending)])
    replace(ROOT / "doc/datasheet.md", "electrical", [heading, "", *table(config_rows, None, pending)])
    replace(ROOT / "doc/datasheet.md", "model", [f"From the model bench of the same run ({commit}, {date}).", "",
                                                  *model_table(run)])
    replace(ROOT / "doc/datasheet.md", "figures", [
        f"`make figures` (doc/plot_figures.py) drew every curve below from the folders of that run, `make check` "
        f"on commit {commit} ({date}): the model bench at tt, ss and ff, and the split and idle benches at tt. "
        "The layouts are those that `make layout` draws on the same commit."])


if __name__ == "__main__":
    main()
