import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import (MeasureError, _need, _params, bench_hold, bench_loop, bench_step,  # noqa: E402
                     bench_wake, column, loop_gain, mean, read_table, unwrapped_phases)

RANGES = ((0, "x1", "tab:blue"), (1, "x4", "tab:red"))


def point_folder(bench_folder, corner, **changes):
    """A run's folder under OUT/spec/BENCH, named as signoff names it (tt_x4_1, tt_temp_85)."""
    name = "_".join([corner, *(f"{key}_{value}" for key, value in changes.items())])
    folder = Path(bench_folder, name)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


def style(axes, xlabel=None, ylabel=None):
    axes.grid(alpha=0.3, which="both")
    if xlabel:
        axes.set_xlabel(xlabel)
    if ylabel:
        axes.set_ylabel(ylabel)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# WAKE

def plot_wake(bench_folder, path, corner="tt"):
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.5, 5.6), height_ratios=[2, 2, 1])
    for x4, label, color in RANGES:
        folder = point_folder(bench_folder, corner, x4=x4)
        table, params = read_table(folder / "wake.dat"), _params(folder)
        t_enable, final_0, final_1 = _need(params, "t_enable", "final_0", "final_1")
        found = bench_wake(folder)
        time, out, vcm = (column(table, name) for name in ("time", "out", "vcm"))
        final = mean(time, out, final_0, final_1)
        band_mv = abs(final - vcm[0])
        since = [1e6 * (when - t_enable) for when in time]
        top.plot(since, out, color=color, label=f"OUT, {label}")
        middle.plot(since, [1e3 * (value - final) for value in out], color=color,
                    label=f"{label}: within 0.1% at {found['t_us'][0]:.3f} us")
        middle.axvline(found["t_us"][0], color=color, linestyle=":", linewidth=0.8)
        bottom.plot(since, column(table, "ready"), color=color, label=f"READY, {label} ({found['t_ready_us'][0]:.3f} us)")
    middle.axhspan(-band_mv, band_mv, color="0.85", label=f"0.1% band, +-{band_mv:.2f} mV")
    middle.set_ylim(-10 * band_mv, 10 * band_mv)
    top.set_xlim(-0.1, 1e6 * (final_1 - t_enable))
    style(top, ylabel="OUT (V)")
    style(middle, ylabel="OUT - final (mV)")
    style(bottom, "time from EN rising (us)", "READY (V)")
    for axes in (top, middle, bottom):
        axes.legend(loc="upper right", fontsize=7)
    save(figure, path)


# STEP

def plot_step(bench_folder, path, corner="tt"):
    folder = point_folder(bench_folder, corner)
    table, params = read_table(folder / "step.dat"), _params(folder)
    band = _need(params, "band")[0]
    settled = bench_step(folder)["t_ns"]
    time, out = column(table, "time"), column(table, "out")
    figure, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(6.5, 4.6), height_ratios=[1, 1.4])
    for index, edge in enumerate(("rise", "fall")):
        start, final_0, final_1 = _need(params, f"t_{edge}", f"{edge}_final_0", f"{edge}_final_1")
        final = mean(time, out, final_0, final_1)
        window = [(1e9 * (when - start), value) for when, value in zip(time, out) if start - 100e-9 <= when <= start + 800e-9]
        since, values = zip(*window)
        word = "VIN rising, OUT falling" if edge == "rise" else "VIN falling, OUT rising"
        axes[0][index].plot(since, values, color="tab:blue")
        axes[0][index].text(0.97, 0.9, word, transform=axes[0][index].transAxes, ha="right", va="top", fontsize=8)
        axes[1][index].plot(since, [1e3 * (value - final) for value in values], color="tab:blue")
        axes[1][index].axhspan(-1e3 * band, 1e3 * band, color="0.85", label=f"+-{1e3 * band:g} mV band")
        axes[1][index].axvline(settled[index], color="tab:red", linestyle=":", linewidth=0.8)
        axes[1][index].text(settled[index], 4.2 * 1e3 * band, f" {settled[index]:.0f} ns", color="tab:red", fontsize=8)
        style(axes[0][index])
        style(axes[1][index], "time from the input step (ns)")
    axes[1][0].set_ylim(-5e3 * band, 5e3 * band)
    axes[1][1].legend(loc="lower right", fontsize=8)
    axes[0][0].set_ylabel("OUT (V)")
    axes[1][0].set_ylabel("OUT - final (mV)")
    save(figure, path)


# LOOP GAIN

def loop_curve(folder):
    table = read_table(folder / "loop.dat")
    frequency = column(table, "frequency")
    gains = [loop_gain(complex(tv_re, tv_im), complex(ti_re, ti_im)) for tv_re, tv_im, ti_re, ti_im
             in zip(*(column(table, name) for name in ("tv_re", "tv_im", "ti_re", "ti_im")))]
    return frequency, [20 * math.log10(abs(gain)) for gain in gains], unwrapped_phases(gains)


def unity_crossing(frequency, magnitude_db):
    for index in range(1, len(frequency)):
        if magnitude_db[index - 1] > 0 >= magnitude_db[index]:
            share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
            return 10 ** (math.log10(frequency[index - 1]) + share * math.log10(frequency[index] / frequency[index - 1]))
    raise MeasureError("the loop gain never falls to one")


def plot_loop(bench_folder, path, corner="tt"):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.8))
    for x4, label, color in RANGES:
        folder = point_folder(bench_folder, corner, x4=x4)
        frequency, magnitude_db, phases = loop_curve(folder)
        margin = bench_loop(folder)["pm_deg"][0]
        crossing = unity_crossing(frequency, magnitude_db)
        top.semilogx(frequency, magnitude_db, color=color, label=f"{label}, unity at {crossing / 1e6:.2f} MHz")
        bottom.semilogx(frequency, phases, color=color, label=f"{label}, phase margin {margin:.1f} deg")
        bottom.plot([crossing, crossing], [margin - 180, -180], color=color, linewidth=2)
        bottom.plot(crossing, margin - 180, "o", color=color, markersize=4)
    top.axhline(0, color="0.4", linewidth=0.8)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.set_ylim(-270, 30)
    bottom.set_yticks(range(-270, 31, 45))
    style(top, ylabel="|T| (dB)")
    style(bottom, "frequency (Hz)", "phase of T (deg)")
    top.legend(loc="upper right", fontsize=8)
    bottom.legend(loc="lower left", fontsize=8)
    save(figure, path)


# NOISE

def plot_noise(bench_folder, path, corner="tt"):
    folder = point_folder(bench_folder, corner)
    table = read_table(folder / "noise_amplify.dat")
    total = _need(_params(folder), "amplify_v")[0]
    frequency, density = column(table, "frequency"), column(table, "onoise_spectrum")
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    axes.loglog(frequency, [1e9 * value for value in density], color="tab:blue",
                label=f"x4, amplify phase: {1e3 * total:.3f} mV rms from {frequency[0]:g} Hz to {frequency[-1] / 1e9:g} GHz")
    style(axes, "frequency (Hz)", "output noise (nV/sqrt(Hz))")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, path)


# HOLD

def plot_hold(bench_folder, path, corner="tt"):
    folder = point_folder(bench_folder, corner, temp=85)
    t_start, t_end, span = _need(_params(folder), "t_start", "t_end", "span")
    drifts = bench_hold(folder)["drift_mv"]
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    for (end, word, color), drift in zip((("low", "near VSS", "tab:blue"), ("high", "near VDD", "tab:red")), drifts):
        table = read_table(folder / f"hold_{end}.dat")
        time, out, vcm = (column(table, name) for name in ("time", "out", "vcm"))
        held = mean(time, out, t_start, t_start + span) - mean(time, vcm, t_start, t_start + span)
        window = [(1e3 * (when - t_start), 1e3 * (o - c - held)) for when, o, c in zip(time, out, vcm) if t_start <= when <= t_end + span]
        since, moved = zip(*window)
        axes.plot(since, moved, color=color, label=f"OUT {word} ({held:+.3f} V from VCM), {drift:+.2f} mV in 1 ms")
    style(axes, "time in hold (ms)", "OUT - VCM, change (mV)")
    axes.legend(loc="lower left", fontsize=8)
    save(figure, path)


PLOTS = {"wake": plot_wake, "step": plot_step, "loop": plot_loop, "noise": plot_noise, "hold": plot_hold}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: plot_datasheet.py {{{'|'.join(PLOTS)}}} BENCH_FOLDER OUT_PNG", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except MeasureError as error:
        print(f"plot_datasheet.py {argv[1]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
