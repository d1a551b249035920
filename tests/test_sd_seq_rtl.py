import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sd_seq.sv"
BENCH = ROOT / "tests" / "rtl" / "sd_seq_unit_tb.sv"
NETLIST = ROOT / "build" / "seq" / "sd_seq_syn.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


def run(command, timeout):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def run_bench(folder, sources):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    # The bench goes first so that its timescale covers the design.
    image = folder / "sd_seq_unit_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(BENCH), *[str(source) for source in sources]]
    build = run(command, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    result = run(["vvp", "-n", str(image)], timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    errors = [line for line in log.splitlines() if line.startswith(("ERROR", "FAIL"))]
    assert not errors, "\n".join(errors[:20])
    assert "PASS sd_seq_unit_tb" in log, log[-2000:]


def test_rtl(tmp_path):
    assert RTL.is_file() and BENCH.is_file()
    run_bench(tmp_path, [RTL])


def test_synthesised_netlist(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make seq first"
    models = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
    for model in models:
        assert model.is_file(), f"{model} is missing"
    run_bench(tmp_path, [NETLIST, *models])


# Each planted RTL fault must fail the unit bench.
@pytest.mark.parametrize("fault", ["ready_early", "n_set_default", "ready_pin_term"])
def test_planted_fault_fails(tmp_path, fault):
    copy = tmp_path / "sd_seq.sv"
    shutil.copy(RTL, copy)
    with open(ROOT / "tests" / "faults" / f"{fault}.patch") as patch:
        subprocess.run(["patch", "-s", str(copy)], stdin=patch, check=True)
    assert copy.read_text() != RTL.read_text()

    image = tmp_path / "sd_seq_unit_tb.vvp"
    build = run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(copy)], timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run(["vvp", "-n", str(image)], timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^FAIL sd_seq_unit_tb: [1-9]\d* errors$", result.stdout, re.MULTILINE), result.stdout[-2000:]
    assert "PASS sd_seq_unit_tb" not in result.stdout
