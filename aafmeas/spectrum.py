# ==============================================================================
# spectrum.py                Tones and THD over whole periods
# ==============================================================================

import numpy as np

POINTS_PER_PERIOD = 256


def whole_periods(time, signal, frequency, points=POINTS_PER_PERIOD):
    """The last whole periods of a record, on a uniform grid of `points` points a period."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 8:
        raise ValueError("time and signal must be equal vectors of at least 8 points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise ValueError(f"the record of {time[-1] - time[0]:.3g} s holds no whole period of {frequency:g} Hz")
    step = np.diff(time)
    if step.max() > period / 16:
        raise ValueError(f"the record has steps of {step.max():.3g} s, too coarse for {frequency:g} Hz")
    count = periods * points
    grid = time[-1] - periods * period + np.arange(count) * (period / points)
    return np.interp(grid, time, signal), periods


def amplitudes(samples, periods, harmonics):
    """Peak amplitude of each harmonic of the record's fundamental."""
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    bins = [periods * harmonic for harmonic in harmonics]
    if bins[-1] >= spectrum.size:
        raise ValueError("a harmonic lies above half the sample rate")
    return np.abs(spectrum[bins])


def thd_dbc(time, signal, fundamental, harmonics=9):
    samples, periods = whole_periods(time, signal, fundamental)
    levels = amplitudes(samples - samples.mean(), periods, range(1, harmonics + 1))
    if levels[0] <= 0:
        raise ValueError("no fundamental in the record")
    return 20 * np.log10(np.sqrt(np.sum(levels[1:] ** 2)) / levels[0])


def _harmonic(frequency, base):
    harmonic = frequency / base
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise ValueError(f"{frequency:g} Hz is not a multiple of {base:g} Hz")
    return int(round(harmonic))


def _source_level(time, source, frequency, base, points):
    inputs, periods = whole_periods(time, source, base, points)
    level = amplitudes(inputs, periods, [_harmonic(frequency, base)])[0]
    if level <= 0:
        raise ValueError(f"no {frequency:g} Hz tone at the source")
    return level


def tone_gain_db(time, source, output, frequency, base, points=POINTS_PER_PERIOD):
    """Gain at one tone, over whole periods of the base frequency (which the tone must be a multiple of)."""
    outputs, periods = whole_periods(time, output, base, points)
    level_out = amplitudes(outputs, periods, [_harmonic(frequency, base)])[0]
    return 20 * np.log10(level_out / _source_level(time, source, frequency, base, points))


def leakage_db(time, source, output, frequency, base, points=POINTS_PER_PERIOD):
    """Everything at the output but DC and the base tone, as a gain against the source tone at `frequency`.

    The residual is taken as the peak of a sine of the same power, so for a clean filter it equals the
    gain at `frequency`, and any distortion, oscillation or clipping can only raise it.
    """
    outputs, periods = whole_periods(time, output, base, points)
    spectrum = np.fft.rfft(outputs) * 2 / outputs.size
    spectrum[0] = 0
    spectrum[periods] = 0
    if outputs.size % 2 == 0:
        spectrum[-1] /= np.sqrt(2)
    residual = np.sqrt(np.sum(np.abs(spectrum) ** 2))
    return 20 * np.log10(residual / _source_level(time, source, frequency, base, points))
