# ==============================================================================
# post.py                    Figures from a bench's data files
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import cutoff, icmr, loop, noise, spectrum, wrdata

# points per 20 kHz period, 10 ns at the 1 MHz tone
FUNCTION_POINTS = 5000


def run_cutoff(folder, arguments):
    frequency, (magnitude,) = wrdata.read(folder / "cutoff.dat", 1)
    response = cutoff.measure(frequency, magnitude)
    print(f"gain_db = {response.gain_db:.4f}")
    print(f"peak_db = {response.peak_db:.4f}")
    if arguments.order == 2:
        fitted = cutoff.fit_second_order(frequency, magnitude)
        print(f"q = {fitted.q:.4f}")
        print(f"f0_khz = {fitted.f0_hz / 1e3:.3f}")
    else:
        # the shape against a Butterworth of the filter's order at its own -3 dB point
        shape = cutoff.butterworth_shape(frequency, magnitude, response.fc_hz, arguments.order)
        print(f"shape_db = {shape.deviation_db:.4f}")
        print(f"shape_at_fc = {shape.at_fc:.3f}")
        print(f"atten_1mhz_db = {cutoff.attenuation_db(frequency, magnitude, 1e6):.2f}")
        print(f"atten_2mhz_db = {cutoff.attenuation_db(frequency, magnitude, 2e6):.2f}")

    # A -3 dB point only means a 250 kHz Butterworth when the passband is flat, so a
    # peaked or wrong-gain response leaves the cutoff row without a figure.
    if not response.flat:
        print(f"fc_khz withheld: gain {response.gain_db:.3f} dB and peaking {response.peak_db:.3f} dB, the "
              f"response must lie within {cutoff.GAIN_WINDOW_DB} dB of unity and peak less than "
              f"{cutoff.PEAK_WINDOW_DB} dB (-3 dB point {response.fc_hz / 1e3:.2f} kHz)")
        return
    print(f"fc_khz = {response.fc_hz / 1e3:.3f}")


def run_thd(folder, arguments):
    time, (output,) = wrdata.read(folder / "thd.dat", 1)
    print(f"thd_dbc = {spectrum.thd_dbc(time, output, arguments.f0):.2f}")


def run_thd_sweep(folder, arguments):
    # one file for each output amplitude, named by its target in mVppd
    paths = sorted(folder.glob("thd_sweep_*.dat"), key=lambda path: int(path.stem.split("_")[-1]))
    if not paths:
        raise ValueError(f"{folder}: no thd_sweep_*.dat file; the deck writes each only after its guard passed")
    for path in paths:
        level = path.stem.split("_")[-1]
        time, (output,) = wrdata.read(path, 1)
        samples, periods = spectrum.whole_periods(time, output, arguments.f0)
        fundamental = spectrum.amplitudes(samples - samples.mean(), periods, [1])[0]
        print(f"vout_{level}_vppd = {2 * fundamental:.4f}")
        print(f"thd_{level}_dbc = {spectrum.thd_dbc(time, output, arguments.f0):.2f}")


def run_function(folder, arguments):
    time, (source, output) = wrdata.read(folder / "function.dat", 2)
    points = FUNCTION_POINTS
    low = spectrum.tone_gain_db(time, source, output, arguments.f1, arguments.f1, points)
    high = spectrum.tone_gain_db(time, source, output, arguments.f2, arguments.f1, points)
    leak = spectrum.leakage_db(time, source, output, arguments.f2, arguments.f1, points)
    print(f"g20k_db = {low:.3f}")
    print(f"g1m_db = {high:.3f}")
    print(f"leak_db = {leak:.3f}")

    # Every output component but the passband tone counts as leakage of the stopband
    # tone, so an oscillating or clipping filter cannot read as a good one.
    print(f"rejection_db = {low - max(high, leak):.3f}")


def run_noise(folder, arguments):
    entries = noise.read_ascii_raw(folder / "noise.raw")
    total, groups = noise.shares(entries)
    opamps = 0.0
    for group, value in groups.items():
        # op-amps 3 and 4 exist in aaf4 only
        marks = dict(noise.GROUPS).get(group, ())
        if group.startswith("op") and not any(mark in name for name, _ in entries for mark in marks):
            continue
        print(f"vn_{group}_uv = {value * 1e6:.3f}")
        if group.startswith("op"):
            opamps += value * value
    print(f"vn_ops_uv = {opamps ** 0.5 * 1e6:.3f}")


# printed where a loop never meets the negative real axis on the side looked at
UNBOUNDED_MARGIN_DB = 200.0


def print_margins(names, frequency, gain):
    """Phase margin, crossover and gain margin of one loop; returns its count of 0 dB crossings.

    names gives the printed names of the three figures, in that order.
    """
    phase_name, crossover_name, gain_name = names
    found = loop.margins(frequency, gain)
    print(f"{phase_name} = {found.phase_margin_deg:.2f}")
    print(f"{crossover_name} = {found.crossover_hz / 1e6:.4f}")
    if found.gain_margin_db is None:
        print(f"{gain_name}: the loop phase never reaches -180 deg above the crossover within the sweep; "
              f"printed as {UNBOUNDED_MARGIN_DB:.0f} dB")
        print(f"{gain_name} = {UNBOUNDED_MARGIN_DB:.1f}")
    else:
        print(f"{gain_name} = {found.gain_margin_db:.2f}")
        print(f"{gain_name.replace('_db', '')}_at_mhz = {found.gain_margin_hz / 1e6:.4f}")
    if found.crossings > 1:
        print(f"{phase_name}: the loop gain passes 0 dB {found.crossings} times; read at the last fall")
    return found.crossings


def run_stability(folder, arguments):
    # Every loop must cross 0 dB once, so the count of loops that cross more
    # often is a figure with a row of zero. The filter has one op-amp for each
    # order.
    multiple = 0
    indices = range(1, arguments.order + 1)
    for kind in ("dm", "cm"):
        for index in indices:
            frequency, (real, imaginary) = wrdata.read(folder / f"{kind}loop{index}.dat", 2)
            names = (f"pm_{kind}{index}_deg", f"ugf_{kind}{index}_mhz", f"gm_{kind}{index}_db")
            multiple += print_margins(names, frequency, real + 1j * imaginary) > 1

    for index in indices:
        frequency, (real, imaginary) = wrdata.read(folder / f"cmloop{index}.dat", 2)
        margin = loop.downward_margin(frequency, real + 1j * imaginary)
        if margin is None:
            print(f"gm_down_cm{index}: the loop phase never reaches 180 deg below the crossover, "
                  f"so its gain may fall without bound; printed as {UNBOUNDED_MARGIN_DB:.0f} dB")
            print(f"gm_down_cm{index}_db = {UNBOUNDED_MARGIN_DB:.1f}")
            continue
        print(f"gm_down_cm{index}_db = {margin.gain_db:.2f}")
        print(f"f_down_cm{index}_khz = {margin.frequency_hz / 1e3:.3f}")
    print(f"multiple_crossings = {multiple}")


def run_opamp(folder, arguments):
    multiple = 0
    for names, stem in ((("pm_deg", "gbw_mhz", "gm_db"), "opamp_dmloop"),
                        (("pm_cm_deg", "ugf_cm_mhz", "gm_cm_db"), "opamp_cmloop")):
        frequency, (real, imaginary) = wrdata.read(folder / f"{stem}.dat", 2)
        multiple += print_margins(names, frequency, real + 1j * imaginary) > 1
    print(f"multiple_crossings = {multiple}")


def run_icmr(folder, arguments):
    for direction, name in (("up", "icm_high_v"), ("down", "icm_low_v")):
        time, (cm_in, cm_out, vin, vout) = wrdata.read(folder / f"icmr_{direction}.dat", 4)
        found = icmr.edge(time, cm_in, cm_out, vin, vout, arguments.tone)
        if not found.reached:
            print(f"{name}: the filter still works at the end of the ramp, {found.common_mode_v:.3f} V")
        print(f"{name} = {found.common_mode_v:.3f}")


MEASURES = {"cutoff": run_cutoff, "thd": run_thd, "thd_sweep": run_thd_sweep, "function": run_function,
            "noise": run_noise, "stability": run_stability, "opamp": run_opamp, "icmr": run_icmr}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aafmeas.post")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--order", type=int, choices=(2, 4), default=2,
                        help="filter order: aaf 2, aaf4 4 (cutoff shape, loops to read)")
    parser.add_argument("--f0", type=float, default=20e3, help="THD fundamental in Hz")
    parser.add_argument("--f1", type=float, default=20e3, help="passband tone in Hz")
    parser.add_argument("--f2", type=float, default=1e6, help="stopband tone in Hz")
    parser.add_argument("--tone", type=float, default=100e3, help="common-mode range tone in Hz")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        MEASURES[arguments.bench](Path(folder), arguments)
    except ValueError as error:
        print(f"post {arguments.bench}: {error}")
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
