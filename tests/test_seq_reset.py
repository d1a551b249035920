import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "seq" / "seq_reset.sh"
NETLIST = ROOT / "build" / "seq" / "sd_seq_syn.v"


def run_reset(netlist, work):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    return subprocess.run(["bash", str(RUNNER), str(netlist), str(work)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def unknown_outputs(result):
    assert result.returncode == 0, result.stdout + result.stderr
    counts = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, result.stdout
    return int(counts[0])


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make seq first"
    return NETLIST


def test_synthesised_netlist_resets(netlist, tmp_path):
    assert unknown_outputs(run_reset(netlist, tmp_path)) == 0


# Every flop's reset pin tied high leaves the state unknown with EN low.
def test_reset_cut_is_counted(netlist, tmp_path):
    cut = tmp_path / "sd_seq_syn.v"
    shutil.copy(netlist, cut)
    subprocess.run(["sed", "-i", r"s/\.RESET_B([^)]*)/.RESET_B(1'b1)/", str(cut)], check=True)
    assert ".RESET_B(1'b1)" in cut.read_text()
    count = unknown_outputs(run_reset(cut, tmp_path))
    assert 0 < count <= 120


def test_missing_netlist_fails(tmp_path):
    result = run_reset(tmp_path / "sd_seq_syn.v", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_garbled_netlist_fails(netlist, tmp_path):
    garbled = tmp_path / "sd_seq_syn.v"
    garbled.write_text(netlist.read_text()[:2000])
    result = run_reset(garbled, tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
