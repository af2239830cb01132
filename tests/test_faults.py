"""Planted faults: each patch says what it is and applies to the tree as it stands."""
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "sasra.toml").read_text()).get("fault", [])


def test_faults_listed():
    assert len(FAULTS) >= 3, "the specification asks two circuit faults and one logic fault"


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_fault_patch(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().lower().startswith("deliberate test bug"), patch
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout, done.stdout
