import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
WRAPPER = ROOT / "spice" / "sd_seq_cosim.spice"
COMPILED = ROOT / "build" / "seq" / "sd_seq_cosim.vvp"
DECK = ROOT / "tests" / "cases" / "seq_cosim" / "wake.sp"
MODEL_PATH = "$ROOT/build/seq/sd_seq_cosim.vvp"

VDDD = 1.2
FIRST_EDGE = 226e-9
PERIOD = 50e-9
DISABLE = 1.95e-6
PINS = ("pu", "rst_n", "cx_n", "pa_in", "pa_cm", "pb_in", "pb_cm", "pc_in", "pc_cm", "ready")


class RunError(Exception):
    pass


def run_wake(folder, x4, compiled=COMPILED, wrapper=WRAPPER, timeout=60):
    """Run the wrapper alone through a wake; return its pins' table."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = wrapper.read_text()
    if text.count(MODEL_PATH) != 1:
        raise RunError(f"{wrapper} does not name {MODEL_PATH} exactly once")

    # ngspice lowers the case of sim_args, so the compiled file is linked under a lower-case name.
    (folder / "sd_seq_cosim.spice").write_text(text.replace(MODEL_PATH, "./sd_seq_cosim.vvp"))
    (folder / "sd_seq_cosim.vvp").symlink_to(compiled)
    (folder / "setup.sp").write_text(
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
        f".param vddd={VDDD}\n.param x4={x4}\n")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {KIT}/libs.tech/ngspice/osdi/psp103.osdi\n"
        f"osdi {KIT}/libs.tech/ngspice/osdi/psp103_nqs.osdi\n")
    shutil.copy(DECK, folder / "wake.sp")

    try:
        result = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}:\n{log[-2000:]}")

    # Icarus reports a missing or unreadable file and the run goes on with the outputs held low.
    for words in ("Unable to open input file", "syntax error", "mismatched XSPICE/co-simulator"):
        if words in log:
            raise RunError(f"the compiled logic did not load: {words}")
    return measure.read_table(folder / "pins.dat")


def level(table, pin, when):
    value = measure.value_at(table["time"], measure.column(table, pin), when)
    if value > 0.8 * VDDD:
        return 1
    if value < 0.2 * VDDD:
        return 0
    raise AssertionError(f"{pin} is at {value:.3f} V at {when * 1e9:.0f} ns, between the levels")


def expected_changes(x4):
    """(pin, edge, level after it) from the RTL's counts. At x4 the sequence restarts once."""
    n_rst, n_set = measure.rtl_counts()
    changes = [("pu", 2, 1), ("pa_cm", 3, 1), ("rst_n", n_rst + 3 + x4, 1), ("cx_n", n_rst + 4 + x4, 1),
               ("pa_cm", n_rst + 4 + x4, 0), ("pa_in", n_rst + 5 + x4, 1),
               ("ready", measure.ready_edges(n_rst, n_set, x4), 1)]
    for group in ("pb", "pc"):
        changes.append((f"{group}_cm", 3, 1))
        if x4:
            changes += [(f"{group}_cm", n_rst + 5, 0), (f"{group}_in", n_rst + 6, 1)]
    return changes


def check_pins(table, x4):
    """Each pin low before EN, at the expected level a quarter period either side of each of its
    changes, and low again after the disable."""
    misses = []
    for pin in PINS:
        if level(table, pin, 150e-9) != 0:
            misses.append(f"{pin} is high before EN")
        if level(table, pin, DISABLE + 75e-9) != 0:
            misses.append(f"{pin} stays high after the disable")
    state = {pin: 0 for pin in PINS}
    for pin, edge, after in sorted(expected_changes(x4), key=lambda change: change[1]):
        when = FIRST_EDGE + (edge - 1) * PERIOD
        for offset, wanted in ((-PERIOD / 4, state[pin]), (PERIOD / 4, after)):
            if level(table, pin, when + offset) != wanted:
                misses.append(f"{pin} is not {wanted} {offset * 1e9:+.1f} ns from edge {edge}")
        state[pin] = after
    for pin in PINS:
        if level(table, pin, DISABLE - 10e-9) != state[pin]:
            misses.append(f"{pin} is not {state[pin]} just before the disable")
    return misses


@pytest.fixture
def compiled():
    assert COMPILED.is_file(), f"{COMPILED} is missing, run make seq first"
    return COMPILED


@pytest.mark.parametrize("x4", [0, 1])
def test_wrapper_pins_follow_the_rtl(tmp_path, compiled, x4):
    assert check_pins(run_wake(tmp_path, x4), x4) == []


def swapped_copy(folder, vector, swapped):
    text = WRAPPER.read_text()
    assert text.count(vector) == 1
    copy = folder / "swapped.spice"
    copy.write_text(text.replace(vector, swapped))
    work = folder / "run"
    work.mkdir()
    return copy, work


def test_swapped_outputs_are_caught(tmp_path, compiled):
    copy, work = swapped_copy(tmp_path, "pain_d pacm_d pbin_d pbcm_d pcin_d pccm_d ready_d] null",
                              "pacm_d pain_d pbin_d pbcm_d pcin_d pccm_d ready_d] null")
    misses = check_pins(run_wake(work, 0, wrapper=copy), 0)
    assert any(miss.startswith("pa_in") for miss in misses)
    assert any(miss.startswith("pa_cm") for miss in misses)


def test_range_swapped_with_enable_is_caught(tmp_path, compiled):
    copy, work = swapped_copy(tmp_path, "[clk_buf enable range_buf]", "[clk_buf range_buf enable]")
    assert check_pins(run_wake(work, 1, wrapper=copy), 1) != []


# Icarus has also been seen to hang on a missing file, which the time limit turns into a failure.
def test_missing_compiled_file_fails(tmp_path):
    with pytest.raises(RunError, match="Unable to open|did not finish"):
        run_wake(tmp_path, 0, compiled=tmp_path / "absent.vvp", timeout=20)


def test_garbled_compiled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.vvp"
    garbled.write_text("not a compiled design\n")
    work = tmp_path / "run"
    work.mkdir()
    with pytest.raises(RunError, match="syntax error|did not finish"):
        run_wake(work, 0, compiled=garbled, timeout=20)
