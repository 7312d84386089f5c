# ==============================================================================
# icmr.py                    Input common-mode range from a slow ramp
# ==============================================================================

from dataclasses import dataclass

import numpy as np

CM_ERROR_V = 0.05
GAIN_ERROR_DB = 1.0


@dataclass
class Edge:
    common_mode_v: float
    reached: bool


def periods(time, signal, frequency):
    """Mean and peak-to-peak half amplitude of each whole tone period."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 8:
        raise ValueError("time and signal must be equal vectors of at least 8 points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    period = 1.0 / frequency
    count = int(np.floor((time[-1] - time[0]) / period))
    if count < 2:
        raise ValueError("the record holds fewer than two tone periods")
    if np.diff(time).max() > period / 16:
        raise ValueError("the record is too coarse for the tone")

    # 64 points a period, each period alone
    grid = time[0] + (np.arange(count * 64) + 0.5) * (period / 64)
    samples = np.interp(grid, time, signal).reshape(count, 64)
    phase = np.exp(-2j * np.pi * (np.arange(64) + 0.5) / 64)
    return samples.mean(axis=1), np.abs(samples @ phase) * 2 / 64


def edge(time, cm_in, cm_out, vin, vout, frequency):
    """The input common mode at which the filter first leaves its normal operation.

    The first period is the reference. The edge is the first later period whose
    output common mode is more than CM_ERROR_V from the input common mode, or whose
    tone gain is more than GAIN_ERROR_DB from the reference gain.
    """
    input_cm, _ = periods(time, cm_in, frequency)
    output_cm, _ = periods(time, cm_out, frequency)
    _, input_tone = periods(time, vin, frequency)
    _, output_tone = periods(time, vout, frequency)
    if np.any(input_tone <= 0):
        raise ValueError("the input tone is missing")
    if abs(output_cm[0] - input_cm[0]) > CM_ERROR_V:
        raise ValueError(f"the output common mode is {output_cm[0]:.3f} V against {input_cm[0]:.3f} V "
                         "in the reference period")
    if output_tone[0] <= 0:
        raise ValueError("no output tone in the reference period")

    gain_db = 20 * np.log10(np.maximum(output_tone, 1e-12) / input_tone)
    bad = (np.abs(output_cm - input_cm) > CM_ERROR_V) | (np.abs(gain_db - gain_db[0]) > GAIN_ERROR_DB)
    failing = np.nonzero(bad)[0]
    if failing.size == 0:
        return Edge(common_mode_v=input_cm[-1], reached=False)
    return Edge(common_mode_v=input_cm[failing[0] - 1], reached=True)
