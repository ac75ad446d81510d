"""Plot of a lock run: phase error per reference cycle and vtune"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table, picture):
    time, error, vtune = [], [], []
    with open(table, newline="") as handle:
        for row in csv.DictReader(handle):
            time.append(float(row["time_s"]) * 1e6)
            error.append(float(row["phase_error_ps"]))
            vtune.append(float(row["vtune_v"]))
    if not time:
        raise SystemExit(f"{table} holds no cycles")

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(time, error, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    bottom.plot(time, vtune, ".-", markersize=3, color="tab:orange")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    top.set_title("Typical corner, transistor loop, N = 24.56")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m qpll.plot_lock LOCK_CSV PICTURE")
    main(sys.argv[1], sys.argv[2])
