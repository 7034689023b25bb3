import re

from icarus_copy import copy_project, run_wrapper


def run_bench(folder, patch=None):
    """Runs the self-checking testbench through its wrapper on a copy of the project's RTL."""
    copy_project(folder, "seq_bench", patch)
    result = run_wrapper(folder, "seq_bench", "failures")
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
