# THD against amplitude and tone

The filter's harmonic distortion at slow_cold is given for differential output amplitudes of 0.2 to 1.2 Vppd and tones of 5 to 100 kHz. Every point simulates the filter with its four leaf blocks extracted from their layouts, after the trim search, as the THD row of the specification does at 0.8 Vppd and 20 kHz.

Written by `make thd-sweep`, which ran `signoff sim benches/aids.toml thd_sweep --corner slow_cold --at fin=HZ -j 1` for each tone, 3 runs at a time, on tree `29bf352`, in 240 s.

## 1. Method

The deck `benches/thd_sweep.sp` reads the gain at the tone from an AC point after the trim search and sets the input amplitude to the target output amplitude divided by that gain. Each amplitude is a transient of its own from the operating point, which settles for whole periods, at least 20 us, and then records two periods at 256 points a period. THD is taken by FFT over those two periods, from the 2nd to the 9th harmonic, and the output amplitude is the fundamental that the same FFT finds. Figures far below the limit, under about -110 dBc, depend on the simulator's tolerances (reltol 1e-4) and were not checked at tighter settings.

## 2. Results

THD never rises above -60 dBc: every point that simulated lies below it, up to 1.2 Vppd at every tone. The highest THD is -89.44 dBc, at 1.2 Vppd and 100 kHz, 29.4 dB from the limit.

The runs at each tone chose the trim code and read the gain below.

| Tone (kHz) | Trim code | Gain at the tone (dB) | Settling (periods) |
|---:|---:|---:|---:|
| 5 | 6 | -0.050 | 1 |
| 10 | 6 | -0.050 | 1 |
| 20 | 6 | -0.051 | 1 |
| 50 | 6 | -0.061 | 1 |
| 100 | 6 | -0.167 | 2 |

The table gives every point, with the input amplitude that the deck applied.

| Tone (kHz) | Target output (Vppd) | Input (Vppd) | Output (Vppd) | THD (dBc) | Note |
|---:|---:|---:|---:|---:|---|
| 5 | 0.2 | 0.2012 | 0.2000 | -127.69 |  |
| 5 | 0.4 | 0.4023 | 0.4000 | -117.01 |  |
| 5 | 0.6 | 0.6035 | 0.5999 | -109.73 |  |
| 5 | 0.8 | 0.8046 | 0.7999 | -104.20 |  |
| 5 | 1.0 | 1.0058 | 0.9999 | -99.56 |  |
| 5 | 1.2 | 1.2070 | 1.1999 | -95.33 |  |
| 10 | 0.2 | 0.2012 | 0.2000 | -126.98 |  |
| 10 | 0.4 | 0.4023 | 0.4000 | -116.87 |  |
| 10 | 0.6 | 0.6035 | 0.6000 | -109.53 |  |
| 10 | 0.8 | 0.8047 | 0.8000 | -104.00 |  |
| 10 | 1.0 | 1.0058 | 0.9999 | -99.35 |  |
| 10 | 1.2 | 1.2070 | 1.1999 | -95.10 |  |
| 20 | 0.2 | 0.2012 | 0.2000 | -123.20 |  |
| 20 | 0.4 | 0.4024 | 0.4000 | -115.83 |  |
| 20 | 0.6 | 0.6035 | 0.6000 | -108.85 |  |
| 20 | 0.8 | 0.8047 | 0.8000 | -103.29 |  |
| 20 | 1.0 | 1.0059 | 0.9999 | -98.59 |  |
| 20 | 1.2 | 1.2071 | 1.1999 | -94.29 |  |
| 50 | 0.2 | 0.2014 | 0.2000 | -119.06 |  |
| 50 | 0.4 | 0.4028 | 0.4000 | -112.16 |  |
| 50 | 0.6 | 0.6042 | 0.6000 | -105.62 |  |
| 50 | 0.8 | 0.8057 | 0.7999 | -100.19 |  |
| 50 | 1.0 | 1.0071 | 1.0000 | -95.48 |  |
| 50 | 1.2 | 1.2085 | 1.1999 | -91.10 |  |
| 100 | 0.2 | 0.2039 | 0.2000 | -116.68 |  |
| 100 | 0.4 | 0.4078 | 0.4000 | -109.28 |  |
| 100 | 0.6 | 0.6116 | 0.5999 | -102.09 |  |
| 100 | 0.8 | 0.8155 | 0.7999 | -97.78 |  |
| 100 | 1.0 | 1.0194 | 0.9999 | -93.83 |  |
| 100 | 1.2 | 1.2233 | 1.1999 | -89.44 |  |

![THD against output amplitude](figures/thd_sweep.png)

## 3. Harmonics in the stopband

At 50 and 100 kHz the upper harmonics lie at or above the 250 kHz cutoff, in the stopband, where the filter attenuates them (by 4.9 dB at the 3rd harmonic of 100 kHz and 3.0 dB at the 5th of 50 kHz for a nominal Butterworth response). Distortion that arises ahead of the output is reduced there, so THD at these tones can read lower than the op-amps' own distortion.
