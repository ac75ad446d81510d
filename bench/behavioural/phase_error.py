#!/usr/bin/env python3
"""Phase error per reference cycle of the behavioural loop."""
import sys

import numpy as np


def rising_edges(time, voltage, threshold):
    above = voltage >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "loop_edges.txt"
    threshold = float(sys.argv[2]) if len(sys.argv) > 2 else 0.6
    last = 20

    # Read the divider, DTC output and vtune columns
    print(f"reading {path}")
    data = np.loadtxt(path)
    time = data[:, 0]
    divider = rising_edges(time, data[:, 1], threshold)
    reference = rising_edges(time, data[:, 3], threshold)
    vtune = data[:, 5]
    print(f"{len(reference)} DTC edges, {len(divider)} divider edges")

    # Pair every DTC edge with the nearest divider edge
    errors = []
    for edge in reference:
        if len(divider) == 0:
            break
        nearest = divider[np.argmin(np.abs(divider - edge))]
        errors.append((edge, nearest - edge))

    # Print the error of each cycle
    for edge, error in errors:
        vt = np.interp(edge, time, vtune)
        print(f"t = {edge * 1e9:8.2f} ns  error = {error * 1e12:9.2f} ps  vtune = {vt:.5f} V")

    # Summarize the last cycles
    tail = np.array([error for _, error in errors[-last:]]) * 1e12
    print(f"last {len(tail)} cycles: mean = {tail.mean():.2f} ps, "
          f"min = {tail.min():.2f} ps, max = {tail.max():.2f} ps, "
          f"peak to peak = {tail.max() - tail.min():.2f} ps, rms about mean = {tail.std():.2f} ps")
    print(f"phase_error_mean_ps = {tail.mean():.3f}")
    print(f"phase_error_pp_ps = {tail.max() - tail.min():.3f}")


if __name__ == "__main__":
    main()
