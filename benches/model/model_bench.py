import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from measure import (MeasureError, _need, _params, bench_gain, column, loop_gain, mean,  # noqa: E402
                     phase_margin, read_table, settling_time, step_settling_ns, value_at)

MODEL = ROOT / "model" / "segue_drive.sv"
STEP_BENCH = ROOT / "benches" / "model" / "step_tb.sv"

# Decks of the parameters and the transistor step, each run in a folder of its own
DECKS = {
    "loop": (ROOT / "benches/model/model_loop.sp", {}),
    "slew": (ROOT / "benches/model/model_slew.sp", {}),
    "start": (ROOT / "benches/model/model_start.sp", {}),
    "gain_x1": (ROOT / "benches/gain.sp", {"x4": "0"}),
    "gain_x4": (ROOT / "benches/gain.sp", {"x4": "1"}),
    "step": (ROOT / "benches/step.sp", {}),
}
OUTPUTS = {"loop": ["loop_amp.dat", "loop_low.dat", "loop_high.dat", "loop_cx.dat"], "slew": ["slew.dat"], "start": ["start.dat"],
           "gain_x1": ["gain.dat"], "gain_x4": ["gain.dat"], "step": ["step.dat"]}

BIAS_SHARE = 0.05       # the bias has started once the supply current stays within 5% of its final value
BETA_FREQUENCY = 1e5    # the feedback factor is read where the DC element on FG is open
SLEW_WIDTH = 10e-9      # slope taken over 10 ns, the input's edge

# Loop fit: from a third to three times the crossing, the second pole searched from the crossing
# up to 100 times it, the delay from 0 to 20 ns in 0.1 ns steps
FIT_BAND = 3.0
FIT_SPAN = 100.0
FIT_POLES = 300
FIT_DELAY_MAX = 20e-9
FIT_DELAYS = 200


# FITS

def unity_crossing(frequencies, gains):
    """Frequency at which the loop gain's magnitude first falls through one, on a log scale."""
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            return math.exp(math.log(frequencies[index - 1])
                            + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    raise MeasureError("the loop gain never falls to one")


def fit_points(frequencies, gains, crossing_hz):
    points = [(frequency, gain) for frequency, gain in zip(frequencies, gains)
              if crossing_hz / FIT_BAND <= frequency <= crossing_hz * FIT_BAND]
    if len(points) < 8:
        raise MeasureError("too few points of the loop gain about its crossing")
    return points


def fit_error(points, loop_dc, first, second, delay):
    """Squared log error, magnitude and phase, of a two-pole loop with a delay against the points."""
    error = 0.0
    for frequency, gain in points:
        model = loop_dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        model *= cmath.exp(-2j * math.pi * frequency * delay)
        error += abs(cmath.log(model / gain)) ** 2
    return error


def loop_fit(frequencies, gains, beta, crossing_hz):
    """Amplifier GBW, second pole and delay of the loop beta a0 / ((1 + s/w1)(1 + s/w2)) exp(-s td)
    that best fits the measured loop gain over FIT_BAND about its crossing, in log magnitude and phase."""
    if not 0 < beta < 1:
        raise MeasureError(f"the feedback factor {beta:g} is not between 0 and 1")
    loop_dc = abs(gains[0])
    points = fit_points(frequencies, gains, crossing_hz)
    best = None
    for step in range(FIT_POLES + 1):
        second = crossing_hz * (FIT_SPAN ** (step / FIT_POLES))
        gbw = gbw_at(crossing_hz, second, beta)
        first = beta * gbw / loop_dc
        for tenth in range(FIT_DELAYS + 1):
            delay = FIT_DELAY_MAX * tenth / FIT_DELAYS
            error = fit_error(points, loop_dc, first, second, delay)
            if best is None or error < best[0]:
                best = (error, gbw, second, delay)
    _, gbw, second, delay = best
    if second >= crossing_hz * FIT_SPAN or delay >= FIT_DELAY_MAX:
        raise MeasureError("the loop fit ends at the edge of its search")
    return gbw, second, delay


def pole_fit(frequencies, gains, beta, gbw, delay, centre_hz):
    """Second pole that best fits the loop gain with the amplifier's GBW and delay held, searched
    from a tenth to ten times centre_hz. A pole above that range no longer shapes the loop at
    its crossing, so it is held at the top of the range."""
    loop_dc = abs(gains[0])
    points = fit_points(frequencies, gains, unity_crossing(frequencies, gains))
    first = beta * gbw / loop_dc
    best = None
    for step in range(FIT_POLES + 1):
        second = centre_hz * 10.0 ** (2.0 * step / FIT_POLES - 1.0)
        error = fit_error(points, loop_dc, first, second, delay)
        if best is None or error < best[0]:
            best = (error, second)
    if best[1] <= centre_hz / 10.0:
        raise MeasureError("the pole fit ends at the low edge of its search")
    return best[1]


def gbw_at(crossing_hz, second_hz, beta):
    """Amplifier GBW that puts the loop's crossing at crossing_hz, with the second pole given."""
    return crossing_hz * math.hypot(1.0, crossing_hz / second_hz) / beta


def steepest(times, values, start, stop, width):
    """Largest rise and largest fall of a signal over any span of the given width, in units a second."""
    if width <= 0:
        raise MeasureError("the slope width must be positive")
    if start < times[0] or stop > times[-1] or stop - start <= width:
        raise MeasureError(f"the window {start:g} to {stop:g} does not fit the run")
    rise, fall = 0.0, 0.0
    for time in times:
        if start <= time <= stop - width:
            slope = (value_at(times, values, time + width) - value_at(times, values, time)) / width
            rise, fall = max(rise, slope), max(fall, -slope)
    return rise, fall


def start_time(times, values, start, window, share):
    """Time from start until the signal stays within share of its mean over the window."""
    final = mean(times, values, *window)
    if final <= 0:
        raise MeasureError("the settled supply current is not positive")
    return settling_time(times, values, start, final, share * final, window[0])


def closed_gain(folder):
    """The gain deck's closed-loop gain, from its error against the nominal ratio."""
    ratio = _need(_params(folder), "gain")[0]
    return ratio * (1.0 + bench_gain(folder)["err_pct"][0] / 100.0)


def loop_table(path, with_beta):
    table = read_table(path)
    frequency = column(table, "frequency")
    tv = [complex(re, im) for re, im in zip(column(table, "tv_re"), column(table, "tv_im"))]
    ti = [complex(re, im) for re, im in zip(column(table, "ti_re"), column(table, "ti_im"))]
    gains = [loop_gain(v, i) for v, i in zip(tv, ti)]
    if not with_beta:
        return frequency, gains, None
    beta = [complex(re, im) for re, im in zip(column(table, "beta_re"), column(table, "beta_im"))]
    return frequency, gains, beta


def fit(folders):
    """The model's parameters from the folders of the parameter decks."""
    found = {}

    # LOOP
    frequency, gains, beta_curve = loop_table(Path(folders["loop"], "loop_amp.dat"), True)
    if not frequency[0] <= BETA_FREQUENCY <= frequency[-1]:
        raise MeasureError("the loop run does not reach the feedback factor's frequency")
    beta = abs(value_at(frequency, beta_curve, BETA_FREQUENCY))
    loop_dc = abs(gains[0])
    crossing = unity_crossing(frequency, gains)
    if phase_margin(frequency, gains) <= 0:
        raise MeasureError("the loop is unstable in amplify")
    found["a0"] = loop_dc / beta
    found["gbw_hz"], found["f2_hz"], found["delay"] = loop_fit(frequency, gains, beta, crossing)
    for side in ("low", "high"):
        frequency_side, gains_side, _ = loop_table(Path(folders["loop"], f"loop_{side}.dat"), False)
        found[f"f2_{side}_hz"] = pole_fit(frequency_side, gains_side, beta, found["gbw_hz"], found["delay"],
                                          found["f2_hz"])
    frequency_cx, gains_cx, _ = loop_table(Path(folders["loop"], "loop_cx.dat"), False)
    found["gbw_cx_hz"] = gbw_at(unity_crossing(frequency_cx, gains_cx), found["f2_hz"], beta)

    # CAPACITORS
    # The closed-loop gains hold the loop's finite gain, which comes off here.
    ratio_x1 = closed_gain(folders["gain_x1"]) * (1.0 + 1.0 / loop_dc)
    ratio_x4 = closed_gain(folders["gain_x4"]) * (1.0 + 1.0 / loop_dc)
    if not 0 < ratio_x1 < ratio_x4:
        raise MeasureError(f"the capacitor ratios {ratio_x1:g} (x1) and {ratio_x4:g} (x4) are not in order")
    found["c_a"] = ratio_x1
    # B and C switch together; they are split in their drawn ratio of one unit to two.
    found["c_b"] = (ratio_x4 - ratio_x1) / 3.0
    found["c_c"] = 2.0 * (ratio_x4 - ratio_x1) / 3.0
    found["c_par"] = 1.0 / beta - 1.0 - ratio_x4
    if found["c_par"] < 0:
        raise MeasureError(f"the feedback factor {beta:g} leaves FG a negative parasitic")

    # SLEW AND CLIPPING
    table, params = read_table(Path(folders["slew"], "slew.dat")), _params(folders["slew"])
    time, out = column(table, "time"), column(table, "out")
    found["slew_rise"] = steepest(time, out, *_need(params, "rise_0", "rise_1"), SLEW_WIDTH)[0]
    found["slew_fall"] = steepest(time, out, *_need(params, "fall_0", "fall_1"), SLEW_WIDTH)[1]
    found["out_high"] = mean(time, out, *_need(params, "high_0", "high_1"))
    found["out_low"] = mean(time, out, *_need(params, "low_0", "low_1"))
    if not found["out_low"] < found["out_high"]:
        raise MeasureError("the clipping levels are not in order")

    # BIAS START AND OFFSET
    table, params = read_table(Path(folders["start"], "start.dat")), _params(folders["start"])
    time, out, vcm, idd = (column(table, name) for name in ("time", "out", "vcm", "idd"))
    t_on, bias_0, bias_1, win_0, win_1 = _need(params, "t_on", "bias_0", "bias_1", "win_0", "win_1")
    # A first-order start reaches 5% of its final value after three time constants.
    found["tau_bias"] = start_time(time, idd, t_on, (bias_0, bias_1), BIAS_SHARE) / math.log(1.0 / BIAS_SHARE)
    if found["tau_bias"] <= 0:
        raise MeasureError("the supply current is settled from the start, so the bias start can't be fitted")
    found["vos"] = mean(time, out, win_0, win_1) - mean(time, vcm, win_0, win_1)
    return found


def agreement_pct(model_ns, transistor_ns):
    """The model's settling time against the transistors', each the slower of its two edges."""
    if len(model_ns) != 2 or len(transistor_ns) != 2 or min(transistor_ns) <= 0:
        raise MeasureError("each step needs two edges, and a transistor edge settled at once")
    return 100.0 * (max(model_ns) / max(transistor_ns) - 1.0)


# RUNS

def write_deck(template, folder, header, netlist, values):
    """The deck with signoff's models and cells in place of the project's fixture include."""
    lines = template.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}",
            f".include {ROOT / 'benches/lib/core_ls.sp'}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = (template.parent / words[1]).resolve()
            if target.name != "core_fixture.sp":
                deck.append(f".include {target}")
            continue
        match = re.match(r"\.param (\w+)=", line)
        if match and match.group(1) in values:
            line = f".param {match.group(1)}={values[match.group(1)]}"
        deck.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def run(command, folder, log, timeout):
    with open(folder / log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited {result.returncode} in {folder}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "FATAL"):
        if marker in text:
            raise MeasureError(f"{folder / log} reports '{marker}'")


def write_params(path, found, corner):
    lines = [f"# segue-drive model parameters at {corner}, written by benches/model/model_bench.py"
             " and copied to model/params by make model-params"]
    lines += [f"{name} {found[name]:.6e}" for name in sorted(found)]
    path.write_text("\n".join(lines) + "\n")


def simulate(work, header, netlist):
    folders = {}
    for name, (template, values) in DECKS.items():
        folders[name] = work / name
        write_deck(template, folders[name], header, netlist, values)
        run(["ngspice", "-b", "run.sp"], folders[name], "run.log", 1800)
        for output in OUTPUTS[name]:
            if not (folders[name] / output).is_file():
                raise MeasureError(f"{name} wrote no {output}")
    return folders


def compare(work, folders, corner, vdd):
    found = fit(folders)
    params = work.resolve() / "model_params.txt"
    write_params(params, found, corner)

    model = work / "model_step"
    model.mkdir(exist_ok=True)
    run(["iverilog", "-g2012", "-o", "step.vvp", str(STEP_BENCH), str(MODEL)], model, "build.log", 120)
    run(["vvp", "-n", "step.vvp", f"+model_params={params}", f"+vdd={vdd}", "+out=step.dat"], model, "run.log", 300)

    step_params = _params(folders["step"])
    transistor_ns = step_settling_ns(read_table(folders["step"] / "step.dat"), step_params)
    model_ns = step_settling_ns(read_table(model / "step.dat"), step_params)
    return found, transistor_ns, model_ns, agreement_pct(model_ns, transistor_ns)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            print(f"model_bench.py: error: {name} is not set")
            return 1
    work = Path(os.environ["SIGNOFF_DIR"])
    try:
        folders = simulate(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        found, transistor_ns, model_ns, error = compare(work, folders, os.environ["SIGNOFF_CORNER"],
                                                        os.environ["SIGNOFF_VDD"])
    except (MeasureError, subprocess.TimeoutExpired, OSError) as problem:
        print(f"model_bench.py: error: {problem}")
        return 1

    for name in sorted(found):
        print(f"{name} = {found[name]:.6g}")
    for value in transistor_ns:
        print(f"transistor_ns = {value:.6g}")
    for value in model_ns:
        print(f"model_ns = {value:.6g}")
    print(f"settle_ns = {max(model_ns):.6g}")
    print(f"settle_err_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
