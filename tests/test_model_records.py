# ==============================================================================
# test_model_records.py      Stopband, noise and offset records of the model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "records"))

import model_records as records  # noqa: E402
from aafmeas import noise  # noqa: E402

FREQUENCY = np.logspace(3, 7, 161)


def low_pass(order, fc=250e3, frequency=FREQUENCY):
    return 1 / np.sqrt(1 + (frequency / fc) ** (2 * order))


# ------------------------------------------------------------------------------
# Stopband
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, 2])
def test_attenuation_of_a_known_response(order):
    targets = [1e6, 2e6, 5e6, 10e6]
    found = records.attenuation(FREQUENCY, low_pass(order), targets)
    expected = [10 * np.log10(1 + (target / 250e3) ** (2 * order)) for target in targets]
    assert found == pytest.approx(expected, abs=0.01)


def test_attenuation_past_the_sweep_is_none():
    assert records.attenuation(FREQUENCY, low_pass(2), [20e6]) == [None]


def test_garbled_response_fails():
    magnitude = low_pass(2)
    magnitude[40] = np.nan
    with pytest.raises(ValueError, match="finite"):
        records.attenuation(FREQUENCY, magnitude, [1e6])


def test_stopband_text_names_the_flatter_transistor_response():
    model = {2e6: 36.7, 5e6: 53.2, 10e6: 67.1}
    transistors = {2e6: 36.3, 5e6: 51.1, 10e6: 61.7}
    text = records.stopband_text(model, transistors)
    assert "+0.40 dB at 2 MHz" in text
    assert "by 2.1 dB at 5 MHz and 5.4 dB at 10 MHz" in text
    assert "falls by 35 dB a decade" in text
    assert "optimistic" in records.stopband_text(model, transistors)
    assert "optimistic" not in records.stopband_text(transistors, model)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_model_noise_shares_keep_white_and_flicker():
    entries = noise.read_ascii_raw(CASES / "model_noise_plot.txt")
    total, groups = noise.shares(entries, records.MODEL_GROUPS, [records.MODEL_DEVICE])
    assert total == pytest.approx(np.sqrt(255) * 1e-6, rel=1e-9)
    assert groups["op1"] == pytest.approx(5e-6, rel=1e-9)
    assert groups["op2"] == pytest.approx(13e-6, rel=1e-9)
    assert groups["res"] == pytest.approx(np.sqrt(61) * 1e-6, rel=1e-9)
    assert groups["other"] == 0


def test_model_noise_without_its_device_total_fails():
    entries = noise.read_ascii_raw(CASES / "model_noise_plot.txt")
    with pytest.raises(noise.RawError, match="sum to"):
        noise.shares(entries, records.MODEL_GROUPS)
    with pytest.raises(noise.RawError, match="no device total"):
        noise.shares(entries, records.MODEL_GROUPS, ["onoise_total_nmodel"])


def test_density_difference_and_its_largest_point():
    white = np.full(FREQUENCY.size, 20e-9)
    transistors = white * np.sqrt(1 + 25e3 / FREQUENCY)
    model = transistors * 10 ** (-1 / 20)
    band, difference = records.difference_db(FREQUENCY, model, FREQUENCY[:121], transistors[:121])
    assert band[-1] == pytest.approx(1e6)
    assert difference == pytest.approx(np.full(121, -1.0), abs=1e-6)

    difference[0] = -2.5
    text = records.noise_text(band, difference, 25e3)
    assert "agree within 1.00 dB" in text
    assert "-2.50 dB at 1 kHz, below the fitted 1/f corner of 25.0 kHz" in text


def test_disjoint_spectra_fail():
    with pytest.raises(records.RecordError, match="fewer than 2"):
        records.difference_db(FREQUENCY[:40], low_pass(1)[:40], FREQUENCY[100:], low_pass(1)[100:])


# ------------------------------------------------------------------------------
# Model netlist
# ------------------------------------------------------------------------------

def test_fitted_netlist_and_parameters():
    netlist, parameters = records.fitted_netlist(CASES / "model_run.sp")
    assert netlist[0] == ".include /nonexistent/header.spice"
    assert not any(line.strip().lower().startswith(".control") for line in netlist)
    assert parameters["a0"] == 1000
    assert parameters["gbw"] == 13e6
    assert set(records.FITTED) <= set(parameters)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".control", "* no control"), "no .control"),
    (lambda text: text.replace(".param gbw=13e6", ".param gbw=fast"), "unreadable parameter"),
    (lambda text: text.replace(".param fk=25000\n", ""), "no fitted fk"),
])
def test_garbled_model_deck_fails(tmp_path, change, message):
    path = tmp_path / "run.sp"
    path.write_text(change((CASES / "model_run.sp").read_text()))
    with pytest.raises(records.RecordError, match=message):
        records.fitted_netlist(path)


def test_missing_model_deck_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such deck"):
        records.fitted_netlist(tmp_path / "run.sp")


def test_sampled_netlist_gives_each_sample_its_card():
    netlist, _ = records.fitted_netlist(CASES / "model_run.sp")
    lines = records.sampled_netlist(netlist, [(1e-4, -2e-4), (3e-4, 0.0), (0.0, 5e-5)])
    cards = [line for line in lines if line.startswith(".model")]
    instances = [line for line in lines if line.startswith("nfilt")]
    assert len(cards) == 3
    assert instances == [f"nfilt{index} inp inn outp{index} outn{index} filt{index}" for index in (1, 2, 3)]
    assert cards[0].startswith(".model filt1 aaf code={code} cfixed={cfixed}")
    assert "rin={rin} rsrc={rsrc}" in cards[0] and "fk2={fk}" in cards[0]
    assert cards[0].endswith("vos1=1.000000000e-04 vos2=-2.000000000e-04")
    assert not any(line.startswith("+") for line in lines)


def test_netlist_without_the_instance_fails():
    netlist, _ = records.fitted_netlist(CASES / "model_run.sp")
    with pytest.raises(records.RecordError, match="one instance nfilt"):
        records.sampled_netlist([line for line in netlist if not line.startswith("nfilt")], [(0, 0)])


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def test_sample_outputs_from_an_operating_point():
    outputs = records.sample_outputs(CASES / "model_offset_op.txt", 2)
    assert outputs == pytest.approx([3e-3, -2e-3], abs=1e-12)
    with pytest.raises(records.RecordError, match="no output of sample 3"):
        records.sample_outputs(CASES / "model_offset_op.txt", 3)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(noise.RawError, match="no such raw file"):
        records.sample_outputs(tmp_path / "offset.raw", 2)


def test_offset_fit_of_a_known_set():
    offsets = np.array([[1.0, 0.0], [0.0, 1.0], [-1.0, 0.0], [0.0, -1.0], [0.5, 0.5]])
    outputs = -3 * offsets[:, 0] - offsets[:, 1]
    found = records.offset_fit(offsets, outputs)
    assert found.gain1 == pytest.approx(-3)
    assert found.gain2 == pytest.approx(-1)
    assert found.spread.count == 5
    assert found.spread.mean == pytest.approx(-0.4)
    assert found.spread.sigma == pytest.approx(np.std(outputs, ddof=1))
    assert found.spread.high == pytest.approx(-0.4 + 3 * np.std(outputs, ddof=1))


def test_offset_fit_needs_a_pair_for_each_output():
    with pytest.raises(records.RecordError, match="one \\(vos1, vos2\\) pair"):
        records.offset_fit(np.zeros((3, 2)), np.zeros(4))


def test_draw_is_fixed_by_its_seed():
    first = records.draw(1000, 0.4e-3, 1)
    assert first.shape == (1000, 2)
    assert np.array_equal(first, records.draw(1000, 0.4e-3, 1))
    assert not np.array_equal(first, records.draw(1000, 0.4e-3, 2))
    assert np.std(first, ddof=1) == pytest.approx(0.4e-3, rel=0.05)
    assert abs(np.corrcoef(first.T)[0, 1]) < 0.1


@pytest.mark.parametrize("sigma", [0.0, -1e-3, float("nan")])
def test_draw_needs_a_positive_sigma(sigma):
    with pytest.raises(records.RecordError, match="must be positive"):
        records.draw(10, sigma, 1)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_row_values_from_the_table(tmp_path):
    (tmp_path / "spec").mkdir()
    table = tmp_path / "spec" / "values.csv"
    table.write_text('row,where,value,unit,netlist\n'
                     'opamp_offset_sigma,"typ, sigma of 30 samples",0.3926,mV,schematic\n'
                     'offset,"typ, 3sigma of 30 samples",3.25,mV,schematic\n'
                     'offset,"typ, 3sigma of 30 samples",-2.94,mV,schematic\n'
                     'cmrr,typ,n/a,dB,schematic\n')
    assert records.row_values(tmp_path, "opamp_offset_sigma") == ([0.3926], "typ, sigma of 30 samples")
    assert records.row_values(tmp_path, "offset") == ([-2.94, 3.25], "typ, 3sigma of 30 samples")
    with pytest.raises(records.RecordError, match="no line for row power"):
        records.row_values(tmp_path, "power")
    with pytest.raises(records.RecordError, match="no numeric value"):
        records.row_values(tmp_path, "cmrr")
    with pytest.raises(records.RecordError, match="no such table"):
        records.row_values(tmp_path / "absent", "offset")


def test_row_must_match_the_samples():
    records.check_row([-2.94, 3.25], [-2.940001, 3.250001], "offset")
    with pytest.raises(records.RecordError, match="row offset gives"):
        records.check_row([-2.94, 3.25], [-2.9, 3.25], "offset")
    with pytest.raises(records.RecordError, match="row offset gives"):
        records.check_row([3.25], [-2.94, 3.25], "offset")


def test_failed_sim_stops_the_record(tmp_path):
    with pytest.raises(records.RecordError, match="exited 1"):
        records.run_stage("false", [("noise", 0, 1)], tmp_path)
    assert (tmp_path / "noise" / "signoff.log").is_file()


def test_missing_log_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such log"):
        records.printed(tmp_path / "command.log")


def test_row_limits_from_the_configuration():
    assert records.row_limits("offset") == "-7.5 to 7.5 mV"
    with pytest.raises(records.RecordError, match="no row absent_row"):
        records.row_limits("absent_row")
