import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.name for patch in PATCHES])
def test_planted_fault_applies_exactly(patch):
    # a hunk that only applies with fuzz may land on the wrong line, so every patch must apply as written
    lines = patch.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
