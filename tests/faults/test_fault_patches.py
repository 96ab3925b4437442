import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PATCHES = sorted(Path(__file__).parent.glob("*.patch"))


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


def test_every_fault_has_a_patch():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_is_marked(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies_cleanly(patch, tmp_path):
    files = touched(patch)
    assert files, f"{patch.name} names no file"
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)

    # No fuzz, so a patch whose context has drifted fails here rather than landing on the wrong lines
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_ring_fault_narrows_the_nmos_pair_alone():
    patch = Path(__file__).parent / "ring_nmos_fins.patch"
    lines = patch.read_text().splitlines()
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert touched(patch) == ["spice/ring.sp"]
    assert [line.split()[0] for line in removed] == ["Nn1", "Nn2"]
    assert added == [line.replace("nfin=48", "nfin=20") for line in removed] != removed
    assert all(line in (ROOT / "spice" / "ring.sp").read_text().splitlines() for line in removed)
