import re

from icarus_copy import copy_project, run_wrapper


def run_reset_test(folder, patch=None):
    """Runs the reset test through its wrapper on a copy of the project's RTL."""
    copy_project(folder, "seq_reset", patch)
    return run_wrapper(folder, "seq_reset", "unknowns")


def unknowns(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^unknowns = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_product_rtl_counts_zero(tmp_path):
    result = run_reset_test(tmp_path)
    assert unknowns(result) == 0
    assert re.findall(r"^whole bursts after the (first|second) release: [1-9]\d*$", result.stdout,
                      re.MULTILINE) == ["first", "second"]


def test_burst_flag_without_reset_is_counted(tmp_path):
    assert unknowns(run_reset_test(tmp_path, "seq_burst_without_reset.patch")) > 0


def test_zero_without_a_burst_after_release_fails(tmp_path):
    result = run_reset_test(tmp_path, "seq_start_edge_never.patch")
    assert result.returncode != 0
    assert "unknowns =" not in result.stdout
    assert "no whole burst" in result.stderr


def test_missing_rtl_fails(tmp_path):
    copy_project(tmp_path, "seq_reset")
    (tmp_path / "rtl/trice_seq.sv").unlink()
    result = run_wrapper(tmp_path, "seq_reset", "unknowns")
    assert result.returncode != 0
    assert "unknowns =" not in result.stdout
