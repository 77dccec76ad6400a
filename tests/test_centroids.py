#------------------------------------------------------------------------------
# test_centroids.py : centroid check on the drawn core and a swapped pair
#------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "centroids.py"
FAULT = Path(__file__).resolve().parent / "cases" / "faults" / "ota_pair_aabb.patch"
GROUPS = [("ldo_ota", "input pair"), ("ldo_ota", "degeneration"), ("ldo_ota", "folding sinks"),
          ("ldo_ota", "mirror"), ("ldo_pass", "replica")]


def drawn(folder, patch=None):
    """GDS of a copy of layout/ in folder, with a patch applied first if given."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    if patch is not None:
        assert patch.exists(), f"{patch} is missing"
        git = shutil.which("git")
        assert git, "git is missing"
        subprocess.run([git, "apply", str(patch)], cwd=folder, check=True)
    subprocess.run([sys.executable, str(folder / "layout" / "draw.py")], cwd=folder, check=True,
                   capture_output=True, timeout=300)
    return folder / "build" / "gds"


def check(gds):
    """Exit code, rows by cell and group, and closing line of the centroid check."""
    assert SCRIPT.exists(), f"{SCRIPT} is missing"
    run = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(gds)], capture_output=True, text=True,
                         timeout=300)
    lines = run.stdout.splitlines()
    assert lines, f"no output: {run.stderr}"
    rows = {}
    for line in lines[1:-1]:
        cell, group, halves, value, bound, result = re.split(r"\s{2,}", line)
        offset = None if value == "-" else float(value)
        rows[(cell, group)] = {"offset": offset, "bound": float(bound), "result": result}
    return run.returncode, rows, lines[-1]


# drawn core
def test_drawn_core_passes(tmp_path):
    code, rows, verdict = check(drawn(tmp_path))
    assert code == 0
    assert verdict == "centroids: PASS"
    assert sorted(rows) == sorted(GROUPS)
    for group in GROUPS:
        assert rows[group]["result"] == "ok"
        assert rows[group]["offset"] <= rows[group]["bound"]


# planted fault
def test_swapped_pair_fails(tmp_path):
    code, rows, verdict = check(drawn(tmp_path, FAULT))
    assert code == 1
    assert verdict == "centroids: FAIL"
    pair = rows[("ldo_ota", "input pair")]
    assert pair["result"] == "FAIL"
    assert pair["offset"] > pair["bound"]
    for group in GROUPS[1:]:
        assert rows[group]["result"] == "ok"


# missing layout
def test_missing_gds_fails(tmp_path):
    code, rows, verdict = check(tmp_path)
    assert code == 1
    assert verdict == "centroids: FAIL"
    assert sorted(rows) == [("ldo_ota", "not found"), ("ldo_pass", "not found")]
    assert all(row["result"] == "FAIL" for row in rows.values())
