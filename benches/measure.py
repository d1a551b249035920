import cmath
import math
import os
import re
import sys
from pathlib import Path

class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: a header and at least two rows are needed")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name is repeated")
    columns = {name: [] for name in names}
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the first column is not in order")
    return columns


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"no column {name} (there are {', '.join(table)})")
    return table[name.lower()]


# WAVEFORMS

def _inside(times, start, stop):
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} is empty")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} lies outside the run ({times[0]:g} to {times[-1]:g})")


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} lies outside the run ({times[0]:g} to {times[-1]:g})")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = (when - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean(times, values, start, stop):
    """Time average over [start, stop], trapezoidal, on a non-uniform time step."""
    _inside(times, start, stop)
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def settling_time(times, values, start, final, band, stop):
    """Time from start until the signal last enters final +- band, looking no later than stop."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    _inside(times, start, stop)
    last_out = None
    for index, (time, value) in enumerate(zip(times, values)):
        if start <= time <= stop and abs(value - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if times[last_out] >= stop or last_out + 1 >= len(times):
        raise MeasureError(f"the signal is still outside the band at {stop:g}")
    before, after = abs(values[last_out] - final) - band, abs(values[last_out + 1] - final) - band
    share = before / (before - after) if before != after else 0.0
    return times[last_out] + share * (times[last_out + 1] - times[last_out]) - start


def rising_edges(times, values, threshold):
    """Interpolated times at which the signal crosses threshold going up."""
    edges = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if low < threshold <= high:
            share = (threshold - low) / (high - low)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


# FIGURES

def gain_error_pct(out_delta, vin_delta, gain):
    """Gain error of an inverting stage from output and input changes, each taken against VCM at the pin."""
    if vin_delta == 0 or gain <= 0:
        raise MeasureError("the input did not move, or the gain is not positive")
    return 100.0 * (out_delta / (-gain * vin_delta) - 1.0)


def envelope(out, vin, vcm, gain):
    """Output error over the allowed envelope (0.5% of the ideal step plus 4 mV)."""
    ideal = vcm - gain * (vin - vcm)
    return abs(out - ideal) / (0.005 * abs(ideal - vcm) + 0.004)


def loop_gain(tv, ti):
    """Loop gain from a voltage injection (tv = -v(driver side)/v(load side)) and a current
    injection (ti = current into the driver side / current into the load side) at one break."""
    denominator = tv + ti + 2
    if abs(denominator) == 0:
        raise MeasureError("the injections give no loop gain")
    return (tv * ti - 1) / denominator


def unwrapped_phases(gains):
    """Phases in degrees, each within 180 degrees of the one before."""
    phases, previous = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        phase += 360.0 * round((previous - phase) / 360.0)
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at low frequency."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("the loop gain needs two or more points")
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is not above one at the lowest frequency")
    phases = unwrapped_phases(gains)
    if abs(phases[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phases[0]:.0f} degrees, so the feedback is not negative")
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            return 180.0 + phases[index - 1] + share * (phases[index] - phases[index - 1])
    raise MeasureError("the loop gain never falls to one")


def noise_total_mv(amplify_v, reset_v):
    if amplify_v < 0 or reset_v < 0:
        raise MeasureError("a noise total is negative")
    return 1000.0 * math.hypot(amplify_v, reset_v)


# BENCHES

def _params(folder, name="params.dat"):
    """Scalars that the deck printed with echo into params.dat, as 'name value' lines."""
    path = Path(folder, name)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value'")
        try:
            found[words[0].lower()] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]} is not a number") from None
    return found


def _need(params, *names):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"params.dat lacks {', '.join(missing)}")
    return [params[name] for name in names]


def bench_gain(folder):
    table, params = read_table(Path(folder, "gain.dat")), _params(folder)
    gain, a0, a1, b0, b1 = _need(params, "gain", "win_a0", "win_a1", "win_b0", "win_b1")
    time, out, vin, vcm = (column(table, name) for name in ("time", "out", "vin", "vcm"))
    out_rel = [mean(time, out, start, stop) - mean(time, vcm, start, stop) for start, stop in ((a0, a1), (b0, b1))]
    vin_rel = [mean(time, vin, start, stop) - mean(time, vcm, start, stop) for start, stop in ((a0, a1), (b0, b1))]
    return {"err_pct": [gain_error_pct(out_rel[1] - out_rel[0], vin_rel[1] - vin_rel[0], gain)]}


def bench_offset(folder):
    table, params = read_table(Path(folder, "offset.dat")), _params(folder)
    start, stop = _need(params, "win_0", "win_1")
    time, out, vcm = (column(table, name) for name in ("time", "out", "vcm"))
    return {"vos_mv": [1000.0 * (mean(time, out, start, stop) - mean(time, vcm, start, stop))]}


def bench_swing(folder):
    table, params = read_table(Path(folder, "swing.dat")), _params(folder)
    gain = _need(params, "gain")[0]
    time, out, vin, vcm = (column(table, name) for name in ("time", "out", "vin", "vcm"))

    def relative(prefix):
        start, stop = _need(params, f"{prefix}_0", f"{prefix}_1")
        return (mean(time, out, start, stop) - mean(time, vcm, start, stop),
                mean(time, vin, start, stop) - mean(time, vcm, start, stop))

    middle = relative("win_mid")
    errors = []
    for end in ("win_high", "win_low"):
        out_rel, vin_rel = relative(end)
        errors.append(gain_error_pct(out_rel - middle[0], vin_rel - middle[1], gain))
    return {"end_err_pct": errors}


# SEQUENCER COUNTS

RTL = Path(__file__).resolve().parents[1] / "rtl" / "sd_seq.sv"


def rtl_counts(path=None):
    """N_RST and N_SET as the sequencer's RTL declares them, each exactly once."""
    path = Path(path or RTL)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    counts = {}
    for name in ("N_RST", "N_SET"):
        found = re.findall(rf"\b{name}\s*=\s*([^,;)\s]+)", text)
        declared = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1 or len(declared) != 1:
            raise MeasureError(f"{path}: {name} is not declared exactly once as a plain integer parameter")
        counts[name] = int(declared[0])
    return counts["N_RST"], counts["N_SET"]


def ready_edges(n_rst, n_set, x4):
    """Rising CLK edges from the sequencer's enable to READY: two synchroniser edges bring up pu,
    and the count then runs to N_RST + N_SET + 3. pu clears the latched range to x1, so a wake at
    x4 restarts once."""
    if x4 not in (0, 1):
        raise MeasureError(f"x4 is {x4:g}, not 0 or 1")
    return n_rst + n_set + 5 + int(x4)


# WAKE

def wake_figures(table, params, suffix=""):
    """Settling, READY time and edge count of one wake, and its final value against the ideal. The
    edges are counted from the sequencer's own enable (en_seq), because sd_pwr's start from the EN
    pin can take the first CLK edge or the next one."""
    t_enable, final_0, final_1, threshold, x4 = _need(
        params, "t_enable", "final_0", "final_1", "ready_threshold", "x4")
    time = column(table, "time")
    out, vcm, vin, ready, clk, enable = (column(table, name + suffix)
                                         for name in ("out", "vcm", "vin", "ready", "clk", "en_seq"))

    final = mean(time, out, final_0, final_1)
    step = final - value_at(time, vcm, t_enable)
    if abs(step) < 0.1:
        raise MeasureError(f"the output moved only {step * 1000:.1f} mV from VCM")
    t_settle = settling_time(time, out, t_enable, final, 1e-3 * abs(step), final_0)

    rises = [when for when in rising_edges(time, ready, threshold) if when > t_enable]
    if not rises:
        raise MeasureError("READY never rises after EN")
    starts = [when for when in rising_edges(time, enable, threshold) if when > t_enable]
    if not starts or starts[0] > rises[0]:
        raise MeasureError("the sequencer's enable does not rise between EN and READY")
    clock = rising_edges(time, clk, threshold)
    edges = [when for when in clock if starts[0] < when < rises[0]]
    expected = ready_edges(*rtl_counts(), x4)

    gain = 4.0 if x4 else 1.0
    final_vin, final_vcm = mean(time, vin, final_0, final_1), mean(time, vcm, final_0, final_1)
    return {"t_us": [1e6 * t_settle], "t_ready_us": [1e6 * (rises[0] - t_enable)],
            "final_envelope": [envelope(final, final_vin, final_vcm, gain)],
            "ready_edges": [float(len(edges))], "edge_error": [float(len(edges) - expected)],
            "pin_edges": [float(sum(t_enable < when < rises[0] for when in clock))],
            "enable_ns": [1e9 * (starts[0] - t_enable)]}


def bench_wake(folder):
    return wake_figures(read_table(Path(folder, "wake.dat")), _params(folder))


def rail_rise(times, values, start, final_0, final_1, share=0.9):
    """Time from start until the rail first reaches the given share of its final level."""
    final = mean(times, values, final_0, final_1)
    if final <= 0:
        raise MeasureError("the rail does not come up")
    edges = [when for when in rising_edges(times, values, share * final) if when > start]
    if not edges:
        raise MeasureError(f"the rail never reaches {share:.0%} of its final level after EN")
    return edges[0] - start


def bench_wake_pair(folder):
    """The same wake with the sequencer as kit cells and event-driven: each one's figures and their differences."""
    table, params = read_table(Path(folder, "wake_pair.dat")), _params(folder)
    kit, cosim = (wake_figures(table, params, suffix) for suffix in ("_kit", "_cosim"))
    t_enable, final_0, final_1 = _need(params, "t_enable", "final_0", "final_1")
    rails = [rail_rise(column(table, "time"), column(table, f"rail_{form}"), t_enable, final_0, final_1)
             for form in ("kit", "cosim")]
    found = {f"{name}_{form}": figures[name] for form, figures in (("kit", kit), ("cosim", cosim))
             for name in ("t_us", "t_ready_us", "edge_error")}
    found["settle_diff_ns"] = [1000.0 * (cosim["t_us"][0] - kit["t_us"][0])]
    found["ready_diff_ns"] = [1000.0 * (cosim["t_ready_us"][0] - kit["t_ready_us"][0])]
    found["rail_diff_ns"] = [1e9 * (rails[1] - rails[0])]
    return found


def step_settling_ns(table, params):
    """Settling time of each edge of the step bench's input, rising then falling, in ns."""
    band = _need(params, "band")[0]
    time, out = column(table, "time"), column(table, "out")
    found = []
    for edge in ("rise", "fall"):
        start, final_0, final_1 = _need(params, f"t_{edge}", f"{edge}_final_0", f"{edge}_final_1")
        final = mean(time, out, final_0, final_1)
        found.append(1e9 * settling_time(time, out, start, final, band, final_0))
    return found


def bench_step(folder):
    return {"t_ns": step_settling_ns(read_table(Path(folder, "step.dat")), _params(folder))}


def bench_loop(folder):
    table = read_table(Path(folder, "loop.dat"))
    frequency = column(table, "frequency")
    tv = [complex(re, im) for re, im in zip(column(table, "tv_re"), column(table, "tv_im"))]
    ti = [complex(re, im) for re, im in zip(column(table, "ti_re"), column(table, "ti_im"))]
    return {"pm_deg": [phase_margin(frequency, [loop_gain(v, i) for v, i in zip(tv, ti)])]}


def bench_noise(folder):
    params = _params(folder)
    amplify, reset = _need(params, "amplify_v", "reset_v")
    return {"out_mvrms": [noise_total_mv(amplify, reset)]}


def bench_supply(folder, name, figure, scale):
    table, params = read_table(Path(folder, f"{name}.dat")), _params(folder)
    start, stop = _need(params, "win_0", "win_1")
    time, current = column(table, "time"), column(table, "isupply")
    found = {figure: [scale * mean(time, current, start, stop)]}
    if "idigital" in table:
        found["iddd_ua"] = [1e6 * mean(time, column(table, "idigital"), start, stop)]
    if "out" in table:
        found["out_minus_vcm_mv"] = [1000.0 * (mean(time, column(table, "out"), start, stop)
                                               - mean(time, column(table, "vcm"), start, stop))]
    return found


def bench_hold(folder):
    """Drift of OUT - VCM over the hold, with the output held near VSS and then near VDD."""
    t_0, t_1, span = _need(_params(folder), "t_start", "t_end", "span")
    drifts = []
    for end, sign in (("low", -1), ("high", 1)):
        table = read_table(Path(folder, f"hold_{end}.dat"))
        time, out, vcm = (column(table, name) for name in ("time", "out", "vcm"))
        relative = [mean(time, out, when, when + span) - mean(time, vcm, when, when + span) for when in (t_0, t_1)]
        if sign * relative[0] <= 0:
            raise MeasureError(f"hold_{end}.dat: the output is held on the wrong side of VCM")
        drifts.append(1000.0 * (relative[1] - relative[0]))
    return {"drift_mv": drifts}


# A started reference carries 1.5 (slow_cold) to 5.1 nA (fast_hot) a branch in its diode M3.
# The state with no current reads leakage alone, far below the range.
REFERENCE_RANGE_NA = (0.3, 15.0)


def supply_started(ok, lost, vddd, vdd, reference_na):
    """1 if VDD_OK is high, LOST is low and the reference current lies in its range, else 0."""
    if vddd <= 0 or vdd <= 0:
        raise MeasureError("a supply is not up at the end of the run")
    low, high = REFERENCE_RANGE_NA
    ok_high = ok > 0.9 * vddd
    lost_low = lost < 0.1 * vdd
    in_range = low <= reference_na <= high
    return 1.0 if ok_high and lost_low and in_range else 0.0


def bench_startup(folder):
    """Worst of the two ramps: started only if both runs end with the detector up."""
    table, params = read_table(Path(folder, "startup.dat")), _params(folder)
    start, stop = _need(params, "win_0", "win_1")
    time = column(table, "time")
    vddd = mean(time, column(table, "vddd"), start, stop)
    found = {"started": [], "iref_na": []}
    for ramp in ("fast", "slow"):
        level = {name: mean(time, column(table, f"{name}_{ramp}"), start, stop) for name in ("vdd", "ok", "lost")}
        reference_na = 1e9 * mean(time, column(table, f"iref_{ramp}"), start, stop)
        found["iref_na"].append(reference_na)
        found["started"].append(supply_started(level["ok"], level["lost"], vddd, level["vdd"], reference_na))
    found["started"] = [min(found["started"])]
    return found


def bench_por_minimum(folder):
    """The detector after both supplies rose together to their minimums: up or not, and how far
    VDD/2 lies above the top tap (in VDD, so twice the tap's distance) and VDDD above the lhi tap.
    The margins are the taps' alone; the comparators' offsets are not in them."""
    table, params = read_table(Path(folder, "por_minimum.dat")), _params(folder)
    start, stop = _need(params, "win_0", "win_1")
    time = column(table, "time")
    level = {name: mean(time, column(table, name), start, stop)
             for name in ("vdd", "vddd", "ok", "lost", "mid", "top", "lhi", "iref")}
    awake = supply_started(level["ok"], level["lost"], level["vddd"], level["vdd"], 1e9 * level["iref"])
    return {"awake": [awake],
            "vdd_tap_margin_mv": [2e3 * (level["mid"] - level["top"])],
            "vddd_tap_margin_mv": [1e3 * (level["vddd"] - level["lhi"])]}


def joined_groups(table, vdd):
    """Samples at which one group's in and cm switches are both closed."""
    count = 0
    rows = zip(*(column(table, name) for name in ("pa_in", "pa_cm", "pb_in", "pb_cm", "pc_in", "pc_cm")))
    for pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm in rows:
        if any(a > vdd / 2 and b > vdd / 2 for a, b in ((pa_in, pa_cm), (pb_in, pb_cm), (pc_in, pc_cm))):
            count += 1
    return count


def ready_rises(table):
    """Indices at which READY crosses VDDD/2 going up while VDDD is above 0.5 V."""
    time, ready, vddd = column(table, "time"), column(table, "ready"), column(table, "vddd")
    return [index for index in range(1, len(time))
            if vddd[index] > 0.5 and ready[index - 1] < vddd[index] / 2 <= ready[index]]


def early_ready(table, reset_s):
    """READY rises that no full reset precedes. A full reset is PU and RST high together for
    reset_s, with EN and VDDD high from its start to the rise."""
    time, vddd = column(table, "time"), column(table, "vddd")
    pu, rst, en, vdd = (column(table, name) for name in ("pu", "rst", "en", "vdd"))
    edges = ready_rises(table)
    early = 0
    for edge in edges:
        index = edge
        while index > 0 and not (rst[index] > vdd[index] / 2 and pu[index] > vdd[index] / 2):
            if en[index] < vddd[index] / 2 or vddd[index] < 0.5:
                index = -1
                break
            index -= 1
        end = index
        while index > 0 and rst[index] > vdd[index] / 2 and pu[index] > vdd[index] / 2:
            if en[index] < vddd[index] / 2 or vddd[index] < 0.5:
                break
            index -= 1
        if end < 0 or time[end] - time[index] < reset_s:
            early += 1
    return early, len(edges)


def core_leads(table):
    """For each READY rise, the time since the core was last brought into amplify: PU high, RST
    low and group A's plate (on VIN at both ranges) high. Negative where READY came first, in
    which case the lead runs to the core's arrival after the rise, and None where the core had
    not arrived by the end of the run."""
    time, pu, rst, pa_in, vdd = (column(table, name) for name in ("time", "pu", "rst", "pa_in", "vdd"))

    def amplify(index):
        half = vdd[index] / 2
        return pu[index] > half and rst[index] < half and pa_in[index] > half

    leads = []
    for edge in ready_rises(table):
        index = edge
        if amplify(edge):
            while index > 0 and amplify(index - 1):
                index -= 1
            leads.append(time[edge] - time[index])
            continue
        while index < len(time) and not amplify(index):
            index += 1
        leads.append(time[edge] - time[index] if index < len(time) else None)
    return leads


def unforced_returns(table, lost_v, return_v):
    """Dropouts (VDDD below lost_v) counted three ways: all of them, those that began with READY
    high, and those whose return found EN_SEQ not low or FORCE_ALL not high at the first sample
    with VDDD back at return_v or above."""
    if not 0 < lost_v < return_v:
        raise MeasureError("the dropout levels must satisfy 0 < lost_v < return_v")
    vddd, ready, en_seq = (column(table, name) for name in ("vddd", "ready", "en_seq"))
    force, vdd = column(table, "force"), column(table, "vdd")
    dropouts = ready_before = unforced = 0
    up, high_at = False, None
    for index, level in enumerate(vddd):
        if level >= return_v:
            if not up and dropouts and not (en_seq[index] < level / 2 and force[index] > vdd[index] / 2):
                unforced += 1
            up, high_at = True, index
        elif up and level < lost_v:
            up = False
            dropouts += 1
            ready_before += ready[high_at] > vddd[high_at] / 2
    if dropouts and not up:
        raise MeasureError("VDDD has not returned by the end of the run")
    return dropouts, ready_before, unforced


def bench_supply_order(folder):
    table, params = read_table(Path(folder, "supply_order.dat")), _params(folder)
    reset_s, ready_expected = _need(params, "reset_s", "ready_expected")
    vdd = max(column(table, "vdd"))
    early, edges = early_ready(table, reset_s)
    if ready_expected and not edges:
        raise MeasureError("READY never rises, so the sequence did not finish")
    found = {"early_ready": [float(early)], "joined": [float(joined_groups(table, vdd))],
             "ready_edges": [float(edges)]}
    leads = core_leads(table)
    arrived = [lead for lead in leads if lead is not None]
    found["ready_ahead"] = [float(len(leads) - len(arrived) + sum(lead < 0 for lead in arrived))]
    found["core_missing"] = [float(len(leads) - len(arrived))]
    if arrived:
        found["core_lead_us"] = [1e6 * min(arrived)]
    if "dropouts" in params:
        lost_v, return_v = _need(params, "lost_v", "return_v")
        dropouts, ready_before, unforced = unforced_returns(table, lost_v, return_v)
        if dropouts != params["dropouts"]:
            raise MeasureError(f"{dropouts} dropouts found where the deck made {params['dropouts']:g}")
        found["ready_at_drop"] = [float(ready_before)]
        found["unforced_returns"] = [float(unforced)]
    return found


def bench_function(folder, name):
    """Worst envelope ratio over the instants at which READY rises and the listed strobes at which it is high."""
    table, params = read_table(Path(folder, f"{name}.dat")), _params(folder)
    threshold = _need(params, "ready_threshold")[0]
    time, out, vin, vcm, ready, x4 = (column(table, key) for key in ("time", "out", "vin", "vcm", "ready", "range"))
    instants = rising_edges(time, ready, threshold)
    if not instants:
        raise MeasureError("READY never rises")
    instants += [value for key, value in sorted(params.items()) if key.startswith("strobe")
                 if value_at(time, ready, value) > threshold]
    ratios = []
    for when in instants:
        gain = 4.0 if value_at(time, x4, when) > threshold else 1.0
        ratios.append(envelope(value_at(time, out, when), value_at(time, vin, when), value_at(time, vcm, when), gain))
    return {"envelope": [max(ratios)], "ready_count": [float(len(instants))]}


BENCHES = {
    "gain": bench_gain, "offset": bench_offset, "swing": bench_swing, "wake": bench_wake,
    "wake_pair": bench_wake_pair, "step": bench_step,
    "loop": bench_loop, "loop_reset": bench_loop, "noise": bench_noise, "hold": bench_hold,
    "iq": lambda folder: bench_supply(folder, "iq", "idd_ua", 1e6),
    "ipd": lambda folder: bench_supply(folder, "ipd", "idd_na", 1e9),
    "startup": bench_startup,
    "por_minimum": bench_por_minimum,
    "supply_order": bench_supply_order,
    "func": lambda folder: bench_function(folder, "func"),
    "func_long": lambda folder: bench_function(folder, "func_long"),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: error: {error}")
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
