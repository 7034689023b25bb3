import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FILES = ("rtl/trice_seq.sv", "benches/seq_bench.sv", "benches/icarus_bench.sh")


def run_bench(folder, patch=None):
    """Runs the self-checking testbench through its wrapper on a copy of the project's RTL."""
    for name in FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CASES / patch)],
                                 cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    run = folder / "run"
    run.mkdir()
    result = subprocess.run(["bash", "benches/icarus_bench.sh", "seq_bench", "failures"], cwd=folder,
                            env={**os.environ, "SIGNOFF_DIR": str(run)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


def test_product_rtl_passes(tmp_path):
    failures, log = run_bench(tmp_path)
    assert failures == 0, log


def test_synchroniser_reset_low_fails_the_held_start_sequence(tmp_path):
    failures, log = run_bench(tmp_path, "seq_start_sync_reset_low.patch")
    assert failures > 0
    assert re.search(r"^FAIL start held high through reset: pa_on has an extra rise", log, re.MULTILINE)
    assert not re.search(r"^FAIL (?!start held high through reset|start raised again after reset)", log,
                         re.MULTILINE)
