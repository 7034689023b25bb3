"""Copies of the sequencer's RTL and one Icarus bench, run through benches/icarus_bench.sh."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def copy_project(folder, bench, patch=None):
    """The RTL, the bench and its wrapper in folder, with a patch from tests/cases applied."""
    for name in ("rtl/trice_seq.sv", f"benches/{bench}.sv", "benches/icarus_bench.sh"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CASES / patch)],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr


def run_wrapper(folder, bench, figure):
    run = folder / "run"
    run.mkdir()
    return subprocess.run(["bash", "benches/icarus_bench.sh", bench, figure], cwd=folder,
                          env={**os.environ, "SIGNOFF_DIR": str(run)}, capture_output=True, text=True)
