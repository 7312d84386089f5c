# butterworth_shape of aaf4, attempt 1: corrections refined on the extracted sweeps

Row: the worst deviation of aaf4's response from a fourth-order Butterworth with the same -3 dB
point, 0.1 to 2 fc, at every corner, at most 0.3 dB (`signoff/aaf4.toml`).

What was done: `sizing/ladder.py --refine` keeps the extracted filter's measured deviation at each
corner (the cutoff bench's `cutoff.dat`) and adds only the change that the single-pole model
predicts for a change of whole units; a steepest descent over one- to three-unit moves of one branch
and one-unit moves of two picks the corrections with the least predicted worst deviation. Each
round ran the cutoff bench at the four corners on the extracted blocks (`signoff sim
signoff/aaf4.toml cutoff --corner typ,slow_cold,fast_hot,fast_cold`).

| Network | typ | slow_cold | fast_hot | fast_cold | Worst |
|---|---:|---:|---:|---:|---:|
| corrections from the model alone | +0.541 at 2 fc | +0.917 at 2 fc | +0.247 at 0.71 fc | +0.663 at 2 fc | 0.917 |
| first refinement (predicted 0.406) | +0.157 | +0.434 at 2 fc | -0.393 at 1.51 fc | +0.173 | 0.434 |
| second refinement (predicted 0.409) | +0.167 | +0.401 at 2 fc | -0.415 at 1.55 fc | +0.138 | 0.415 |
| second, resistors 1.1 % higher to centre the trim range, run `ci-b88a4c2` | +0.164 | +0.410 at 2 fc | -0.401 at 1.54 fc | +0.148 | 0.410 |

Result: the fast_hot and slow_cold ends sit at equal and opposite deviations, so no further whole
unit lowers the worst; the row reads 0.410 dB against 0.3 dB. Design failure notes, 2.7.
