import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NEEDED = ["Makefile", "layout/rows.tcl", "layout/antenna.tcl", "layout/virlo_oa.tcl", "xschem/virlo_oa.sch"]
PATCH = ROOT / "tests/faults/oa_antenna_diodes.patch"


def copy_tree(target):
    for name in NEEDED:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)


def violations(folder):
    run = subprocess.run(["make", "layout"], cwd=folder, capture_output=True, text=True)
    counts = re.findall(r"^virlo_oa: (\d+) antenna violations$", run.stdout, re.M)
    assert len(counts) == 1, run.stdout + run.stderr
    return run.returncode, int(counts[0])


def test_planted_antenna_fault_is_caught_and_the_tree_is_clean(tmp_path):
    clean = tmp_path / "clean"
    planted = tmp_path / "planted"
    copy_tree(clean)
    copy_tree(planted)
    first = PATCH.read_text().splitlines()[0]
    assert "Deliberate test bug" in first
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=planted, check=True)

    assert violations(clean) == (0, 0)
    code, count = violations(planted)
    assert code != 0
    assert count > 0
