import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path = Path(folder, name)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_params(folder, values):
    Path(folder, "params.dat").write_text("".join(f"{name} {value}\n" for name, value in values.items()))


# TABLES

def test_table_reads_columns(tmp_path):
    path = write_table(tmp_path, "a.dat", ["time", "out"], [(0, 1.0), (1, 2.0)])
    assert measure.read_table(path) == {"time": [0.0, 1.0], "out": [1.0, 2.0]}


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, words", [
    ("time out\n0 1\n1 x\n", "not a number"),
    ("time out\n0 1\n1\n", "values under"),
    ("time out\n0 1\n", "at least two rows"),
    ("time out\n1 1\n0 2\n", "not in order"),
    ("time out\n0 1\n1 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, words):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        measure.read_table(path)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column vin"):
        measure.column({"time": [0, 1]}, "vin")


# WAVEFORMS

def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 0.3e-6, 1.0e-6, 2.0e-6]
    values = [2.0 * time * 1e6 for time in times]
    assert measure.mean(times, values, 0.5e-6, 1.5e-6) == pytest.approx(2.0)


def test_mean_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


def exponential(tau, step, start=0.0, points=20000, stop=20e-6):
    times = [stop * index / points for index in range(points + 1)]
    values = [0.0 if time < start else step * (1 - math.exp(-(time - start) / tau)) for time in times]
    return times, values


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_settling_of_an_exponential(step):
    tau = 1e-6
    times, values = exponential(tau, step, start=1e-6)
    found = measure.settling_time(times, values, 1e-6, step, 1e-3 * abs(step), 15e-6)
    assert found == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settling_tells_a_time_constant_twice_as_long():
    fast = measure.settling_time(*exponential(1e-6, 1.0), 0.0, 1.0, 1e-3, 15e-6)
    slow = measure.settling_time(*exponential(2e-6, 1.0), 0.0, 1.0, 1e-3, 18e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settling_finds_the_last_entry_not_the_first():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.0, 1.5, 1.0, 1.0]
    assert measure.settling_time(times, values, 0.0, 1.0, 0.1, 5.0) == pytest.approx(3.8)


def test_unsettled_signal_fails():
    times, values = exponential(5e-6, 1.0)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(times, values, 0.0, 1.0, 1e-3, 10e-6)


def test_rising_edges_ignore_falling_ones():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 0.0, 0.0, 1.2]
    assert measure.rising_edges(times, values, 0.6) == pytest.approx([0.5, 3.5])


# FIGURES

def test_gain_error_of_an_exact_inverting_gain_is_zero():
    assert measure.gain_error_pct(-4.0 * 0.25, 0.25, 4) == pytest.approx(0.0)


def test_gain_error_catches_a_factor_of_two_and_a_sign():
    assert measure.gain_error_pct(-2.0 * 0.25, 0.25, 4) == pytest.approx(-50.0)
    assert measure.gain_error_pct(4.0 * 0.25, 0.25, 4) == pytest.approx(-200.0)


def test_envelope_is_one_at_its_edge():
    vcm, vin, gain = 1.65, 1.75, 4.0
    ideal = vcm - gain * (vin - vcm)
    limit = 0.005 * abs(ideal - vcm) + 0.004
    assert measure.envelope(ideal + limit, vin, vcm, gain) == pytest.approx(1.0)
    assert measure.envelope(ideal - 2 * limit, vin, vcm, gain) == pytest.approx(2.0)


def two_pole_loop(frequencies, a0, pole_1, pole_2, source_ratio):
    """Injection ratios of a loop with a driver of output impedance r times the load's."""
    tvs, tis, exact = [], [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        k = a0 / ((1 + s / pole_1) * (1 + s / pole_2))
        tvs.append(k + source_ratio)
        tis.append((1 + k) / source_ratio)
        exact.append(k / (1 + source_ratio))
    return tvs, tis, exact


def test_loop_gain_from_two_injections_is_exact():
    frequencies = [10 ** (3 + index / 20) for index in range(120)]
    tvs, tis, exact = two_pole_loop(frequencies, 1e4, 2 * math.pi * 1e3, 2 * math.pi * 10e6, 0.3)
    for tv, ti, loop in zip(tvs, tis, exact):
        assert abs(measure.loop_gain(tv, ti) - loop) < 1e-9 * abs(loop)


def test_phase_margin_of_a_two_pole_loop():
    frequencies = [10 ** (2 + index / 200) for index in range(1400)]
    pole_1, pole_2 = 2 * math.pi * 1e3, 2 * math.pi * 10e6
    gains = [1e4 / ((1 + 2j * math.pi * f / pole_1) * (1 + 2j * math.pi * f / pole_2)) for f in frequencies]
    crossing = min(frequencies, key=lambda f: abs(abs(1e4 / ((1 + 2j * math.pi * f / pole_1) * (1 + 2j * math.pi * f / pole_2))) - 1))
    expected = 180 - math.degrees(math.atan(crossing * 2 * math.pi / pole_1) + math.atan(crossing * 2 * math.pi / pole_2))
    assert measure.phase_margin(frequencies, gains) == pytest.approx(expected, abs=0.2)
    assert 50 < expected < 60


def test_phase_margin_rejects_positive_feedback_and_a_short_gain():
    frequencies = [1e3, 1e6, 1e9]
    with pytest.raises(MeasureError, match="not negative"):
        measure.phase_margin(frequencies, [-100, -1, -0.01])
    with pytest.raises(MeasureError, match="lowest frequency"):
        measure.phase_margin(frequencies, [0.5, 0.1, 0.01])
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequencies, [100, 50, 10])


def test_noise_adds_in_power():
    assert measure.noise_total_mv(0.3e-3, 0.4e-3) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.noise_total_mv(-1e-3, 0.0)


# BENCHES

def function_case(folder, errors):
    """READY rises twice, at 1 us and 3 us; the output misses its ideal by the given errors there."""
    vcm, vin, gain = 1.65, 1.95, 1.0
    ideal = vcm - gain * (vin - vcm)
    rows = []
    for step in range(401):
        time = step * 1e-8
        ready = 1.2 if 1e-6 <= time < 2e-6 or time >= 3e-6 else 0.0
        error = errors[0] if time < 2.5e-6 else errors[1]
        rows.append((time, ideal + error, vin, vcm, ready, 0.0))
    write_table(folder, "func.dat", ["time", "out", "vin", "vcm", "ready", "range"], rows)
    write_params(folder, {"ready_threshold": 0.6})


@pytest.mark.parametrize("errors, worst", [((0.002, 0.006), 0.006), ((0.006, 0.002), 0.006)])
def test_function_picks_the_worst_ready_in_either_order(tmp_path, errors, worst):
    function_case(tmp_path, errors)
    limit = 0.005 * 0.3 + 0.004
    figures = measure.bench_function(tmp_path, "func")
    assert figures["envelope"][0] == pytest.approx(worst / limit, rel=1e-6)
    assert figures["ready_count"] == [2.0]


def test_function_without_ready_fails(tmp_path):
    rows = [(step * 1e-8, 1.0, 1.0, 1.65, 0.0, 0.0) for step in range(10)]
    write_table(tmp_path, "func.dat", ["time", "out", "vin", "vcm", "ready", "range"], rows)
    write_params(tmp_path, {"ready_threshold": 0.6})
    with pytest.raises(MeasureError, match="READY never rises"):
        measure.bench_function(tmp_path, "func")


COUNTS_CASE = Path(__file__).resolve().parent / "cases" / "sd_seq_counts" / "sd_seq.sv"


@pytest.fixture
def short_counts(monkeypatch):
    """The wake figures count edges against the case RTL (N_RST = 10, N_SET = 4)."""
    monkeypatch.setattr(measure, "RTL", COUNTS_CASE)


def clock_level(time, first=0.226e-6, period=50e-9):
    """A 20 MHz clock whose rising edges lie at first, first + period and so on."""
    return 1.2 if time >= first and (time - first) % period < period / 2 else 0.0


def wake_rows(ready_at, tau=100e-9, step=-1.2, vin_offset=0.3, vcm=1.65, suffix="", enable_at=0.22e-6):
    times, values = exponential(tau, step, start=0.2e-6, stop=4e-6)
    ready = [1.2 if sum(start < time for start in ready_at) % 2 else 0.0 for time in times]
    columns = {f"out{suffix}": [vcm + value for value in values], f"vcm{suffix}": [vcm] * len(times),
               f"vin{suffix}": [vcm + vin_offset] * len(times), f"ready{suffix}": ready,
               f"clk{suffix}": [clock_level(time) for time in times],
               f"en_seq{suffix}": [1.2 if time >= enable_at else 0.0 for time in times]}
    return times, columns


def write_wake(folder, ready_at, tau=100e-9, step=-1.2, vin_offset=1.2, x4=0, enable_at=0.22e-6):
    times, columns = wake_rows(ready_at, tau, step, vin_offset, enable_at=enable_at)
    write_table(folder, "wake.dat", ["time", *columns], zip(times, *columns.values()))
    write_params(folder, {"t_enable": 0.2e-6, "ready_threshold": 0.6, "final_0": 3.2e-6, "final_1": 3.8e-6,
                          "x4": x4})


def ready_after(edges, delay=5e-9):
    """READY's rise a little after the given rising CLK edge (the first is at 226 ns)."""
    return 0.226e-6 + (edges - 1) * 50e-9 + delay


def test_wake_of_a_known_exponential(tmp_path, short_counts):
    tau = 100e-9
    write_wake(tmp_path, [1.8e-6], tau)
    assert measure.bench_wake(tmp_path)["t_us"][0] == pytest.approx(tau * math.log(1000) * 1e6, rel=0.01)


def test_wake_ready_time_from_enable(tmp_path, short_counts):
    write_wake(tmp_path, [1.8e-6])
    assert measure.bench_wake(tmp_path)["t_ready_us"][0] == pytest.approx(1.6, abs=0.01)


def test_wake_ready_time_ignores_a_pulse_before_enable(tmp_path, short_counts):
    write_wake(tmp_path, [0.05e-6, 0.1e-6, 1.5e-6])
    assert measure.bench_wake(tmp_path)["t_ready_us"][0] == pytest.approx(1.3, abs=0.01)


def test_wake_without_ready_fails(tmp_path, short_counts):
    write_wake(tmp_path, [])
    with pytest.raises(MeasureError, match="READY never rises"):
        measure.bench_wake(tmp_path)


# SEQUENCER COUNTS

def test_counts_read_from_the_rtl_case():
    assert measure.rtl_counts(COUNTS_CASE) == (10, 4)


def test_counts_of_the_project_rtl_are_integers():
    n_rst, n_set = measure.rtl_counts()
    assert n_rst > 0 and n_set > 0


@pytest.mark.parametrize("x4, edges", [(0, 33), (1, 34)])
def test_ready_edges_of_the_architecture(x4, edges):
    assert measure.ready_edges(16, 12, x4) == edges


def test_ready_edges_need_a_range_of_zero_or_one():
    with pytest.raises(MeasureError, match="not 0 or 1"):
        measure.ready_edges(16, 12, 4)


@pytest.mark.parametrize("edit, words", [
    (("N_SET = 4", "N_SET = 2 * 2"), "N_SET is not declared"),
    (("parameter int N_RST = 10,", ""), "N_RST is not declared"),
    (("localparam int LAST", "localparam int N_RST = 3, LAST"), "N_RST is not declared"),
])
def test_garbled_counts_fail(tmp_path, edit, words):
    case = tmp_path / "sd_seq.sv"
    case.write_text(COUNTS_CASE.read_text().replace(*edit))
    assert case.read_text() != COUNTS_CASE.read_text()
    with pytest.raises(MeasureError, match=words):
        measure.rtl_counts(case)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.rtl_counts(tmp_path / "sd_seq.sv")


# Case RTL: 19 edges at x1 and 20 at x4.
@pytest.mark.parametrize("x4, edges, error", [(0, 19, 0), (0, 20, 1), (0, 18, -1), (1, 20, 0), (1, 19, -1)])
def test_wake_edge_count_against_the_rtl(tmp_path, short_counts, x4, edges, error):
    write_wake(tmp_path, [ready_after(edges)], vin_offset=1.2 / (1 + 3 * x4), x4=x4)
    figures = measure.bench_wake(tmp_path)
    assert figures["ready_edges"] == [float(edges)]
    assert figures["edge_error"] == [float(error)]


# The sequencer's enable rises after the first edge, so the count starts one edge later than
# from the pin. EN is at 200 ns and the first edge at 226 ns.
def test_wake_edges_count_from_the_sequencers_enable(tmp_path, short_counts):
    write_wake(tmp_path, [ready_after(20)], enable_at=0.23e-6)
    figures = measure.bench_wake(tmp_path)
    assert figures["ready_edges"] == [19.0]
    assert figures["edge_error"] == [0.0]
    assert figures["pin_edges"] == [20.0]
    assert figures["enable_ns"] == [pytest.approx(30.0, abs=0.5)]


def test_wake_edges_before_enable_are_not_counted(tmp_path, short_counts):
    write_wake(tmp_path, [ready_after(19)], enable_at=0.3e-6)
    assert measure.bench_wake(tmp_path)["ready_edges"] == [17.0]


def test_wake_enable_after_ready_fails(tmp_path, short_counts):
    write_wake(tmp_path, [ready_after(19)], enable_at=1.5e-6)
    with pytest.raises(MeasureError, match="enable does not rise"):
        measure.bench_wake(tmp_path)


# FINAL VALUE
# The output steps by -1.2 V from VCM, so the ideal input is VCM + 1.2 V at x1 and VCM + 0.3 V at x4.

@pytest.mark.parametrize("vin_offset, x4, expected", [(1.2, 0, 0.0), (0.3, 1, 0.0), (0.3, 0, 0.9 / 0.0055),
                                                       (1.2, 1, 3.6 / 0.028)])
def test_wake_final_value_against_the_ideal(tmp_path, short_counts, vin_offset, x4, expected):
    write_wake(tmp_path, [ready_after(19 + x4)], vin_offset=vin_offset, x4=x4)
    assert measure.bench_wake(tmp_path)["final_envelope"][0] == pytest.approx(expected, abs=0.05)


def test_wake_final_value_with_a_small_error(tmp_path, short_counts):
    write_wake(tmp_path, [ready_after(19)], vin_offset=1.2 - 0.003)
    assert measure.bench_wake(tmp_path)["final_envelope"][0] == pytest.approx(0.003 / (0.005 * 1.197 + 0.004), rel=0.01)


def test_wake_settling_on_the_wrong_side_fails_the_envelope(tmp_path, short_counts):
    write_wake(tmp_path, [ready_after(19)], step=+1.2)
    assert measure.bench_wake(tmp_path)["final_envelope"][0] > 100


def test_wake_without_range_fails(tmp_path, short_counts):
    write_wake(tmp_path, [ready_after(19)])
    write_params(tmp_path, {"t_enable": 0.2e-6, "ready_threshold": 0.6, "final_0": 3.2e-6, "final_1": 3.8e-6})
    with pytest.raises(MeasureError, match="lacks x4"):
        measure.bench_wake(tmp_path)


def test_wake_without_clock_fails(tmp_path, short_counts):
    times, columns = wake_rows([ready_after(19)], vin_offset=1.2)
    del columns["clk"]
    write_table(tmp_path, "wake.dat", ["time", *columns], zip(times, *columns.values()))
    write_params(tmp_path, {"t_enable": 0.2e-6, "ready_threshold": 0.6, "final_0": 3.2e-6, "final_1": 3.8e-6, "x4": 0})
    with pytest.raises(MeasureError, match="no column clk"):
        measure.bench_wake(tmp_path)


# BOTH SEQUENCER FORMS

def rail_level(time, start, rise=20e-9):
    """A rail that ramps from 0 to 1.2 V over rise from start."""
    return 1.2 * min(max((time - start) / rise, 0.0), 1.0)


def write_pair(folder, kit, cosim, rails=(0.2e-6, 0.2e-6)):
    """Each form as (tau, READY's edge count), with a 1.2 V step at x1, and each rail's start."""
    columns = {}
    for suffix, (tau, edges), start in (("_kit", kit, rails[0]), ("_cosim", cosim, rails[1])):
        times, more = wake_rows([ready_after(edges)], tau=tau, vin_offset=1.2, suffix=suffix)
        columns.update(more)
        columns[f"rail{suffix}"] = [rail_level(time, start) for time in times]
    write_table(folder, "wake_pair.dat", ["time", *columns], zip(times, *columns.values()))
    write_params(folder, {"t_enable": 0.2e-6, "ready_threshold": 0.6, "final_0": 3.2e-6, "final_1": 3.8e-6, "x4": 0})


@pytest.mark.parametrize("kit, cosim, sign", [((100e-9, 19), (110e-9, 20), 1), ((110e-9, 20), (100e-9, 19), -1)])
def test_pair_differences_in_both_orders(tmp_path, short_counts, kit, cosim, sign):
    write_pair(tmp_path, kit, cosim)
    figures = measure.bench_wake_pair(tmp_path)
    assert figures["settle_diff_ns"][0] == pytest.approx(sign * 10e-9 * math.log(1000) * 1e9, rel=0.02)
    assert figures["ready_diff_ns"][0] == pytest.approx(sign * 50.0, abs=0.5)
    assert figures["edge_error_kit"] == [0.0 if sign > 0 else 1.0]
    assert figures["edge_error_cosim"] == [1.0 if sign > 0 else 0.0]


def test_pair_of_equal_forms_differs_by_nothing(tmp_path, short_counts):
    write_pair(tmp_path, (100e-9, 19), (100e-9, 19))
    figures = measure.bench_wake_pair(tmp_path)
    assert figures["settle_diff_ns"] == [0.0]
    assert figures["ready_diff_ns"] == [0.0]
    assert figures["rail_diff_ns"] == [pytest.approx(0.0, abs=1e-6)]


# The rails ramp over 20 ns, so each reaches 90% 18 ns after its start.
@pytest.mark.parametrize("rails, difference", [((0.2e-6, 0.21e-6), 10.0), ((0.21e-6, 0.2e-6), -10.0)])
def test_pair_rail_difference_in_both_orders(tmp_path, short_counts, rails, difference):
    write_pair(tmp_path, (100e-9, 19), (100e-9, 19), rails)
    assert measure.bench_wake_pair(tmp_path)["rail_diff_ns"][0] == pytest.approx(difference, abs=0.3)


def test_rail_rise_of_a_ramp():
    times = [index * 1e-9 for index in range(401)]
    values = [rail_level(time, 0.1e-6) for time in times]
    assert measure.rail_rise(times, values, 0.1e-6, 0.3e-6, 0.4e-6) == pytest.approx(18e-9, abs=0.1e-9)


def test_rail_that_stays_down_fails():
    times = [index * 1e-9 for index in range(401)]
    with pytest.raises(MeasureError, match="does not come up"):
        measure.rail_rise(times, [0.0] * len(times), 0.1e-6, 0.3e-6, 0.4e-6)


def test_pair_without_one_form_fails(tmp_path, short_counts):
    times, columns = wake_rows([ready_after(19)], vin_offset=1.2, suffix="_kit")
    write_table(tmp_path, "wake_pair.dat", ["time", *columns], zip(times, *columns.values()))
    write_params(tmp_path, {"t_enable": 0.2e-6, "ready_threshold": 0.6, "final_0": 3.2e-6, "final_1": 3.8e-6, "x4": 0})
    with pytest.raises(MeasureError, match="no column out_cosim"):
        measure.bench_wake_pair(tmp_path)


def test_supply_current_sign_and_scale(tmp_path):
    rows = [(step * 1e-7, 45e-9) for step in range(11)]
    write_table(tmp_path, "ipd.dat", ["time", "isupply"], rows)
    write_params(tmp_path, {"win_0": 0.2e-6, "win_1": 0.8e-6})
    assert measure.bench_supply(tmp_path, "ipd", "idd_na", 1e9)["idd_na"] == [pytest.approx(45.0)]


def test_digital_supply_current_is_its_own_column(tmp_path):
    # 148 uA on VDD, and VDDD stepping from 4 to 20 uA between 0.4 and 0.5 us: 12.8 uA on average
    rows = [(step * 1e-7, 148e-6, 4e-6 if step < 5 else 20e-6) for step in range(11)]
    write_table(tmp_path, "iq.dat", ["time", "isupply", "idigital"], rows)
    write_params(tmp_path, {"win_0": 0.0, "win_1": 1.0e-6})
    found = measure.bench_supply(tmp_path, "iq", "idd_ua", 1e6)
    assert found["idd_ua"] == [pytest.approx(148.0)]
    assert found["iddd_ua"] == [pytest.approx(12.8)]


def test_missing_params_fail(tmp_path):
    write_table(tmp_path, "offset.dat", ["time", "out", "vcm"], [(0, 1.65, 1.65), (1e-6, 1.65, 1.65)])
    with pytest.raises(MeasureError, match="params.dat"):
        measure.bench_offset(tmp_path)
    write_params(tmp_path, {"win_0": 0.0})
    with pytest.raises(MeasureError, match="lacks win_1"):
        measure.bench_offset(tmp_path)


def test_main_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "offset"]) == 1
    assert "error:" in capsys.readouterr().out
    assert measure.main(["measure.py", "nonsense"]) == 2


# HOLD

def write_hold(folder, low_slope, high_slope, low=0.15, high=3.15, vcm_slope=0.0):
    """OUT ramps from its level at the given slope in V/s, so 1 V/s reads 1 mV over the 1 ms hold."""
    for end, level, slope in (("low", low, low_slope), ("high", high, high_slope)):
        rows = [(time, level + slope * time, 1.65 + vcm_slope * time) for time in (0.0, 1e-6, 0.5e-3, 1.0035e-3)]
        write_table(folder, f"hold_{end}.dat", ["time", "out", "vcm"], rows)
    write_params(folder, {"t_start": 2.5e-6, "t_end": 1.0025e-3, "span": 1e-6})


@pytest.mark.parametrize("low_slope, high_slope", [(-2.0, 3.0), (3.0, -2.0)])
def test_hold_drift_at_both_ends_in_order(tmp_path, low_slope, high_slope):
    write_hold(tmp_path, low_slope, high_slope)
    assert measure.bench_hold(tmp_path)["drift_mv"] == pytest.approx([low_slope, high_slope])


def test_hold_drift_is_taken_against_vcm(tmp_path):
    write_hold(tmp_path, -2.0, -2.0, vcm_slope=-2.0)
    assert measure.bench_hold(tmp_path)["drift_mv"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_hold_without_the_high_record_fails(tmp_path):
    write_hold(tmp_path, -2.0, 3.0)
    Path(tmp_path, "hold_high.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        measure.bench_hold(tmp_path)


def test_hold_with_both_records_at_one_end_fails(tmp_path):
    write_hold(tmp_path, -2.0, 3.0, low=3.15)
    with pytest.raises(MeasureError, match="hold_low.dat: the output is held on the wrong side"):
        measure.bench_hold(tmp_path)


# START-UP

def write_startup(folder, ok_slow=1.2, lost_fast=0.0, iref_slow=1e-9, rows=None):
    header = ["time", "vddd", "vdd_fast", "vdd_slow", "ok_fast", "ok_slow", "lost_fast", "lost_slow",
              "iref_fast", "iref_slow"]
    rows = rows or [(time, 1.2, 3.3, 3.3, 1.2, ok_slow, lost_fast, 0.0, 2e-9, iref_slow)
                    for time in (0.0, 2.9e-3, 3.0e-3)]
    write_table(folder, "startup.dat", header, rows)
    write_params(folder, {"win_0": 2.8e-3, "win_1": 3.0e-3})


def test_startup_reads_one_when_both_ramps_start(tmp_path):
    write_startup(tmp_path)
    found = measure.bench_startup(tmp_path)
    assert found["started"] == [1.0]
    assert found["iref_na"] == pytest.approx([2.0, 1.0])


@pytest.mark.parametrize("change", [
    {"ok_slow": 0.3},
    {"lost_fast": 3.3},
    {"iref_slow": 2e-12},
    {"iref_slow": 1e-10},
    {"iref_slow": 3e-8},
])
def test_startup_reads_zero_when_one_ramp_fails(tmp_path, change):
    write_startup(tmp_path, **change)
    assert measure.bench_startup(tmp_path)["started"] == [0.0]


def test_startup_needs_every_column(tmp_path):
    write_table(tmp_path, "startup.dat", ["time", "vddd"], [(0.0, 1.2), (3e-3, 1.2)])
    write_params(tmp_path, {"win_0": 2.8e-3, "win_1": 3.0e-3})
    with pytest.raises(MeasureError, match="no column"):
        measure.bench_startup(tmp_path)


def test_startup_without_its_table_fails(tmp_path):
    write_params(tmp_path, {"win_0": 2.8e-3, "win_1": 3.0e-3})
    with pytest.raises(MeasureError, match="no such file"):
        measure.bench_startup(tmp_path)


def test_startup_without_supplies_fails(tmp_path):
    rows = [(time, 0.0, 3.3, 3.3, 0.0, 0.0, 0.0, 0.0, 2e-10, 2e-10) for time in (0.0, 2.9e-3, 3.0e-3)]
    write_startup(tmp_path, rows=rows)
    with pytest.raises(MeasureError, match="not up"):
        measure.bench_startup(tmp_path)


# DETECTOR AT THE SUPPLY MINIMUMS

def write_por_minimum(folder, ok=1.08, lost=0.0, iref=5e-9, top=1.36, lhi=0.99, rows=None):
    header = ["time", "vdd", "vddd", "ok", "lost", "mid", "top", "tf", "lhi", "llo", "iref"]
    rows = rows or [(time, 3.0, 1.08, ok, lost, 1.5, top, top - 0.1, lhi, lhi - 0.03, iref)
                    for time in (0.0, 2.95e-3, 3.01e-3)]
    write_table(folder, "por_minimum.dat", header, rows)
    write_params(folder, {"win_0": 2.9e-3, "win_1": 3.01e-3})


def test_por_minimum_awake_with_its_tap_margins(tmp_path):
    write_por_minimum(tmp_path)
    found = measure.bench_por_minimum(tmp_path)
    assert found["awake"] == [1.0]
    assert found["vdd_tap_margin_mv"] == pytest.approx([280.0])
    assert found["vddd_tap_margin_mv"] == pytest.approx([90.0])


def test_por_minimum_margins_turn_negative_above_the_supply(tmp_path):
    write_por_minimum(tmp_path, top=1.52, lhi=1.1)
    found = measure.bench_por_minimum(tmp_path)
    assert found["vdd_tap_margin_mv"] == pytest.approx([-40.0])
    assert found["vddd_tap_margin_mv"] == pytest.approx([-20.0])


@pytest.mark.parametrize("change", [
    {"ok": 0.0},
    {"lost": 3.0},
    {"iref": 1e-11},
])
def test_por_minimum_reads_zero_when_the_detector_stays_off(tmp_path, change):
    write_por_minimum(tmp_path, **change)
    assert measure.bench_por_minimum(tmp_path)["awake"] == [0.0]


def test_por_minimum_reads_the_late_window_only(tmp_path):
    header_rows = [(0.0, 3.0, 1.08, 0.0, 3.0, 1.5, 1.36, 1.26, 0.99, 0.96, 5e-9),
                   (2.8e-3, 3.0, 1.08, 0.0, 3.0, 1.5, 1.36, 1.26, 0.99, 0.96, 5e-9),
                   (2.85e-3, 3.0, 1.08, 1.08, 0.0, 1.5, 1.36, 1.26, 0.99, 0.96, 5e-9),
                   (3.01e-3, 3.0, 1.08, 1.08, 0.0, 1.5, 1.36, 1.26, 0.99, 0.96, 5e-9)]
    write_por_minimum(tmp_path, rows=header_rows)
    assert measure.bench_por_minimum(tmp_path)["awake"] == [1.0]


def test_por_minimum_without_a_tap_fails(tmp_path):
    write_table(tmp_path, "por_minimum.dat", ["time", "vdd", "vddd", "ok", "lost", "iref"],
                [(0.0, 3.0, 1.08, 1.08, 0.0, 5e-9), (3.01e-3, 3.0, 1.08, 1.08, 0.0, 5e-9)])
    write_params(tmp_path, {"win_0": 2.9e-3, "win_1": 3.01e-3})
    with pytest.raises(MeasureError, match="no column"):
        measure.bench_por_minimum(tmp_path)


def test_por_minimum_without_its_window_fails(tmp_path):
    write_por_minimum(tmp_path)
    Path(tmp_path, "params.dat").unlink()
    with pytest.raises(MeasureError):
        measure.bench_por_minimum(tmp_path)


# SUPPLY ORDER

ORDER_HEADER = ["time", "vdd", "vddd", "en", "ready", "pu", "rst", "pa_in", "pa_cm", "pb_in", "pb_cm", "pc_in", "pc_cm"]


def order_rows(reset_until, ready_at, join_at=None, stop=3e-6, step=10e-9):
    rows = []
    for index in range(int(stop / step) + 1):
        time = index * step
        pu = 3.3 if time >= 0.1e-6 else 0.0
        rst = 3.3 if 0.1e-6 <= time < reset_until else 0.0
        ready = 1.2 if time >= ready_at else 0.0
        pa_in = 3.3 if time >= reset_until + 0.1e-6 else 0.0
        pa_cm = 3.3 if 0.1e-6 <= time < reset_until or (join_at and join_at <= time < join_at + 50e-9) else 0.0
        rows.append((time, 3.3, 1.2, 1.2, ready, pu, rst, pa_in, pa_cm, 0.0, 3.3, 0.0, 3.3))
    return rows


def test_ready_after_a_full_reset_is_not_early(tmp_path):
    write_table(tmp_path, "supply_order.dat", ORDER_HEADER, order_rows(1.0e-6, 2.0e-6))
    write_params(tmp_path, {"reset_s": 0.76e-6, "ready_expected": 1})
    found = measure.bench_supply_order(tmp_path)
    assert found == {"early_ready": [0.0], "joined": [0.0], "ready_edges": [1.0], "ready_ahead": [0.0],
                     "core_missing": [0.0], "core_lead_us": [pytest.approx(0.9, abs=0.02)]}


def test_ready_after_a_short_reset_is_early(tmp_path):
    write_table(tmp_path, "supply_order.dat", ORDER_HEADER, order_rows(0.5e-6, 2.0e-6))
    write_params(tmp_path, {"reset_s": 0.76e-6, "ready_expected": 1})
    assert measure.bench_supply_order(tmp_path)["early_ready"] == [1.0]


def test_a_joined_group_is_counted(tmp_path):
    write_table(tmp_path, "supply_order.dat", ORDER_HEADER, order_rows(1.0e-6, 2.0e-6, join_at=2.5e-6))
    write_params(tmp_path, {"reset_s": 0.76e-6, "ready_expected": 1})
    assert measure.bench_supply_order(tmp_path)["joined"] == [5.0]


def test_ready_missing_where_expected_fails(tmp_path):
    write_table(tmp_path, "supply_order.dat", ORDER_HEADER, order_rows(1.0e-6, 9.0e-6))
    write_params(tmp_path, {"reset_s": 0.76e-6, "ready_expected": 1})
    with pytest.raises(MeasureError, match="never rises"):
        measure.bench_supply_order(tmp_path)


def test_supply_order_without_params_fails(tmp_path):
    write_table(tmp_path, "supply_order.dat", ORDER_HEADER, order_rows(1.0e-6, 2.0e-6))
    with pytest.raises(MeasureError, match="no such file"):
        measure.bench_supply_order(tmp_path)


# READY AGAINST THE CORE

def high_in(time, intervals, level):
    return level if any(start <= time < stop for start, stop in intervals) else 0.0


def core_table(pu, rst, pa_in, ready, stop=6e-6, step=10e-9):
    """Columns for core_leads, each signal given as the intervals in which it is high."""
    names = ("time", "vdd", "vddd", "pu", "rst", "pa_in", "ready")
    table = {name: [] for name in names}
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        values = (time, 3.3, 1.2, high_in(time, pu, 3.3), high_in(time, rst, 3.3), high_in(time, pa_in, 3.3),
                  high_in(time, ready, 1.2))
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def test_core_lead_of_a_normal_wake():
    table = core_table(pu=[(0.1e-6, 9)], rst=[(0.1e-6, 1.0e-6)], pa_in=[(1.1e-6, 9)], ready=[(2.0e-6, 9)])
    assert measure.core_leads(table) == pytest.approx([0.9e-6], abs=20e-9)


def test_core_lead_is_negative_when_ready_comes_first():
    table = core_table(pu=[(0.1e-6, 9)], rst=[(0.1e-6, 1.0e-6)], pa_in=[(2.5e-6, 9)], ready=[(2.0e-6, 9)])
    assert measure.core_leads(table) == pytest.approx([-0.5e-6], abs=20e-9)


def test_core_lead_needs_the_reset_released():
    table = core_table(pu=[(0.1e-6, 9)], rst=[(0.1e-6, 3.0e-6)], pa_in=[(1.1e-6, 9)], ready=[(2.0e-6, 9)])
    assert measure.core_leads(table) == pytest.approx([-1.0e-6], abs=20e-9)


def test_core_lead_is_none_when_the_core_never_arrives():
    table = core_table(pu=[], rst=[(0.1e-6, 1.0e-6)], pa_in=[(1.1e-6, 9)], ready=[(2.0e-6, 9)])
    assert measure.core_leads(table) == [None]


def test_core_lead_needs_its_columns():
    table = core_table(pu=[(0.1e-6, 9)], rst=[(0.1e-6, 1.0e-6)], pa_in=[(1.1e-6, 9)], ready=[(2.0e-6, 9)])
    del table["pa_in"]
    with pytest.raises(MeasureError, match="no column pa_in"):
        measure.core_leads(table)


def run_core_table(tmp_path, table, reset_s):
    """Enabled supply-order run with the other plate controls low, measured."""
    table["en"] = [1.2] * len(table["time"])
    for name in ("pa_cm", "pb_in", "pb_cm", "pc_in", "pc_cm"):
        table[name] = [0.0] * len(table["time"])
    names = list(table)
    write_table(tmp_path, "supply_order.dat", names, zip(*(table[name] for name in names)))
    write_params(tmp_path, {"reset_s": reset_s, "ready_expected": 1})
    return measure.bench_supply_order(tmp_path)


@pytest.mark.parametrize("first, second", [((1.1e-6, 2.0e-6), (3.4e-6, 3.2e-6)),
                                           ((1.4e-6, 1.2e-6), (3.1e-6, 4.0e-6))])
def test_worst_core_lead_in_either_order(tmp_path, first, second):
    (plate_1, ready_1), (plate_2, ready_2) = first, second
    table = core_table(pu=[(0.1e-6, 9)], rst=[(0.1e-6, 1.0e-6), (2.5e-6, 3.0e-6)],
                       pa_in=[(plate_1, 2.5e-6), (plate_2, 9)], ready=[(ready_1, 2.5e-6), (ready_2, 9)])
    found = run_core_table(tmp_path, table, 0.4e-6)
    assert found["ready_ahead"] == [1.0]
    assert found["core_lead_us"] == [pytest.approx(-0.2, abs=0.02)]


def test_a_core_that_never_arrives_counts_as_ahead(tmp_path):
    table = core_table(pu=[(0.1e-6, 9)], rst=[(0.1e-6, 1.0e-6)], pa_in=[], ready=[(2.0e-6, 9)])
    found = run_core_table(tmp_path, table, 0.76e-6)
    assert (found["ready_ahead"], found["core_missing"]) == ([1.0], [1.0])
    assert "core_lead_us" not in found


# VDDD DROPOUTS

def level_at(time, corners):
    """Piecewise-linear value through (time, value) corners, flat past the last."""
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return corners[-1][1]


def dropout_table(held, ready_before=None, stop=None, step=10e-9):
    """VDDD at 1.2 V, then one 1 us dropout a microsecond for each entry of held. A held return keeps
    EN_SEQ low and FORCE_ALL high until 0.3 us after VDDD is back; otherwise EN_SEQ follows VDDD."""
    ready_before = held if ready_before is None else ready_before
    corners, windows = [(0.0, 1.2)], []
    for number in range(len(held)):
        start = 1e-6 + 2e-6 * number
        corners += [(start, 1.2), (start + 0.1e-6, 0.0), (start + 1.0e-6, 0.0), (start + 1.1e-6, 1.2)]
        windows.append((start, start + 1.4e-6))
    stop = stop or 1e-6 + 2e-6 * len(held)
    names = ("time", "vdd", "vddd", "ready", "en_seq", "force")
    table = {name: [] for name in names}
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        vddd = level_at(time, corners)
        window = next((number for number, (a, b) in enumerate(windows) if a <= time < b), None)
        forced = window is not None and held[window]
        ready_window = next((number for number, (a, b) in enumerate(windows) if time < a + 0.1e-6), None)
        ready = vddd if ready_window is not None and ready_before[ready_window] else 0.0
        values = (time, 3.3, vddd, ready, 0.0 if forced else vddd, 3.3 if forced else 0.0)
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def test_held_returns_are_not_counted():
    assert measure.unforced_returns(dropout_table((True, True)), 0.1, 0.85) == (2, 2, 0)


@pytest.mark.parametrize("held", [(True, False), (False, True)])
def test_an_unheld_return_is_counted_in_either_order(held):
    assert measure.unforced_returns(dropout_table(held, ready_before=(True, True)), 0.1, 0.85) == (2, 2, 1)


@pytest.mark.parametrize("column, value", [("en_seq", 1.2), ("force", 0.0)])
def test_a_return_needs_both_en_seq_low_and_force_high(column, value):
    table = dropout_table((True,))
    table[column] = [value] * len(table["time"])
    assert measure.unforced_returns(table, 0.1, 0.85)[2] == 1


def test_a_dropout_that_begins_unready_is_counted():
    table = dropout_table((True, True), ready_before=(True, False))
    assert measure.unforced_returns(table, 0.1, 0.85) == (2, 1, 0)


def test_a_run_that_ends_in_a_dropout_fails():
    with pytest.raises(MeasureError, match="not returned"):
        measure.unforced_returns(dropout_table((True,), stop=1.5e-6), 0.1, 0.85)


def test_dropouts_need_en_seq():
    table = dropout_table((True,))
    del table["en_seq"]
    with pytest.raises(MeasureError, match="no column en_seq"):
        measure.unforced_returns(table, 0.1, 0.85)


def test_dropout_levels_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="dropout levels"):
        measure.unforced_returns(dropout_table((True,)), 0.85, 0.1)


def test_bench_fails_when_a_dropout_is_missing(tmp_path):
    rows = order_rows(1.0e-6, 2.0e-6)
    rows = [row + (0.0, 3.3) for row in rows]
    write_table(tmp_path, "supply_order.dat", ORDER_HEADER + ["en_seq", "force"], rows)
    write_params(tmp_path, {"reset_s": 0.76e-6, "ready_expected": 1, "dropouts": 2, "lost_v": 0.1, "return_v": 0.85})
    with pytest.raises(MeasureError, match="0 dropouts found"):
        measure.bench_supply_order(tmp_path)
