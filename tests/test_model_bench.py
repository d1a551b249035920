import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCIES = [10 * 10 ** (step / 20) for step in range(161)]  # 10 Hz to 1 GHz


def loop(beta, gbw, second, delay, loop_dc=1000.0):
    first = beta * gbw / loop_dc
    return [loop_dc / ((1 + 1j * f / first) * (1 + 1j * f / second)) * cmath.exp(-2j * math.pi * f * delay)
            for f in FREQUENCIES]


# LOOP FITS

def test_unity_crossing_of_a_single_pole():
    gains = [100.0 / (1 + 1j * f / 1e4) for f in FREQUENCIES]
    assert model_bench.unity_crossing(FREQUENCIES, gains) == pytest.approx(1e6, rel=0.01)


def test_unity_crossing_needs_one():
    with pytest.raises(MeasureError):
        model_bench.unity_crossing(FREQUENCIES, [0.5] * len(FREQUENCIES))


@pytest.mark.parametrize("gbw, second, delay", [(25e6, 15e6, 2.5e-9), (6e6, 40e6, 8e-9)])
def test_loop_fit_recovers_its_loop(gbw, second, delay):
    gains = loop(0.18, gbw, second, delay)
    crossing = model_bench.unity_crossing(FREQUENCIES, gains)
    found = model_bench.loop_fit(FREQUENCIES, gains, 0.18, crossing)
    assert found[0] == pytest.approx(gbw, rel=0.02)
    assert found[1] == pytest.approx(second, rel=0.03)
    assert found[2] == pytest.approx(delay, abs=0.15e-9)


def test_pole_fit_with_gbw_and_delay_held():
    gains = loop(0.18, 25e6, 21e6, 2.5e-9)
    assert model_bench.pole_fit(FREQUENCIES, gains, 0.18, 25e6, 2.5e-9, 15e6) == pytest.approx(21e6, rel=0.03)
    gains = loop(0.18, 25e6, 10e6, 2.5e-9)
    assert model_bench.pole_fit(FREQUENCIES, gains, 0.18, 25e6, 2.5e-9, 15e6) == pytest.approx(10e6, rel=0.03)


def test_pole_fit_holds_a_far_pole_at_the_top():
    gains = loop(0.18, 5e6, 1e10, 10e-9)
    assert model_bench.pole_fit(FREQUENCIES, gains, 0.18, 5e6, 10e-9, 40e6) == pytest.approx(400e6, rel=0.01)


def test_pole_fit_fails_at_the_low_edge():
    gains = loop(0.18, 25e6, 1e6, 2.5e-9)
    with pytest.raises(MeasureError):
        model_bench.pole_fit(FREQUENCIES, gains, 0.18, 25e6, 2.5e-9, 40e6)


def test_loop_fit_rejects_a_bad_feedback_factor():
    gains = loop(0.18, 25e6, 15e6, 2.5e-9)
    with pytest.raises(MeasureError):
        model_bench.loop_fit(FREQUENCIES, gains, 1.2, 4.5e6)


def test_loop_fit_fails_at_the_edge_of_its_search():
    gains = loop(0.18, 25e6, 15e6, 30e-9)
    crossing = model_bench.unity_crossing(FREQUENCIES, gains)
    with pytest.raises(MeasureError):
        model_bench.loop_fit(FREQUENCIES, gains, 0.18, crossing)


# WAVEFORMS

def ramps(slope_up, slope_down):
    times = [1e-9 * step for step in range(1001)]
    values = []
    for time in times:
        if time < 200e-9:
            values.append(0.0)
        elif time < 300e-9:
            values.append(slope_up * (time - 200e-9))
        elif time < 600e-9:
            values.append(slope_up * 100e-9)
        else:
            values.append(max(0.0, slope_up * 100e-9 - slope_down * (time - 600e-9)))
    return times, values


def test_steepest_rise_and_fall_apart():
    times, values = ramps(20e6, 10e6)
    rise, fall = model_bench.steepest(times, values, 0.0, 1e-6, 10e-9)
    assert rise == pytest.approx(20e6, rel=0.01)
    assert fall == pytest.approx(10e6, rel=0.01)
    times, values = ramps(10e6, 5e6)
    rise, fall = model_bench.steepest(times, values, 0.0, 1e-6, 10e-9)
    assert (rise, fall) == (pytest.approx(10e6, rel=0.01), pytest.approx(5e6, rel=0.01))


def test_steepest_window_outside_the_run():
    times, values = ramps(20e6, 10e6)
    with pytest.raises(MeasureError):
        model_bench.steepest(times, values, 0.0, 2e-6, 10e-9)


def test_start_time_of_a_first_order_rise():
    times = [1e-9 * step for step in range(2001)]
    values = [0.0 if t < 10e-9 else 100e-6 * (1 - math.exp(-(t - 10e-9) / 100e-9)) for t in times]
    # within 5% of the final value after 3 time constants
    found = model_bench.start_time(times, values, 10e-9, (1.5e-6, 1.9e-6), 0.05)
    assert found == pytest.approx(100e-9 * math.log(20), rel=0.01)


def test_start_time_needs_a_current():
    times = [1e-9 * step for step in range(2001)]
    with pytest.raises(MeasureError):
        model_bench.start_time(times, [0.0] * len(times), 10e-9, (1.5e-6, 1.9e-6), 0.05)


# AGREEMENT

def test_agreement_takes_each_slower_edge():
    assert model_bench.agreement_pct([100.0, 120.0], [150.0, 100.0]) == pytest.approx(-20.0)
    assert model_bench.agreement_pct([120.0, 100.0], [100.0, 150.0]) == pytest.approx(-20.0)
    assert model_bench.agreement_pct([240.0, 100.0], [100.0, 120.0]) == pytest.approx(100.0)


def test_agreement_needs_both_edges():
    with pytest.raises(MeasureError):
        model_bench.agreement_pct([100.0], [100.0])
    with pytest.raises(MeasureError):
        model_bench.agreement_pct([100.0, 100.0], [0.0, 100.0])


# DECKS

def test_deck_takes_signoff_cells_and_parameters(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\n.include lib/core_fixture.sp\n.include lib/core_solver.sp\n"
                        ".param x4=0\n.param gain={1+3*x4}\n")
    model_bench.write_deck(template, tmp_path / "run", "/h.spice", "/n.spice", {"x4": "1"})
    lines = (tmp_path / "run" / "run.sp").read_text().splitlines()
    assert lines[:3] == ["bench title", ".include /h.spice", ".include /n.spice"]
    assert not any("core_fixture" in line for line in lines)
    assert f".include {(tmp_path / 'lib' / 'core_solver.sp').resolve()}" in lines
    assert ".param x4=1" in lines and ".param gain={1+3*x4}" in lines


# MODEL

def run_model(folder, params):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "step.vvp"), str(model_bench.STEP_BENCH),
                            str(model_bench.MODEL)], capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(folder / "step.vvp"), f"+model_params={params}", "+vdd=3.3",
                           f"+out={folder / 'step.dat'}"], capture_output=True, text=True, timeout=300)


PARAMS = {"a0": 1e4, "c_a": 1.0, "c_b": 1.0, "c_c": 2.0, "c_par": 0.5, "delay": 2.5e-9, "f2_hz": 15e6,
          "f2_low_hz": 20e6, "f2_high_hz": 17e6, "gbw_hz": 25e6, "gbw_cx_hz": 5e6, "out_high": 3.25,
          "out_low": 0.05, "slew_rise": 25e6, "slew_fall": 25e6, "tau_bias": 150e-9, "vos": 2e-3}


def test_model_settles_to_its_charge_balance(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# test\n" + "".join(f"{name} {value}\n" for name, value in PARAMS.items()))
    result = run_model(tmp_path, params)
    assert result.returncode == 0, result.stdout + result.stderr
    from measure import mean, read_table
    table = read_table(tmp_path / "step.dat")
    loop_dc = PARAMS["a0"] / (1 + 4 + PARAMS["c_par"])
    gain = 4.0 * loop_dc / (1 + loop_dc)
    for (start, stop), vin in (((2.6e-6, 2.9e-6), -0.125), ((4.6e-6, 4.9e-6), 0.125)):
        expected = 1.65 + PARAMS["vos"] - gain * vin
        assert mean(table["time"], table["out"], start, stop) == pytest.approx(expected, abs=2e-4)


def test_model_stops_on_a_missing_parameter(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(f"{name} {value}\n" for name, value in PARAMS.items() if name != "vos"))
    assert run_model(tmp_path, params).returncode != 0


def test_model_stops_on_a_garbled_line(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("".join(f"{name} {value}\n" for name, value in PARAMS.items() if name != "vos") + "vos two\n")
    assert run_model(tmp_path, params).returncode != 0
