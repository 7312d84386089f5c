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
def test_correction_holds_the_shape_on_single_pole_op_amps(gbw, second):
    *_, built = network(ladder.CORRECTION)
    fc, gain, peak, deviation = ladder.shape(built, gbw, second)
    assert abs(gain) < 0.3
    assert peak < 0.3
    assert np.max(np.abs(deviation)) < 0.3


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
