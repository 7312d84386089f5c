# ==============================================================================
# post.py                    Figures from a bench's data files
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from . import cutoff, spectrum, wrdata


def run_cutoff(folder, arguments):
    frequency, (magnitude,) = wrdata.read(folder / "cutoff.dat", 1)
    response = cutoff.measure(frequency, magnitude)
    print(f"gain_db = {response.gain_db:.4f}")
    print(f"peak_db = {response.peak_db:.4f}")

    # A -3 dB point only means a 250 kHz Butterworth when the passband is flat.
    if not response.flat:
        raise ValueError(f"fc_khz withheld: gain {response.gain_db:.3f} dB and peaking {response.peak_db:.3f} dB, "
                         f"the response must lie within {cutoff.GAIN_WINDOW_DB} dB of unity and peak less than "
                         f"{cutoff.PEAK_WINDOW_DB} dB (-3 dB point {response.fc_hz / 1e3:.2f} kHz)")
    print(f"fc_khz = {response.fc_hz / 1e3:.3f}")


def run_thd(folder, arguments):
    time, (output,) = wrdata.read(folder / "thd.dat", 1)
    print(f"thd_dbc = {spectrum.thd_dbc(time, output, arguments.f0):.2f}")


def run_function(folder, arguments):
    time, (source, output) = wrdata.read(folder / "function.dat", 2)
    low = spectrum.tone_gain_db(time, source, output, arguments.f1, arguments.f1)
    high = spectrum.tone_gain_db(time, source, output, arguments.f2, arguments.f1)
    print(f"g20k_db = {low:.3f}")
    print(f"g1m_db = {high:.3f}")
    print(f"rejection_db = {low - high:.3f}")


MEASURES = {"cutoff": run_cutoff, "thd": run_thd, "function": run_function}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aafmeas.post")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, default=20e3, help="THD fundamental in Hz")
    parser.add_argument("--f1", type=float, default=20e3, help="passband tone in Hz")
    parser.add_argument("--f2", type=float, default=1e6, help="stopband tone in Hz")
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
