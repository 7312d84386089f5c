#!/usr/bin/env python3
# ==============================================================================
# ladder.py                  aaf4 integrator network from the LC ladder
# ==============================================================================
"""Resistors of aaf4 from the doubly terminated fourth-order Butterworth ladder.

The prototype is Rs, C1, L2, C3, L4, RL with g = 0.7654, 1.8478, 1.8478, 0.7654
and Rs = RL = 1. With the inductor currents scaled to voltages (V2 = R I2,
V4 = R I4) and time in units of 1/w0 its state equations are

    g1 dV1/dt = Vi - V1 - V2        (Rs is the self term of V1)
    g2 dV2/dt = V1 - V3
    g3 dV3/dt = V2 - V4
    g4 dV4/dt = V3 - V4             (RL is the self term of V4)

and the output is V4, half of Vi at DC. Each equation is one inverting
active-RC integrator, R_k C = g_k / w0, so every term comes in through R_k.
A plus term is a crossed pair of wires, a minus term a straight one. The input
term is doubled (its resistor halved) so that the passband gain is 0 dB.

All eight integrating capacitors are the trimcap cell, so the resistors are
computed for its capacitance at the centre code. The 1 kohm source is part of
the input resistor R1 / 2, so the unit is chosen with half a unit equal to
the source: R1 is an odd number of units, the on-chip input resistor one half
unit less than half of R1.

Run it with no arguments to print the network, its ideal response and the
budgets that set the op-amp current; --netlist writes cells/aafnet4.spice.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Prototype and targets
# ------------------------------------------------------------------------------

G = (0.7654, 1.8478, 1.8478, 0.7654)
F0 = 250e3                      # Hz, the cutoff
RSRC = 1e3                      # ohm, the source resistance on each input pin

# Trim capacitor at the centre code 3 (14 fixed, 1 and 2 Cu on) at typ, as the
# model bench fitted it on the extracted trimcap in run ci-a92f6bd: fixed
# 7.519 pF, bit 0 0.5236 pF, bit 1 1.0464 pF. The passive corners then need
# the same relative trim on both sides of code 3: at wcs the product R C(0)
# is 9.183 pF times the typical R, at bcs R C(7) is 8.981 pF times it, and
# their geometric mean 9.081 pF lies at code 3.
C_CENTRE = 7.519e-12 + 0.5236e-12 + 1.0464e-12

# State scaling. Any state may be scaled without changing the response, so
# V1 runs at about 0.4 and V2, V3 above the output. That evens out the
# conductance at the four summing nodes, which sets how far each op-amp's
# finite gain-bandwidth stretches its integrator's time constant, and so the
# shape moves with the op-amps' gain-bandwidth over the corners (7 to 10 MHz)
# only 60 % as much, for 0.46 V of swing and 5 % more noise. The factors are
# set where all nine resistors come out in whole units: V1 by rd1 = 27 and
# rin1 = 34.5 units, V3 by r43 = 45 units, V2 by r21 = 20 units.
RD1_UNITS = 27
SCALING = {"in": 1.0, "v1": 27 / 69, "v2": 27 / 69 * 27 * (1 + math.sqrt(2)) / 20, "v3": 45 / 27, "v4": 1.0}

# Whole units added to each branch for the op-amps' finite gain-bandwidth
# and the network's wiring. They are chosen on single-pole op-amps (second
# pole at the unity-gain frequency) whose gain-bandwidth, fitted corner by
# corner, gives the peaking and the deviations at 0.5 and 2 fc of the
# extracted aaf4 within 0.01 dB: 5.15 MHz at fast_hot, 6.15 at typ, 6.5 at
# fast_cold and 7.85 at slow_cold. The response then keeps within 0.3 dB of
# a Butterworth at 0.5 and 1 fc at all four; at 2 fc it reads -0.23 dB at
# fast_hot and +0.31 dB at slow_cold, just over.
CORRECTION = {"rin1": 2, "rd1": 2, "rf12": 6, "r21": -1, "r23": 10, "r32": 2, "r34": 2, "r43": 1, "rd4": -4}
GBW_CASES = ((5.15e6, 5.15e6), (6.15e6, 6.15e6), (6.5e6, 6.5e6), (7.85e6, 7.85e6))

# The op-amps' gain-bandwidth and the summing-node parasitics move the drawn
# filter's cutoff at a given code. This factor scales every resistor so that
# the passive corners sit as far from both ends of the trim range; it is
# measured on the extracted aaf4 and stated with its run in cells/aafnet4.spice.
SCALE = 0.939

# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
# Each branch: name, source (a state or "in"), integrator it feeds, sign of
# its term, prototype resistance as a multiple of R_k / g_k, and why.

BRANCHES = [
    # name   from   to  sign  weight  reason
    ("rin1", "in",  1,  +1,   0.5,    "input, doubled term for 0 dB; the 1 kohm source is the half unit that completes it"),
    ("rd1",  "v1",  1,  -1,   1.0,    "self term of V1: the source termination Rs"),
    ("rf12", "v2",  1,  -1,   1.0,    "V2 back into integrator 1 (current of L2 out of C1)"),
    ("r21",  "v1",  2,  +1,   1.0,    "V1 into integrator 2 (voltage across L2)"),
    ("r23",  "v3",  2,  -1,   1.0,    "V3 back into integrator 2"),
    ("r32",  "v2",  3,  +1,   1.0,    "V2 into integrator 3 (current of L2 into C3)"),
    ("r34",  "v4",  3,  -1,   1.0,    "V4 back into integrator 3 (current of L4 out of C3)"),
    ("r43",  "v3",  4,  +1,   1.0,    "V3 into integrator 4 (voltage across L4)"),
    ("rd4",  "v4",  4,  -1,   1.0,    "self term of V4: the load termination RL"),
]

STATES = ("v1", "v2", "v3", "v4")


def prototype_resistors(c=C_CENTRE, scale=SCALE, scaling=SCALING):
    """Exact resistance of each branch in ohm, the source included in rin1.

    With V_k scaled by a_k, a term of V_j into integrator k comes in through
    R_k a_j / a_k.
    """
    w0 = 2 * math.pi * F0
    return {name: scale * weight * G[to - 1] / (w0 * c) * scaling[source] / scaling[f"v{to}"]
            for name, source, to, _, weight, _ in BRANCHES}


def units(exact=None, correction=CORRECTION):
    """Unit resistance and whole unit counts; rin1 counts on-chip units only.

    The unit is rd1 over RD1_UNITS, near 2 kohm, so that the source and 27
    units make rin1.
    """
    exact = exact or prototype_resistors()
    unit = exact["rd1"] / RD1_UNITS
    counts = {name: round((value - (RSRC if name == "rin1" else 0.0)) / unit) for name, value in exact.items()}
    for name, extra in (correction or {}).items():
        counts[name] += extra
    return unit, counts


def rounded_resistors(unit, counts):
    """Resistance of each branch as built, the source included in rin1."""
    return {name: count * unit + (RSRC if name == "rin1" else 0.0) for name, count in counts.items()}


# ------------------------------------------------------------------------------
# Half-circuit analysis
# ------------------------------------------------------------------------------
# One side of the fully differential network, where a crossed wire is a sign:
# it brings the other side's -V_j to the summing node. Integrator k has its
# summing node x_k and output V_k. With an op-amp of gain A(s), V_k = -A x_k;
# KCL at x_k sums the branch currents (u_j - x_k) / R with u_j = V_j straight
# and -V_j crossed, the capacitor's s C (V_k - x_k) and any injected noise
# current. Taking a crossed wire as +V_j would give the same magnitude from
# poles mirrored into the right half-plane, which parasitic phase then moves
# the wrong way.

def solve(freq, resistors, c=C_CENTRE, gbw=None, inject=None, state="v4"):
    """Output V4, or another state, for 1 V at the input, or for a unit injection.

    inject = ("i", k): 1 A into summing node k, input grounded.
    inject = ("e", k): 1 V in series with the non-inverting input of op-amp k.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    out = np.empty(len(freq), dtype=complex)
    for n, f in enumerate(freq):
        s = 2j * math.pi * f
        if gbw is None:
            gain = np.inf
        else:
            unity, second = gbw if isinstance(gbw, tuple) else (gbw, None)
            gain = 2 * math.pi * unity / s / (1 if second is None else 1 + s / (2 * math.pi * second))
        # unknowns: V1..V4, x1..x4
        a = np.zeros((8, 8), dtype=complex)
        b = np.zeros(8, dtype=complex)
        for name, source, to, sign, _, _ in BRANCHES:
            k = to - 1
            g = 1 / resistors[name]
            a[k, 4 + k] -= g
            if source == "in":
                if inject is None:
                    b[k] += sign * g
            else:
                a[k, STATES.index(source)] -= sign * g
        for k in range(4):
            a[k, k] += s * c
            a[k, 4 + k] -= s * c
            # op-amp: x_k = e_k - V_k / A
            a[4 + k, 4 + k] = 1
            if np.isfinite(gain):
                a[4 + k, k] = 1 / gain
        if inject is not None:
            kind, k = inject
            if kind == "i":
                b[k - 1] -= 1
            else:
                b[4 + k - 1] = 1
        out[n] = np.linalg.solve(a, b)[STATES.index(state)]
    return out


def butterworth(freq, fc):
    return 1 / np.sqrt(1 + (np.asarray(freq) / fc) ** 8)


def cutoff(freq, gain):
    """-3 dB frequency of a low-pass magnitude, by log interpolation."""
    level = np.abs(gain) / np.abs(gain[0])
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point in the range")
    i = below[0]
    x0, x1 = math.log(freq[i - 1]), math.log(freq[i])
    y0, y1 = 20 * math.log10(level[i - 1]), 20 * math.log10(level[i])
    return math.exp(x0 + (-10 * math.log10(2) - y0) * (x1 - x0) / (y1 - y0))


def deviation_db(freq, gain, fc, dc=None):
    """Response in dB less that of a fourth-order Butterworth at fc.

    The response is taken relative to dc, or to its own first point.
    """
    level = np.abs(gain) / (np.abs(gain[0]) if dc is None else abs(dc))
    return 20 * np.log10(level) - 20 * np.log10(butterworth(freq, fc))


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

KT = 1.380649e-23 * 300.15

# Op-amp input noise measured in run ci-a92f6bd at typ with ib = 5 uA: 15.4
# nV/rtHz white, flicker corner 24.7 kHz. In weak inversion the white part goes
# as 1 / sqrt(ib); the input-referred flicker voltage does not depend on ib,
# so its corner moves with ib.
OPAMP_WHITE_5UA = 15.4e-9
OPAMP_CORNER_5UA = 24.7e3


def opamp_density(freq, ib):
    white = OPAMP_WHITE_5UA * math.sqrt(5e-6 / ib)
    corner = OPAMP_CORNER_5UA * ib / 5e-6
    return white * np.sqrt(1 + corner / np.asarray(freq))


def noise_budget(resistors, ib, c=C_CENTRE):
    """Integrated differential output noise, 1 kHz to 1 MHz, in V rms: (resistors, [op-amps])."""
    freq = np.logspace(3, 6, 301)
    res_power = np.zeros(len(freq))
    for name, _, to, _, _, _ in BRANCHES:
        z = solve(freq, resistors, c, inject=("i", to))
        # both halves of the resistor, each 4kT/R into a virtual ground (the
        # source in series with rin1 adds its 4kT RSRC to the same current);
        # the differential output of a one-sided injection is the half-circuit
        # transimpedance
        res_power += 2 * 4 * KT / resistors[name] * np.abs(z) ** 2
    op_power = []
    for k in range(1, 5):
        t = solve(freq, resistors, c, inject=("e", k))
        # a differential input source e is e/2 on each half, so the output is t e
        op_power.append(np.abs(t) ** 2 * opamp_density(freq, ib) ** 2)

    def rms(power):
        return math.sqrt(np.trapezoid(power, freq) if hasattr(np, "trapezoid") else np.trapz(power, freq))
    return rms(res_power), [rms(p) for p in op_power]


def swing_and_current(resistors, c=C_CENTRE, vin_peak=0.25, cload=2e-12):
    """Peak half-circuit swing and output current of each integrator, 1 kHz to 1 MHz.

    vin_peak is one side's amplitude, 0.25 V for 1 Vppd differential. Each output
    drives its capacitor and every resistor it feeds, all into virtual grounds;
    the last one also drives the load.
    """
    freq = np.logspace(3, 6, 301)
    s = 2j * math.pi * freq
    rows = []
    for k, state in enumerate(STATES, start=1):
        v = solve_state(freq, resistors, state, c) * vin_peak
        admittance = s * c + sum(1 / resistors[name] for name, source, *_ in BRANCHES if source == state)
        if k == 4:
            admittance = admittance + s * cload
        rows.append((np.max(np.abs(v)), np.max(np.abs(v * admittance)), np.max(np.abs(v * s))))
    return rows


def solve_state(freq, resistors, state, c=C_CENTRE):
    """Transfer from the input to one state, ideal op-amps."""
    return solve(freq, resistors, c, state=state)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Which nets each branch joins on the p side of the fully differential network.
# Integrator k's summing nodes are s{k}p, s{k}n; the p output returns through
# its capacitor to s{k}p. A straight branch from V_j runs v{j}p to s{k}p, a
# crossed one v{j}p to s{k}n. V4 is the pin pair outp, outn.

def net(state, side):
    if state == "in":
        return "inp" if side == "p" else "inn"
    return ("outp" if side == "p" else "outn") if state == "v4" else f"{state}{side}"


def ends(name, side):
    _, source, to, sign, _, _ = next(branch for branch in BRANCHES if branch[0] == name)
    other = "n" if side == "p" else "p"
    return net(source, side), f"s{to}{side if sign < 0 else other}"


UNIT_W_UM = 2.0

# The CM sense is no part of the filter's ratios, so it keeps the 50 kohm
# serpentine unit of aafnet: ten in series from each input pin, 500 kohm, a
# load of 0.2 % on the 1 kohm source.
SENSE = ("w=2u l=62.485u b=5", 10)


def unit_length_um(unit_ohm):
    """Length of a straight rppd bar of UNIT_W_UM with the given resistance at typ.

    The kit's rppd: 2 um wide bars of 15 um read 1.9734 kohm and of 16 um 2.1026
    kohm at typ (ngspice op on the kit's res_typ), so the length is interpolated
    between them.
    """
    (l0, r0), (l1, r1) = UNIT_TABLE
    length = l0 + (unit_ohm - r0) * (l1 - l0) / (r1 - r0)
    # on the 5 nm layout grid; 2.5 nm is 0.02 % of the unit, common to all
    return round(round(length / 0.005) * 0.005, 3)


UNIT_TABLE = ((15.0, 1973.4), (16.0, 2102.6))


def netlist(unit, counts, exact):
    """Text of cells/aafnet4.spice."""
    length = unit_length_um(unit)
    lines = [
        "* ==============================================================================",
        "* aafnet4.spice              aaf4 resistor network, rppd",
        "* ==============================================================================",
        "* Written by sizing/ladder.py --netlist from the doubly terminated fourth-order",
        "* Butterworth ladder; edit the script, not this file.",
        "*",
        f"* Every filter resistor is a string of one unit, a straight rppd bar w={UNIT_W_UM:g}u",
        f"* l={length}u of {unit / 1e3:.4f} kohm at typ, so all ratios are whole numbers of units",
        "* and the bars' heads track. Half a unit is the 1 kohm source, which completes",
        "* the input resistor. Values are for the trimcap at the centre code,",
        f"* {C_CENTRE * 1e12:.3f} pF at typ, times a scale of {SCALE:g} for the op-amps and wiring.",
        "",
        ".subckt aafnet4 inp inn vcm s1p s1n v1p v1n s2p s2n v2p v2n s3p s3n v3p v3n",
        "+ s4p s4n outp outn vss",
    ]
    for name, source, to, sign, _, reason in BRANCHES:
        count = counts[name]
        built = count * unit + (RSRC if name == "rin1" else 0.0)
        kind = "crossed" if sign > 0 else "straight"
        lines += [
            "",
            "* " + "-" * 78,
            f"* {name}: {reason}, {kind}",
            f"* {count} units, {count * unit / 1e3:.3f} kohm"
            + (f" plus the source, {built / 1e3:.3f} kohm" if name == "rin1" else "")
            + f"; exact {exact[name] / 1e3:.3f} kohm ({100 * (built / exact[name] - 1):+.2f} %)",
            "* " + "-" * 78,
        ]
        for side in "pn":
            start, end = ends(name, side)
            for k in range(1, count + 1):
                left = start if k == 1 else f"{name}{side}{k - 1}"
                right = end if k == count else f"{name}{side}{k}"
                lines.append(f"x{name}{side}{k:<3d} {left:<8s} {right:<8s} vss  rppd  w={UNIT_W_UM:g}u  l={length}u  b=0")
    geometry, count = SENSE
    lines += [
        "",
        "* " + "-" * 78,
        "* Input common-mode sense: 500 kohm from each input pin, ten 50 kohm",
        "* serpentines, the unit of aafnet; no filter ratio depends on it",
        "* " + "-" * 78,
    ]
    for side, pin in (("p", "inp"), ("n", "inn")):
        for k in range(1, count + 1):
            left = pin if k == 1 else f"cm{side}{k - 1}"
            right = "vcm" if k == count else f"cm{side}{k}"
            lines.append(f"xrc{side}{k:<3d} {left:<8s} {right:<8s} vss  rppd  {geometry}")
    lines += ["", ".ends aafnet4", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def shape(resistors, gbw=None, second=None):
    """Cutoff, DC gain, peaking and the deviation at 0.5, 1 and 2 fc, in Hz and dB."""
    freq = np.logspace(3, math.log10(4 * F0), 401)
    op = None if gbw is None else (gbw, second)
    gain = solve(freq, resistors, gbw=op)
    fc = cutoff(freq, gain)
    at = np.array([0.5, 1.0, 2.0]) * fc
    dev = deviation_db(at, solve(at, resistors, gbw=op), fc, dc=gain[0])
    peak = max(20 * math.log10(np.max(np.abs(gain)) / abs(gain[0])), 0.0)
    return fc, 20 * math.log10(abs(gain[0])), peak, dev


def report(ib):
    exact = prototype_resistors()
    unit, plain = units(exact, correction=None)
    _, counts = units(exact)
    ideal = rounded_resistors(unit, plain)
    built = rounded_resistors(unit, counts)
    print(f"centre capacitance {C_CENTRE * 1e12:.3f} pF, scale {SCALE:g}, unit {unit:.1f} ohm")
    print(f"{'branch':6s} {'exact kohm':>10s} {'units':>6s} {'error %':>8s} {'corrected':>9s} {'kohm':>8s}")
    for name in exact:
        print(f"{name:6s} {exact[name] / 1e3:10.3f} {plain[name]:6d} {100 * (ideal[name] / exact[name] - 1):+8.3f} "
              f"{counts[name]:9d} {built[name] / 1e3:8.3f}")
    print(f"units in all: {2 * sum(counts.values())} (both halves), plus the CM sense")

    freq = np.logspace(3, math.log10(2.5 * F0), 401)
    gain = solve(freq, ideal)
    fc = cutoff(freq, gain)
    band = freq <= 2 * fc
    dev = deviation_db(freq, gain, fc)
    print(f"rounded network, ideal op-amps: cutoff {fc / 1e3:.2f} kHz, DC gain "
          f"{20 * math.log10(abs(gain[0])):+.3f} dB, largest deviation up to 2 fc {np.max(np.abs(dev[band])):.4f} dB")

    print("corrected network on single-pole op-amps:")
    for gbw, second in ((None, None),) + GBW_CASES:
        fc, dc, peak, dev = shape(built, gbw, second)
        name = "ideal" if gbw is None else f"{gbw / 1e6:.1f} MHz"
        print(f"  {name:>8s}: cutoff {fc / 1e3:.2f} kHz, gain {dc:+.3f} dB, peaking {peak:.3f} dB, "
              f"deviation at 0.5/1/2 fc {dev[0]:+.3f} {dev[1]:+.3f} {dev[2]:+.3f} dB")
    for f_mhz in (1.0, 2.0):
        g = solve([f_mhz * 1e6], built)[0]
        print(f"  attenuation at {f_mhz:g} MHz, ideal op-amps: {-20 * math.log10(abs(g) / abs(solve([1e3], built)[0])):.1f} dB")

    print(f"noise at ib = {ib * 1e6:g} uA (1 kHz to 1 MHz, typ):")
    res, ops = noise_budget(built, ib)
    total = math.sqrt(res ** 2 + sum(v ** 2 for v in ops))
    print(f"  resistors and source {res * 1e6:.1f} uVrms, op-amps "
          + ", ".join(f"{v * 1e6:.1f}" for v in ops)
          + f" uVrms ({math.sqrt(sum(v ** 2 for v in ops)) * 1e6:.1f} in power), total {total * 1e6:.1f} uVrms")

    print("swing and drive for 1 Vppd differential in (0.25 V a side), 1 kHz to 1 MHz:")
    for k, (swing, current, slope) in enumerate(swing_and_current(built), start=1):
        print(f"  V{k}: {swing:.3f} V peak a side, {current * 1e6:.2f} uA peak, {slope / 1e6:.2f} V/us")
    return unit, counts, exact


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ib", type=float, default=5e-6 * 2 / 3, help="op-amp bias current for the noise budget, A")
    parser.add_argument("--netlist", action="store_true", help="write cells/aafnet4.spice")
    args = parser.parse_args(argv)
    unit, counts, exact = report(args.ib)
    if args.netlist:
        path = ROOT / "cells" / "aafnet4.spice"
        path.write_text(netlist(unit, counts, exact))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
