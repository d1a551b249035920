import os
import shutil
import subprocess
from pathlib import Path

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
