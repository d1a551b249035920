import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import column, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_func.py FUNC_DAT OUT_PNG", file=sys.stderr)
        return 2
    table = read_table(argv[1])
    time = [value * 1e6 for value in column(table, "time")]
    out, vin, vcm = column(table, "out"), column(table, "vin"), column(table, "vcm")
    ready, x4 = column(table, "ready"), column(table, "range")
    threshold = max(ready) / 2
    ideal = [c - (4.0 if r > threshold else 1.0) * (i - c) for i, c, r in zip(vin, vcm, x4)]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    top.plot(time, out, label="OUT")
    top.plot(time, ideal, "--", linewidth=0.8, label="ideal (from VIN, VCM and RANGE)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, ready, color="tab:green", label="READY")
    bottom.plot(time, x4, color="tab:red", linewidth=0.8, label="RANGE")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.suptitle("segue-drive at tt: wake at x1, range change to x4", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
