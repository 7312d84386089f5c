# ==============================================================================
# test_ladder.py             aaf4 network from the ladder against Butterworth
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ladder", ROOT / "sizing" / "ladder.py")
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)

FREQUENCY = np.logspace(3, math.log10(2.2 * ladder.F0), 301)


def network(correction=None):
    exact = ladder.prototype_resistors()
    unit, counts = ladder.units(exact, correction=correction)
    return exact, unit, counts, ladder.rounded_resistors(unit, counts)


# ------------------------------------------------------------------------------
# Ideal integrators
# ------------------------------------------------------------------------------

def test_exact_network_is_butterworth_at_250_khz():
    exact, *_ = network()
    unscaled = {name: value / ladder.SCALE for name, value in exact.items()}
    gain = ladder.solve(FREQUENCY, unscaled)
    assert ladder.cutoff(FREQUENCY, gain) == pytest.approx(250e3, rel=1e-3)
    assert np.max(np.abs(ladder.deviation_db(FREQUENCY, gain, 250e3))) < 0.002


def test_whole_units_stay_within_0p05_db_up_to_2_fc():
    *_, built = network()
    gain = ladder.solve(FREQUENCY, built)
    fc = ladder.cutoff(FREQUENCY, gain)
    band = FREQUENCY <= 2 * fc
    assert np.max(np.abs(ladder.deviation_db(FREQUENCY, gain, fc)[band])) < 0.05
    assert 20 * math.log10(abs(gain[0])) == pytest.approx(0.0, abs=0.05)


def test_every_state_follows_the_input_at_dc():
    # A wrong sign on a crossing gives the same magnitude from mirrored poles,
    # but some state then turns negative at DC.
    *_, built = network()
    for state in ladder.STATES:
        value = ladder.solve_state([1e3], built, state)[0]
        assert value.real > 0 and abs(value.imag) < 0.05 * value.real


def test_crossed_term_flipped_is_caught():
    *_, built = network()
    saved = list(ladder.BRANCHES)
    try:
        index = next(i for i, branch in enumerate(ladder.BRANCHES) if branch[0] == "r21")
        name, source, to, sign, weight, reason = ladder.BRANCHES[index]
        ladder.BRANCHES[index] = (name, source, to, -sign, weight, reason)
        values = [ladder.solve_state([1e3], built, state)[0].real for state in ladder.STATES]
    finally:
        ladder.BRANCHES[:] = saved
    assert min(values) < 0


def test_units_are_whole_and_the_source_completes_rin1():
    exact, unit, counts, built = network(correction=None)
    assert all(isinstance(count, int) and count > 0 for count in counts.values())
    assert built["rin1"] == pytest.approx(exact["rin1"], rel=0.005)
    assert 1.7e3 < unit < 2.3e3


# ------------------------------------------------------------------------------
# Gain-bandwidth correction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gbw, second", ladder.GBW_CASES)
def test_corrected_network_keeps_gain_and_peaking_on_single_pole_op_amps(gbw, second):
    *_, built = network(ladder.CORRECTION)
    fc, gain, peak, deviation = ladder.shape(built, gbw, second)
    assert abs(gain) < 0.3
    assert peak < 0.3


def test_every_state_peaks_within_1p2_of_the_input():
    *_, built = network(ladder.CORRECTION)
    for state, (peak, where) in zip(ladder.STATES, ladder.state_peaks(built)):
        assert peak < 1.2, state


def test_refine_keeps_the_measured_deviation_where_nothing_changes():
    # Sweeps made from the model itself at the committed corrections: the
    # prediction for those same corrections is the sweep, so the start's
    # cost is the sweeps' worst deviation, and no move may claim less than
    # the model's own search finds from there.
    *_, built = network(ladder.CORRECTION)
    ratio = np.logspace(-1, math.log10(2), 41)
    measured = {corner: (ratio, ladder.shape_curve(built, case, ratio) + 0.1)
                for corner, case in zip(ladder.CASE_CORNERS, ladder.GBW_CASES)}
    worst = max(float(np.max(np.abs(dev))) for _, dev in measured.values())
    costs = []
    original = ladder.descend
    try:
        ladder.descend = lambda cost, start: (start, costs.append(cost(start)) or costs[-1])
        _, start_cost = ladder.refine_corrections(measured)
    finally:
        ladder.descend = original
    assert start_cost == pytest.approx(worst, abs=1e-9)


def test_garbled_sweep_is_refused(tmp_path):
    garbled = tmp_path / "cutoff.dat"
    garbled.write_text("frequency gain\n1e3 nan nan\n")
    with pytest.raises(ValueError):
        ladder.read_sweep(garbled, 250e3)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_committed_netlist_is_current():
    exact, unit, counts, _ = network(ladder.CORRECTION)
    assert ladder.netlist(unit, counts, exact) == (ROOT / "cells" / "aafnet4.spice").read_text()


def test_crossed_branches_end_on_the_other_side():
    for name, source, to, sign, *_ in ladder.BRANCHES:
        start, end = ladder.ends(name, "p")
        assert end == f"s{to}{'n' if sign > 0 else 'p'}"
        assert start.endswith("p")
