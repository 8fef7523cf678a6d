import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("model_row_*.patch"))


def test_model_fault_exists():
    assert FAULTS


def test_model_fault_says_it_is_deliberate():
    for fault in FAULTS:
        first = fault.read_text().splitlines()[0]
        assert first.lower().startswith("deliberate test bug"), fault.name


def test_model_fault_applies_to_a_circuit(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    for fault in FAULTS:
        copy = tmp_path / fault.stem
        shutil.copytree(ROOT / "circuits", copy / "circuits")
        done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(fault)], cwd=copy, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        touched = [line[6:] for line in fault.read_text().splitlines() if line.startswith("+++ b/")]
        assert touched and all(path.startswith("circuits/") for path in touched)
