# ==============================================================================
# test_noise.py              Noise shares from a typed-out raw file
# ==============================================================================

from pathlib import Path

import pytest

from aafmeas import noise

CASES = Path(__file__).parent / "cases"


def test_shares_sum_leaf_sources_only():
    total, groups = noise.shares(noise.read_ascii_raw(CASES / "noise_plot.txt"))
    assert total == pytest.approx(798 ** 0.5 * 1e-6, rel=1e-6)
    assert groups["op1"] == pytest.approx(5e-6, rel=1e-6)
    assert groups["op2"] == pytest.approx(12e-6, rel=1e-6)
    assert groups["res"] == pytest.approx(25e-6, rel=1e-6)
    assert groups["other"] == pytest.approx(2e-6, rel=1e-6)


def test_wrong_total_fails():
    entries = noise.read_ascii_raw(CASES / "noise_plot.txt")
    doubled = [(name, 2 * value if name == "onoise_total" else value) for name, value in entries]
    with pytest.raises(noise.RawError, match="sum to"):
        noise.shares(doubled)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(noise.RawError, match="no such raw file"):
        noise.read_ascii_raw(tmp_path / "noise.raw")
    broken = tmp_path / "broken.raw"
    broken.write_text((CASES / "noise_plot.txt").read_text().replace("Values:", "Numbers"))
    with pytest.raises(noise.RawError, match="not an ASCII raw file"):
        noise.read_ascii_raw(broken)
