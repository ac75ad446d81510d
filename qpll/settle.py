"""Settling of the linear loop after a reference phase step

The loop gain is that of the architecture's filter: pump current Icp into R1 + C1 in parallel with
C2, then R3 into C3 at the oscillator's vtune, and the oscillator's gain KVCO divided by N:

    G(s) = Icp / (2 pi) * Z(s) * 2 pi KVCO / (N s)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) / (1 + s R3 C3)

A reference step of dt0 seconds moves the divider edge by y(t) = dt0 * step response of G / (1 + G);
the phase error is dt0 - y and the oscillator's fractional frequency error is dy/dt. The loop bench
judges lock by the mean frequency of a 20-cycle window, taken as the least-squares slope of y over it.
This is a linear estimate: it carries no pump mismatch, converter error or oscillator creep.
"""

import argparse
from dataclasses import dataclass

import numpy as np
from scipy import signal


@dataclass
class Loop:
    icp: float = 200e-6
    r1: float = 8.2e3
    c1: float = 40e-12
    c2: float = 0.5e-12
    r3: float = 1e3
    c3: float = 1.3e-12
    kvco: float = 169e6
    n: float = 24.56

    def closed(self):
        """Numerator and denominator of G / (1 + G)."""
        zero = np.array([self.r1 * self.c1, 1.0])
        pole = np.polymul([self.c1 + self.c2, 0.0], [self.r1 * self.c1 * self.c2 / (self.c1 + self.c2), 1.0])
        pole = np.polymul(pole, [self.r3 * self.c3, 1.0])
        numerator = self.icp * self.kvco / self.n * zero
        denominator = np.polymul(pole, [1.0, 0.0])
        return numerator, np.polyadd(denominator, numerator)


def step_response(loop, dt0=50e-12, length=1.5e-6, points=150001):
    """Time, phase error (s) and the divider edge's shift y (s) after a reference step of dt0."""
    time = np.linspace(0.0, length, points)
    _, response = signal.step(loop.closed(), T=time)
    shift = dt0 * response
    return time, dt0 - shift, shift


def window_ppm(time, shift, end, window=20 / 125e6):
    """Mean frequency error (ppm) of the window ending at end: least-squares slope of the shift."""
    inside = (time >= end - window) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError("the window holds fewer than three points")
    return float(np.polyfit(time[inside], shift[inside], 1)[0] * 1e6)


def settle_time(loop, bound_ppm=10.0, dt0=50e-12, length=1.5e-6, window=20 / 125e6):
    """First window end after which every later window stays within bound_ppm."""
    time, _, shift = step_response(loop, dt0, length)
    ends = np.arange(window, length, 5e-9)
    ppm = np.array([window_ppm(time, shift, end, window) for end in ends])
    outside = np.nonzero(np.abs(ppm) > bound_ppm)[0]
    if outside.size == 0:
        return float(ends[0])
    if outside[-1] == ends.size - 1:
        raise ValueError(f"still outside {bound_ppm} ppm at {length * 1e6:.2f} us")
    return float(ends[outside[-1] + 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kvco", type=float, nargs="+", default=[150e6, 169e6, 200e6])
    parser.add_argument("--bound", type=float, nargs="+", default=[10.0, 6.0])
    arguments = parser.parse_args()
    for kvco in arguments.kvco:
        loop = Loop(kvco=kvco)
        times = ", ".join(f"{bound:g} ppm after {settle_time(loop, bound) * 1e9:.0f} ns"
                          for bound in arguments.bound)
        print(f"KVCO {kvco / 1e6:.0f} MHz/V: {times}")


if __name__ == "__main__":
    main()
