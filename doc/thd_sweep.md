# THD against amplitude and tone

The filter's harmonic distortion at slow_cold is given for differential output amplitudes of 0.2 to 1.2 Vppd and tones of 5 to 100 kHz. Every point simulates the filter with the op-amp extracted from its layout, after the trim search, as the THD row of the specification does at 0.8 Vppd and 20 kHz.

Written by `make thd-sweep`, which ran `signoff sim benches/aids.toml thd_sweep --corner slow_cold --at fin=HZ -j 1` for each tone, 3 runs at a time, on tree `669bd20-dirty`, in 146 s.

## 1. Method

The deck `benches/thd_sweep.sp` reads the gain at the tone from an AC point after the trim search and sets the input amplitude to the target output amplitude divided by that gain. Each amplitude is a transient of its own from the operating point, which settles for whole periods, at least 20 us, and then records two periods at 256 points a period. THD is taken by FFT over those two periods, from the 2nd to the 9th harmonic, and the output amplitude is the fundamental that the same FFT finds. Figures far below the limit, under about -110 dBc, depend on the simulator's tolerances (reltol 1e-4) and were not checked at tighter settings.

## 2. Results

THD never rises above -60 dBc: every point that simulated lies below it, up to 1.2 Vppd at every tone. The highest THD is -90.32 dBc, at 1.2 Vppd and 100 kHz, 30.3 dB from the limit.

The runs at each tone chose the trim code and read the gain below.

| Tone (kHz) | Trim code | Gain at the tone (dB) | Settling (periods) |
|---:|---:|---:|---:|
| 5 | 7 | -0.050 | 1 |
| 10 | 7 | -0.049 | 1 |
| 20 | 7 | -0.047 | 1 |
| 50 | 7 | -0.036 | 1 |
| 100 | 7 | -0.081 | 2 |

The table gives every point, with the input amplitude that the deck applied.

| Tone (kHz) | Target output (Vppd) | Input (Vppd) | Output (Vppd) | THD (dBc) | Note |
|---:|---:|---:|---:|---:|---|
| 5 | 0.2 | 0.2011 | 0.2000 | -129.94 |  |
| 5 | 0.4 | 0.4023 | 0.4000 | -117.43 |  |
| 5 | 0.6 | 0.6034 | 0.6000 | -110.03 |  |
| 5 | 0.8 | 0.8046 | 0.8000 | -104.52 |  |
| 5 | 1.0 | 1.0057 | 0.9999 | -99.90 |  |
| 5 | 1.2 | 1.2069 | 1.1999 | -95.66 |  |
| 10 | 0.2 | 0.2011 | 0.2000 | -129.17 |  |
| 10 | 0.4 | 0.4023 | 0.4000 | -117.15 |  |
| 10 | 0.6 | 0.6034 | 0.6000 | -109.75 |  |
| 10 | 0.8 | 0.8045 | 0.7999 | -104.26 |  |
| 10 | 1.0 | 1.0056 | 0.9999 | -99.64 |  |
| 10 | 1.2 | 1.2068 | 1.1999 | -95.40 |  |
| 20 | 0.2 | 0.2011 | 0.2000 | -123.87 |  |
| 20 | 0.4 | 0.4021 | 0.4000 | -116.09 |  |
| 20 | 0.6 | 0.6032 | 0.6000 | -108.84 |  |
| 20 | 0.8 | 0.8043 | 0.8000 | -103.34 |  |
| 20 | 1.0 | 1.0054 | 0.9999 | -98.72 |  |
| 20 | 1.2 | 1.2064 | 1.1999 | -94.47 |  |
| 50 | 0.2 | 0.2008 | 0.2000 | -122.12 |  |
| 50 | 0.4 | 0.4017 | 0.4000 | -112.64 |  |
| 50 | 0.6 | 0.6025 | 0.6000 | -105.51 |  |
| 50 | 0.8 | 0.8033 | 0.7999 | -99.89 |  |
| 50 | 1.0 | 1.0041 | 0.9999 | -95.31 |  |
| 50 | 1.2 | 1.2050 | 1.1999 | -90.98 |  |
| 100 | 0.2 | 0.2019 | 0.2000 | -117.61 |  |
| 100 | 0.4 | 0.4038 | 0.4000 | -111.15 |  |
| 100 | 0.6 | 0.6056 | 0.6000 | -104.77 |  |
| 100 | 0.8 | 0.8075 | 0.7999 | -99.43 |  |
| 100 | 1.0 | 1.0094 | 0.9999 | -94.76 |  |
| 100 | 1.2 | 1.2113 | 1.1999 | -90.32 |  |

![THD against output amplitude](figures/thd_sweep.png)

## 3. Harmonics in the stopband

At 50 and 100 kHz the upper harmonics lie at or above the 250 kHz cutoff, in the stopband, where the filter attenuates them (by 4.9 dB at the 3rd harmonic of 100 kHz and 3.0 dB at the 5th of 50 kHz for a nominal Butterworth response). Distortion that arises ahead of the output is reduced there, so THD at these tones can read lower than the op-amps' own distortion.
