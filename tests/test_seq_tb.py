import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "seq" / "seq_tb.sh"


def run_bench(params, work):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    environment = dict(os.environ, SEQ_TB_PARAMS=str(params), SIGNOFF_DIR=str(work))
    return subprocess.run(["bash", str(RUNNER)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_no_parameter_file_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    (params / "tt.txt").write_text("c_a 1.0\nc_b one\n")
    result = run_bench(params, tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_unknown_corner_fails(tmp_path):
    params = tmp_path / "params"
    params.mkdir()
    (params / "typical.txt").write_text("c_a 1.0\n")
    result = run_bench(params, tmp_path)
    assert result.returncode != 0
    assert "failures" not in result.stdout


# Each planted RTL fault must be counted at tt alone.
@pytest.mark.parametrize("fault", ["ready_early", "n_set_default", "ready_pin_term"])
def test_planted_fault_is_counted(tmp_path, fault):
    copy = tmp_path / "copy"
    for part in ("benches/seq", "rtl", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part)
    (copy / "model").mkdir()
    shutil.copy(ROOT / "model" / "segue_drive.sv", copy / "model")
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "segue.limits.toml", copy / "signoff")
    params = tmp_path / "params"
    params.mkdir()
    shutil.copy(ROOT / "model" / "params" / "tt.txt", params)
    with open(copy / "tests" / "faults" / f"{fault}.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)

    environment = dict(os.environ, SEQ_TB_PARAMS=str(params), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run(["bash", str(copy / "benches" / "seq" / "seq_tb.sh")], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, result.stdout
    assert int(counts[0]) > 0
