import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "seq" / "seq_reset.sh"
NETLIST = ROOT / "build" / "seq" / "sd_seq_syn.v"
CASES = 38


def run_reset(netlist, work, environment=None):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    return subprocess.run(["bash", str(RUNNER), str(netlist), str(work)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def unknown_outputs(result):
    assert result.returncode == 0, result.stdout + result.stderr
    counts = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, result.stdout
    return int(counts[0])


def sampled_bits(result):
    samples = re.findall(r"^case \d+: .*, (\d+) unknown in (\d+) samples$", result.stdout, re.MULTILINE)
    assert len(samples) == CASES, result.stdout
    return 10 * sum(int(count) for _, count in samples)


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make seq first"
    return NETLIST


# NETLIST CHANGES
def flops(text):
    return re.finditer(r"sg13g2_df\w+\s+\S+\s*\(.*?\);", text, re.S)


def tie_every_reset(text):
    return re.sub(r"\.RESET_B\([^)]*\)", ".RESET_B(1'b1)", text)


def tie_count_resets(text):
    count_flops = [match for match in flops(text) if re.search(r"\.Q\(count\[\d+\]\)", match.group(0))]
    assert count_flops, "no count flop in the netlist"
    for match in reversed(count_flops):
        cell = re.sub(r"\.RESET_B\([^)]*\)", ".RESET_B(1'b1)", match.group(0))
        text = text[:match.start()] + cell + text[match.end():]
    return text


def cut_vdd_ok(text):
    text, replaced = re.subn(r"\.(\w+)\(vdd_ok\)", r".\1(1'b1)", text)
    assert replaced == 1, f"vdd_ok drives {replaced} cell pins, not one"
    return text


def add_physical_cells(text):
    cells = ("  sg13g2_fill_1 FILLER_0 ();\n  sg13g2_fill_2 FILLER_1 ();\n  sg13g2_decap_4 DECAP_0 ();\n"
             "  sg13g2_decap_8 DECAP_1 ();\n  sg13g2_antennanp ANTENNA_0 (.A(clk));\n")
    assert text.count("endmodule") == 1
    return text.replace("endmodule", cells + "endmodule")


def changed_copy(netlist, folder, change):
    copy = folder / "sd_seq_syn.v"
    text = netlist.read_text()
    changed = change(text)
    assert changed != text
    copy.write_text(changed)
    return copy


# CASES
def test_synthesised_netlist_resets(netlist, tmp_path):
    result = run_reset(netlist, tmp_path)
    assert unknown_outputs(result) == 0
    assert sampled_bits(result) > 0


def test_physical_cells_are_accepted(netlist, tmp_path):
    result = run_reset(changed_copy(netlist, tmp_path, add_physical_cells), tmp_path)
    assert unknown_outputs(result) == 0


# Each planted netlist must leave outputs unknown in at least one case.
@pytest.mark.parametrize("change", [tie_every_reset, tie_count_resets, cut_vdd_ok],
                         ids=["every_reset_tied", "count_resets_tied", "vdd_ok_cut"])
def test_planted_netlist_is_counted(netlist, tmp_path, change):
    result = run_reset(changed_copy(netlist, tmp_path, change), tmp_path)
    count = unknown_outputs(result)
    assert 0 < count <= sampled_bits(result)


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


def test_missing_cell_models_fail(netlist, tmp_path):
    result = run_reset(netlist, tmp_path, dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
