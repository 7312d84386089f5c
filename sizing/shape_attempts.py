#!/usr/bin/env python3
# ==============================================================================
# shape_attempts.py          Two attempts on aaf4's shape, on the single-pole model
# ==============================================================================
"""Print the figures of two attempts on the row butterworth_shape of aaf4.

Both run on the single-pole op-amps of sizing/ladder.py (GBW_CASES, fast_hot
to slow_cold) with the committed network, and judge the worst deviation from
a fourth-order Butterworth with the same cutoff over 0.1 to 2 fc.

series   A resistor in series with every integrating capacitor, the same in
         all eight, to cancel the op-amps' phase lag. For each value it
         prints how far apart the fast_hot and slow_cold curves lie, which no
         fixed network can bring under half of itself, and each end's worst.

shunt    Equal noise gains: a resistor across the summing nodes of each
         integrator whose summing node carries less conductance than the
         most loaded one, so that all four integrators stretch their time
         constants alike as the gain-bandwidth moves. The whole-unit
         corrections are searched again with the shunts in place, and the
         noise is computed as in ladder.py's budget.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ladder  # noqa: E402

RATIO = np.logspace(-1, math.log10(2), 131)


def network(correction=None):
    exact = ladder.prototype_resistors()
    unit, counts = ladder.units(exact, correction=ladder.CORRECTION if correction is None else correction)
    return unit, ladder.rounded_resistors(unit, counts)


def series(values_kohm):
    _, built = network()
    slow, fast = ladder.GBW_CASES[0], ladder.GBW_CASES[-1]
    print("series resistor with each integrating capacitor (single-pole model, committed network)")
    print(f"{'kohm':>6s} {'spread dB':>10s} {'fast_hot dB':>12s} {'slow_cold dB':>13s}")
    for value in values_kohm:
        d_slow = ladder.shape_curve(built, slow, RATIO, rz=1e3 * value)
        d_fast = ladder.shape_curve(built, fast, RATIO, rz=1e3 * value)
        print(f"{value:6.1f} {np.max(np.abs(d_slow - d_fast)):10.3f} {np.max(np.abs(d_slow)):12.3f} "
              f"{np.max(np.abs(d_fast)):13.3f}")


def noise_gains(resistors, shunt=None):
    """Conductance at each summing node over w0 C."""
    w0c = 2 * math.pi * ladder.F0 * ladder.C_CENTRE
    gains = []
    for k in range(1, 5):
        total = sum(1 / resistors[name] for name, _, to, *_ in ladder.BRANCHES if to == k)
        gains.append((total + (shunt or {}).get(k, 0.0)) / w0c)
    return gains


def shunt_attempt(ib):
    _, built = network()
    gains = noise_gains(built)
    top = max(gains)
    w0c = 2 * math.pi * ladder.F0 * ladder.C_CENTRE
    shunt = {k: (top - g) * w0c for k, g in enumerate(gains, start=1) if top - g > 0.05}
    print("equal noise gains by shunts across the summing nodes (single-pole model)")
    print("  noise gains without: " + ", ".join(f"{g:.2f}" for g in gains))
    print("  shunts: " + ", ".join(f"integrator {k} {2 / g / 1e3:.1f} kohm across the pair" for k, g in shunt.items()))
    correction, worst = ladder.fit_corrections(ladder.CORRECTION, shunt=shunt)
    unit, fitted = network(correction)
    print(f"  corrections searched again: {correction}")
    print(f"  worst deviation over the four cases: {worst:.3f} dB")
    res, ops = ladder.noise_budget(fitted, ib, shunt=shunt)
    total = math.sqrt(res ** 2 + sum(v ** 2 for v in ops))
    print(f"  noise at ib = {ib * 1e6:.3g} uA: resistors {res * 1e6:.1f} uVrms, op-amps "
          f"{math.sqrt(sum(v ** 2 for v in ops)) * 1e6:.1f} uVrms, total {total * 1e6:.1f} uVrms")
    res0, ops0 = ladder.noise_budget(built, ib)
    print(f"  without the shunts: total {math.sqrt(res0 ** 2 + sum(v ** 2 for v in ops0)) * 1e6:.1f} uVrms")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("attempt", choices=["series", "shunt"])
    parser.add_argument("--ib", type=float, default=5e-6 * 2 / 3, help="op-amp bias current for the noise, A")
    args = parser.parse_args(argv)
    if args.attempt == "series":
        series([0, 1, 2, 3, 4, 5])
    else:
        shunt_attempt(args.ib)
    return 0


if __name__ == "__main__":
    sys.exit(main())
