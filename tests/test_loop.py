# ==============================================================================
# test_loop.py               Loop margins against known loops
# ==============================================================================

import numpy as np
import pytest

from aafmeas import loop, post

FREQUENCY = np.logspace(0, 9, 181)


def three_poles(frequency, gain, pole_hz):
    return gain / (1 + 1j * frequency / pole_hz) ** 3


def test_three_equal_poles():
    # each pole gives 60 deg at sqrt(3) times its frequency, where |T| = gain / 8
    margin = loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 1000.0, 1e4))
    assert margin.gain_db == pytest.approx(20 * np.log10(125), abs=0.05)
    assert margin.frequency_hz == pytest.approx(np.sqrt(3) * 1e4, rel=0.01)
    assert margin.crossover_hz == pytest.approx(np.sqrt(99) * 1e4, rel=0.01)


def test_crossing_above_crossover_is_not_counted():
    # gain 4: unity at 1.44 times the pole, 180 deg only at 1.73 times
    assert loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 4.0, 1e4)) is None


def test_crossing_within_the_crossover_step():
    # gain 9 with poles at 1.05 MHz: 180 deg at 1.82 MHz, unity at 1.91 MHz, no grid point between
    gain = three_poles(FREQUENCY, 9.0, 1.05e6)
    margin = loop.downward_margin(FREQUENCY, gain)
    assert not np.any((FREQUENCY > margin.frequency_hz) & (FREQUENCY < margin.crossover_hz))
    assert margin.gain_db == pytest.approx(20 * np.log10(9 / 8), abs=0.05)

    # gain 7 with poles at 1 MHz: unity at 1.63 MHz, 180 deg just above it
    assert loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 7.0, 1e6)) is None


def test_loop_starting_on_negative_axis():
    # an unstable plant under feedback: -K at DC, phase leaving 180 deg upwards
    s = 1j * FREQUENCY / 1e5
    margin = loop.downward_margin(FREQUENCY, -60.0 * (1 + s / 3) / ((1 + s) * (1 + s / 30)))
    assert margin.gain_db == pytest.approx(20 * np.log10(60), abs=0.01)
    assert margin.frequency_hz == 0.0


def crossing_twice(first_db, second_db):
    """A loop meeting the negative axis at 1 kHz and 100 kHz with the given gains."""
    decibels = np.interp(np.log10(FREQUENCY), [0, 3, 5, 7, 9], [first_db, first_db, second_db, -40, -80])
    phase = np.interp(np.log10(FREQUENCY), [0, 2, 4, 6, 7, 9], [-170, -170, -190, -170, -120, -120])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(40.0, 25.0), (25.0, 40.0)])
def test_least_of_two_crossings(first, second):
    margin = loop.downward_margin(FREQUENCY, crossing_twice(first, second))
    assert margin.gain_db == pytest.approx(min(first, second), abs=0.5)


def test_positive_axis_crossing_is_not_counted():
    phase = np.interp(np.log10(FREQUENCY), [0, 4, 9], [10, -10, -120])
    decibels = np.interp(np.log10(FREQUENCY), [0, 4, 9], [60, 40, -40])
    assert loop.downward_margin(FREQUENCY, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))) is None


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="below unity"):
        loop.downward_margin(FREQUENCY, three_poles(FREQUENCY, 0.5, 1e4))


def test_loop_never_crossing_unity_fails():
    with pytest.raises(ValueError, match="never falls"):
        loop.downward_margin(FREQUENCY, np.full(FREQUENCY.shape, -100.0 + 0j))


def write_loop(path, values):
    path.write_text("".join(f"{f:.9e} {v.real:.9e} {f:.9e} {v.imag:.9e}\n" for f, v in zip(FREQUENCY, values)))


def test_post_prints_both_margins(tmp_path, capsys):
    for index, gain in ((1, 4.0), (2, 2.0)):
        write_loop(tmp_path / f"dmloop{index}.dat", three_poles(FREQUENCY, gain, 1e6))
    for index, gain in ((1, 1000.0), (2, 200.0)):
        write_loop(tmp_path / f"cmloop{index}.dat", three_poles(FREQUENCY, gain, 1e4))
    assert post.main(["stability", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gm_down_cm1_db"]) == pytest.approx(20 * np.log10(125), abs=0.05)
    assert float(printed["gm_down_cm2_db"]) == pytest.approx(20 * np.log10(25), abs=0.05)
    assert float(printed["gm_dm1_db"]) == pytest.approx(20 * np.log10(2), abs=0.05)
    assert float(printed["gm_dm2_db"]) == pytest.approx(20 * np.log10(4), abs=0.05)
    assert float(printed["multiple_crossings"]) == 0


def test_post_counts_loops_that_cross_twice(tmp_path, capsys):
    s = 1j * FREQUENCY
    write_loop(tmp_path / "dmloop1.dat", 0.5e6 / s * (1 + s / 1e6) ** 2 / ((1 + s / 1e7) ** 2 * (1 + s / 1e9)))
    write_loop(tmp_path / "dmloop2.dat", three_poles(FREQUENCY, 4.0, 1e6))
    for index in (1, 2):
        write_loop(tmp_path / f"cmloop{index}.dat", three_poles(FREQUENCY, 4.0, 1e6))
    assert post.main(["stability", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["multiple_crossings"]) == 1


def test_post_fails_on_missing_loop(tmp_path, capsys):
    assert post.main(["stability", "--dir", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().out


def test_post_fails_on_garbled_loop(tmp_path, capsys):
    (tmp_path / "dmloop1.dat").write_text("1 2 3\nnot numbers\n")
    assert post.main(["stability", "--dir", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Phase and gain margin
# ------------------------------------------------------------------------------

def test_margins_of_three_equal_poles():
    # gain 100, poles at 1 MHz: 180 deg at sqrt(3) MHz where |T| = 12.5, so the loop
    # is unstable and its gain margin negative; unity at sqrt(100^(2/3) - 1) MHz
    found = loop.margins(FREQUENCY, three_poles(FREQUENCY, 100.0, 1e6))
    assert found.crossover_hz == pytest.approx(np.sqrt(100 ** (2 / 3) - 1) * 1e6, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(100 ** (2 / 3) - 1))),
                                                   abs=0.5)
    assert found.gain_margin_db is None
    assert found.crossings == 1


def test_margins_of_a_stable_loop():
    # gain 4 with poles at 1 MHz: |T| = 0.5 at 180 deg, 6.02 dB of gain margin
    found = loop.margins(FREQUENCY, three_poles(FREQUENCY, 4.0, 1e6))
    assert found.gain_margin_db == pytest.approx(20 * np.log10(2), abs=0.05)
    assert found.gain_margin_hz == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(4 ** (2 / 3) - 1))),
                                                   abs=0.5)


def test_gain_margin_follows_gain_in_both_orders():
    low = loop.margins(FREQUENCY, three_poles(FREQUENCY, 2.0, 1e6)).gain_margin_db
    high = loop.margins(FREQUENCY, three_poles(FREQUENCY, 4.0, 1e6)).gain_margin_db
    assert low == pytest.approx(high + 20 * np.log10(2), abs=0.05)


def test_gain_margin_within_the_crossover_step():
    # gain 7 with poles at 1 MHz: unity at 1.63 MHz, 180 deg at 1.73 MHz, no grid point between
    found = loop.margins(FREQUENCY, three_poles(FREQUENCY, 7.0, 1e6))
    assert not np.any((FREQUENCY > found.crossover_hz) & (FREQUENCY < np.sqrt(3) * 1e6))
    assert found.gain_margin_db == pytest.approx(20 * np.log10(8 / 7), abs=0.05)
    assert found.gain_margin_hz == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)

    # gain 9 with poles at 1.05 MHz: 180 deg at 1.82 MHz, just below unity at 1.91 MHz
    assert loop.margins(FREQUENCY, three_poles(FREQUENCY, 9.0, 1.05e6)).gain_margin_db is None


def test_gain_margin_far_above_the_crossover():
    # gain 1.5 with poles at 1 MHz: unity at 0.56 MHz, 180 deg half a decade higher
    found = loop.margins(FREQUENCY, three_poles(FREQUENCY, 1.5, 1e6))
    assert found.crossover_hz == pytest.approx(np.sqrt(1.5 ** (2 / 3) - 1) * 1e6, rel=0.01)
    assert found.gain_margin_db == pytest.approx(20 * np.log10(8 / 1.5), abs=0.05)
    assert found.gain_margin_hz == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)


def shelf(frequency, level):
    """An integrator with a zero at 1 MHz and poles at 10 and 100 MHz: a shelf at `level` beyond the zero."""
    s = 1j * frequency
    gain = level * 1e6
    return gain / s * (1 + s / 1e6) / ((1 + s / 1e7) * (1 + s / 1e8))


def test_single_crossing_of_a_shelf_below_unity():
    found = loop.margins(FREQUENCY, shelf(FREQUENCY, 0.5))
    assert found.crossings == 1
    assert found.crossover_hz < 1e6


def test_shelf_above_unity_is_read_at_its_last_crossing():
    # The gain falls through 0 dB near 0.6 MHz, rises above it between the
    # double zero at 1 MHz and the double pole at 10 MHz, and falls again near 48 MHz.
    s = 1j * FREQUENCY
    gain = 0.5e6 / s * (1 + s / 1e6) ** 2 / ((1 + s / 1e7) ** 2 * (1 + s / 1e9))
    found = loop.margins(FREQUENCY, gain)
    assert found.crossings == 3
    assert found.crossover_hz == pytest.approx(4.79e7, rel=0.02)


def test_margins_refuse_a_loop_still_above_unity():
    with pytest.raises(ValueError, match="never falls"):
        loop.margins(FREQUENCY, 1e12 / (1 + 1j * FREQUENCY / 1e3))


def test_margins_refuse_garbled_input():
    gain = three_poles(FREQUENCY, 4.0, 1e6)
    gain[20] = np.nan
    with pytest.raises(ValueError, match="finite"):
        loop.margins(FREQUENCY, gain)
    with pytest.raises(ValueError, match="equal"):
        loop.margins(FREQUENCY[:-1], three_poles(FREQUENCY, 4.0, 1e6))


def test_post_opamp_names_its_figures(tmp_path, capsys):
    write_loop(tmp_path / "opamp_dmloop.dat", three_poles(FREQUENCY, 4.0, 1e6))
    write_loop(tmp_path / "opamp_cmloop.dat", three_poles(FREQUENCY, 2.0, 1e6))
    assert post.main(["opamp", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gm_db"]) == pytest.approx(20 * np.log10(2), abs=0.05)
    assert float(printed["gm_cm_db"]) == pytest.approx(20 * np.log10(4), abs=0.05)
    assert float(printed["pm_deg"]) < float(printed["pm_cm_deg"])
    assert float(printed["gbw_mhz"]) > float(printed["ugf_cm_mhz"])


def test_post_opamp_fails_on_missing_loop(tmp_path, capsys):
    write_loop(tmp_path / "opamp_dmloop.dat", three_poles(FREQUENCY, 4.0, 1e6))
    assert post.main(["opamp", "--dir", str(tmp_path)]) == 1
    assert "opamp_cmloop.dat" in capsys.readouterr().out
