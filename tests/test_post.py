# ==============================================================================
# test_post.py               Bench post-processing from data files
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from aafmeas import post, wrdata

CASES = Path(__file__).parent / "cases"


def write(path, scale, *vectors):
    path.write_text("".join(" ".join(f"{x:.9e} {v:.9e}" for v in values) + "\n"
                            for x, *values in zip(scale, *vectors)))


def butterworth(frequency, f0):
    s = 1j * frequency / f0
    return np.abs(1 / (s * s + np.sqrt(2) * s + 1))


def test_cutoff_prints_figure(tmp_path, capsys):
    frequency = np.logspace(3, 7, 81)
    write(tmp_path / "cutoff.dat", frequency, butterworth(frequency, 250e3))
    assert post.main(["cutoff", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fc_khz"]) == pytest.approx(250, rel=0.005)


def test_cutoff_withheld_when_peaked(tmp_path, capsys):
    frequency = np.logspace(3, 7, 81)
    s = 1j * frequency / 196.5e3
    write(tmp_path / "cutoff.dat", frequency, np.abs(1 / (s * s + s + 1)))
    assert post.main(["cutoff", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "fc_khz =" not in printed
    assert float(printed.split("peak_db = ")[1].split()[0]) == pytest.approx(1.25, abs=0.05)


def test_function_rejection(tmp_path, capsys):
    time = np.linspace(0, 2 / 20e3, 20001)
    source = 0.2 * np.sin(2 * np.pi * 20e3 * time) + 0.2 * np.sin(2 * np.pi * 1e6 * time)
    output = 0.2 * np.sin(2 * np.pi * 20e3 * time) + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    write(tmp_path / "function.dat", time, source, output)
    assert post.main(["function", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rejection_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(printed["leak_db"]) == pytest.approx(-20.0, abs=0.05)


def test_function_counts_oscillation_as_leakage(tmp_path, capsys):
    time = np.linspace(0, 2 / 20e3, 20001)
    source = 0.2 * np.sin(2 * np.pi * 20e3 * time) + 0.2 * np.sin(2 * np.pi * 1e6 * time)
    output = (0.2 * np.sin(2 * np.pi * 20e3 * time) + 0.02 * np.sin(2 * np.pi * 1e6 * time)
              + 0.5 * np.sin(2 * np.pi * 260e3 * time))
    write(tmp_path / "function.dat", time, source, output)
    assert post.main(["function", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["g1m_db"]) == pytest.approx(-20.0, abs=0.05)
    assert float(printed["rejection_db"]) == pytest.approx(-20 * np.log10(np.hypot(0.5, 0.02) / 0.2), abs=0.05)


def test_noise_shares_printed(tmp_path, capsys):
    (tmp_path / "noise.raw").write_text((CASES / "noise_plot.txt").read_text())
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vn_op2_uv"]) == pytest.approx(12.0, rel=1e-3)
    assert float(printed["vn_res_uv"]) == pytest.approx(25.0, rel=1e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["thd", "--dir", str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().out


def test_garbled_file_fails():
    with pytest.raises(wrdata.DataError, match="not a row of numbers"):
        wrdata.read(CASES / "garbled.dat", 1)
    with pytest.raises(wrdata.DataError, match="columns"):
        wrdata.read(CASES / "short_row.dat", 1)


def test_thd_sweep_prints_each_level(tmp_path, capsys):
    time = np.linspace(0, 3 / 5e3, 3 * 256 + 1)
    for level, third in ((200, 0.0), (800, 1e-3)):
        amplitude = level / 2e3
        output = amplitude * (np.sin(2 * np.pi * 5e3 * time) + third * np.sin(2 * np.pi * 15e3 * time))
        write(tmp_path / f"thd_sweep_{level}.dat", time, output)
    assert post.main(["thd_sweep", "--dir", str(tmp_path), "--f0", "5000.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["thd_200_dbc", "thd_800_dbc", "vout_200_vppd", "vout_800_vppd"]
    assert float(printed["vout_800_vppd"]) == pytest.approx(0.8, rel=1e-3)
    assert float(printed["thd_800_dbc"]) == pytest.approx(-60.0, abs=0.1)
    assert float(printed["thd_200_dbc"]) < -100


def test_thd_sweep_without_files_fails(tmp_path, capsys):
    assert post.main(["thd_sweep", "--dir", str(tmp_path), "--f0", "5000.0"]) == 1
    assert "no thd_sweep_*.dat file" in capsys.readouterr().out
