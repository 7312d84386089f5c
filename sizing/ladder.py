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
import re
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

# State scaling. Any state may be scaled without changing the response. Each
# state is scaled so that its peak over the passband, with ideal op-amps, is
# at most 1.2 times the output's: unscaled, V1 peaks at 1.81 times the input
# (at 1.16 fc), V2 at 1.40 (0.89 fc) and V3 at 1.10 (0.70 fc), so that a
# 0.8 Vppd output would put V1 and V2 near the 1.08 V supply's rails. The
# factors are set where the branches that define them come out in whole
# units: V1 by rin1 = 20 units and the source (20.5 units in all against
# rd1 = 27), V2 by r21 = 50 units, V3 by r43 = 29 units. With the whole-unit
# corrections below, V1, V2 and V3 peak at 1.12, 1.14 and 1.12 times the
# input, at 1.19, 0.82 and 0.60 fc (the report prints them). Any lower swing
# costs noise: the resistors' share rises as the states' swing falls.
RD1_UNITS = 27
_A1 = RD1_UNITS / (2 * 20.5)
_A2 = _A1 * RD1_UNITS * (G[1] / G[0]) / 50
SCALING = {"in": 1.0, "v1": _A1, "v2": _A2, "v3": 29 / RD1_UNITS, "v4": 1.0}

# Whole units added to each branch for the op-amps' finite gain-bandwidth
# and the network's wiring. The single-pole op-amps of GBW_CASES (second pole
# at the unity-gain frequency) were fitted corner by corner on the extracted
# aaf4 with the previous network, whose peaking and deviations at 0.5 and
# 2 fc they gave within 0.01 dB: 5.15 MHz at fast_hot, 6.15 at typ, 6.5 at
# fast_cold and 7.85 at slow_cold. They do not carry over to this network:
# at typ no one gain-bandwidth fits the sweeps of both networks within
# 0.05 dB, so the model lacks an effect of the drawn op-amps that depends on
# the network. --fit gives a first cut on the model alone. The values here
# come from --refine, which keeps the extracted filter's measured deviation
# at each corner and adds only the change that the model predicts for a
# change of units, in two rounds on the cutoff bench's sweeps at the four
# corners. The op-amps' phase lag raises the Q of the high-Q pair by an
# amount that moves 1.5 to 1 over the corners, and whole units can only
# centre it: the extracted filter reads -0.40 dB at 1.54 fc at fast_hot and
# +0.41 dB at 2 fc at slow_cold.
CORRECTION = {"rin1": 1, "rf12": 7, "r21": 6, "r23": 13, "r32": 5, "r34": -2, "r43": -1}
GBW_CASES = ((5.15e6, 5.15e6), (6.15e6, 6.15e6), (6.5e6, 6.5e6), (7.85e6, 7.85e6))

# The op-amps' gain-bandwidth and the summing-node parasitics move the drawn
# filter's cutoff at a given code. This factor scales every resistor so that
# the passive corners sit as far from both ends of the trim range. With 0.90
# the trim search (27 C, 1.2 V) read 253.8 kHz at code 0 with the wcs passives
# and 251.7 kHz at code 7 with the bcs ones (the cutoff bench at fast_hot and
# slow_cold on the extracted blocks): the bcs end lay 0.7 % outside the range.
# 1.1 % more resistance puts both ends about 0.4 % inside it. The trim range,
# 21 / 14 = 1.5, leaves no more than that over the kit's RC spread.
SCALE = 0.91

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

def solve(freq, resistors, c=C_CENTRE, gbw=None, inject=None, state="v4", rz=0.0, shunt=None):
    """Output V4, or another state, for 1 V at the input, or for a unit injection.

    inject = ("i", k): 1 A into summing node k, input grounded.
    inject = ("e", k): 1 V in series with the non-inverting input of op-amp k.
    rz: a resistor in series with every integrating capacitor, in ohm.
    shunt: {k: conductance} from summing node k to ground, in S (on the chip a
    resistor of twice 1 / conductance across the pair of summing nodes).
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * math.pi * freq
    n = len(freq)
    # unknowns: V1..V4, x1..x4, one system for each frequency
    a = np.zeros((n, 8, 8), dtype=complex)
    b = np.zeros((n, 8), dtype=complex)
    for name, source, to, sign, _, _ in BRANCHES:
        k = to - 1
        g = 1 / resistors[name]
        a[:, k, 4 + k] -= g
        if source == "in":
            if inject is None:
                b[:, k] += sign * g
        else:
            a[:, k, STATES.index(source)] -= sign * g
    cap = s * c / (1 + s * rz * c)
    for k in range(4):
        a[:, k, k] += cap
        a[:, k, 4 + k] -= cap + (shunt or {}).get(k + 1, 0.0)
        # op-amp: x_k = e_k - V_k / A
        a[:, 4 + k, 4 + k] = 1
        if gbw is not None:
            unity, second = gbw if isinstance(gbw, tuple) else (gbw, None)
            a[:, 4 + k, k] = s / (2 * math.pi * unity) * (1 if second is None else 1 + s / (2 * math.pi * second))
    if inject is not None:
        kind, k = inject
        if kind == "i":
            b[:, k - 1] -= 1
        else:
            b[:, 4 + k - 1] = 1
    return np.linalg.solve(a, b[..., None])[:, STATES.index(state), 0]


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


def noise_budget(resistors, ib, c=C_CENTRE, shunt=None):
    """Integrated differential output noise, 1 kHz to 1 MHz, in V rms: (resistors, [op-amps])."""
    freq = np.logspace(3, 6, 301)
    res_power = np.zeros(len(freq))
    for k, conductance in (shunt or {}).items():
        # each half of a shunt: 4kT G into its virtual ground, as for a branch
        z = solve(freq, resistors, c, inject=("i", k), shunt=shunt)
        res_power += 2 * 4 * KT * conductance * np.abs(z) ** 2
    for name, _, to, _, _, _ in BRANCHES:
        z = solve(freq, resistors, c, inject=("i", to), shunt=shunt)
        # both halves of the resistor, each 4kT/R into a virtual ground (the
        # source in series with rin1 adds its 4kT RSRC to the same current);
        # the differential output of a one-sided injection is the half-circuit
        # transimpedance
        res_power += 2 * 4 * KT / resistors[name] * np.abs(z) ** 2
    op_power = []
    for k in range(1, 5):
        t = solve(freq, resistors, c, inject=("e", k), shunt=shunt)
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


def worst_shape(resistors, gbw=None, **network):
    """Deviation from a Butterworth with the same cutoff, 0.1 to 2 fc, 100 points a decade.

    Returns the deviation of largest magnitude with its sign, the frequency
    where it lies as a multiple of fc, and the passband gain in dB.
    """
    ratio = np.logspace(-1, math.log10(2), 131)
    dev = shape_curve(resistors, gbw, ratio, **network)
    k = int(np.argmax(np.abs(dev)))
    return dev[k], ratio[k], 20 * math.log10(abs(solve([100.0], resistors, gbw=gbw, **network)[0]))


def fit_corrections(start=None, **network):
    """Whole-unit corrections with the least worst deviation over GBW_CASES.

    Steepest descent: each step takes the best of every move of one branch by
    up to three units and of two branches by one unit each, until none makes
    the worst deviation fall; a passband gain more than 0.05 dB from 0 dB
    counts against it.
    """
    exact = prototype_resistors()
    correction = dict(start or CORRECTION)

    def cost(corr):
        unit, counts = units(exact, correction=corr)
        if min(counts.values()) < 1:
            return math.inf
        built = rounded_resistors(unit, counts)
        worst = 0.0
        for case in GBW_CASES:
            dev, _, gain = worst_shape(built, case, **network)
            worst = max(worst, abs(dev), 10 * max(0.0, abs(gain) - 0.05))
        return worst

    return descend(cost, correction)


# Corner of each single-pole case, for reading measured sweeps.
CASE_CORNERS = ("fast_hot", "typ", "fast_cold", "slow_cold")


def shape_curve(resistors, gbw, ratio, **network):
    """Deviation from a Butterworth at the model's own cutoff, at ratio times it."""
    freq = np.concatenate([[100.0], np.logspace(math.log10(0.5 * F0), math.log10(2 * F0), 601)])
    gain = solve(freq, resistors, gbw=gbw, **network)
    dc = gain[0]
    fc = cutoff(freq, gain)
    return deviation_db(ratio * fc, solve(ratio * fc, resistors, gbw=gbw, **network), fc, dc=dc)


def read_sweep(path, fc_hz):
    """Ratio to fc and deviation in dB, 0.1 to 2 fc, of a cutoff bench's cutoff.dat."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 20:
        raise ValueError(f"{path}: not a sweep of frequency and gain")
    freq, gain = data[:, 0], data[:, 1]
    ratio = freq / fc_hz
    band = (ratio >= 0.1) & (ratio <= 2.0)
    return ratio[band], deviation_db(freq[band], gain[band], fc_hz)


def refine_corrections(measured, start=None):
    """Whole-unit corrections from measured sweeps and the model's sensitivities.

    measured maps each corner of CASE_CORNERS to (ratio, deviation) read on
    the network built with start. The prediction for other corrections is the
    measured deviation plus the change that the single-pole model gives for
    the same change of units, so whatever the model lacks (the op-amps'
    second pole and output stage, the strings' capacitance) stays as measured.
    The search is that of fit_corrections.
    """
    exact = prototype_resistors()
    start = dict(CORRECTION if start is None else start)

    def network(corr):
        unit, counts = units(exact, correction=corr)
        return counts, rounded_resistors(unit, counts)

    _, base = network(start)
    reference = {corner: shape_curve(base, case, measured[corner][0])
                 for corner, case in zip(CASE_CORNERS, GBW_CASES)}
    gain0 = 20 * math.log10(abs(solve([100.0], base)[0]))

    def cost(corr):
        counts, built = network(corr)
        if min(counts.values()) < 1:
            return math.inf
        worst = 10 * max(0.0, abs(20 * math.log10(abs(solve([100.0], built)[0])) - gain0) - 0.05)
        for corner, case in zip(CASE_CORNERS, GBW_CASES):
            ratio, dev = measured[corner]
            predicted = dev + shape_curve(built, case, ratio) - reference[corner]
            worst = max(worst, float(np.max(np.abs(predicted))))
        return worst

    return descend(cost, start)


def descend(cost, correction):
    """Steepest descent over whole-unit moves; returns the corrections and the cost."""
    names = [name for name, *_ in BRANCHES]
    moves = [{name: step} for name in names for step in (1, -1, 2, -2, 3, -3)]
    moves += [{a: sa, b: sb} for i, a in enumerate(names) for b in names[i + 1:]
              for sa in (1, -1) for sb in (1, -1)]
    best = cost(correction)
    while True:
        trials = []
        for move in moves:
            trial = dict(correction)
            for name, step in move.items():
                trial[name] = trial.get(name, 0) + step
            trials.append((cost(trial), trial))
        value, trial = min(trials, key=lambda pair: pair[0])
        if value >= best - 1e-4:
            break
        best, correction = value, trial
    return {name: value for name, value in correction.items() if value}, best


def state_peaks(resistors):
    """Each state's largest gain from the input over 1 kHz to 1 MHz, and where, ideal op-amps."""
    freq = np.logspace(3, 6, 601)
    rows = []
    for state in STATES:
        level = np.abs(solve_state(freq, resistors, state))
        rows.append((float(np.max(level)), float(freq[np.argmax(level)])))
    return rows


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
    print("worst deviation from a Butterworth, 0.1 to 2 fc, corrected network:")
    for case in GBW_CASES:
        dev, at, _ = worst_shape(built, case)
        print(f"  {case[0] / 1e6:.2f} MHz: {dev:+.3f} dB at {at:.2f} fc")
    fc_ideal = shape(built)[0]
    print("state peaks over the input, ideal op-amps:")
    for state, (peak, where) in zip(STATES, state_peaks(built)):
        print(f"  {state.upper()}: {peak:.3f} at {where / fc_ideal:.2f} fc")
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
    parser.add_argument("--fit", action="store_true", help="search the whole-unit corrections on the model and print them")
    parser.add_argument("--refine", nargs="+", metavar="SPEC_DIR",
                        help="search them from the cutoff bench's sweeps of the present network at the four corners, "
                             "in signoff's spec folders (SPEC_DIR/cutoff/CORNER)")
    args = parser.parse_args(argv)
    if args.fit:
        correction, worst = fit_corrections()
        print(f"CORRECTION = {correction}  # worst deviation {worst:.3f} dB")
        return 0
    if args.refine:
        measured = {}
        for corner in CASE_CORNERS:
            folders = [Path(d) / "cutoff" / corner for d in args.refine if (Path(d) / "cutoff" / corner).is_dir()]
            if not folders:
                parser.error(f"no cutoff sweep at {corner} in {args.refine}")
            post = (folders[0] / "post.log").read_text()
            match = re.search(r"^fc_khz = ([0-9.eE+-]+)$", post, re.M)
            if not match:
                parser.error(f"{folders[0]}/post.log gives no fc_khz")
            measured[corner] = read_sweep(folders[0] / "cutoff.dat", 1e3 * float(match.group(1)))
            print(f"{corner}: measured worst {np.max(np.abs(measured[corner][1])):.3f} dB")
        correction, worst = refine_corrections(measured)
        print(f"CORRECTION = {correction}  # predicted worst deviation {worst:.3f} dB")
        return 0
    unit, counts, exact = report(args.ib)
    if args.netlist:
        path = ROOT / "cells" / "aafnet4.spice"
        path.write_text(netlist(unit, counts, exact))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
