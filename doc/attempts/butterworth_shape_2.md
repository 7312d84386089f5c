# butterworth_shape of aaf4, attempt 2: a resistor in series with each integrating capacitor

Row: as in attempt 1.

What was done: a resistor in series with each of the eight integrating capacitors gives each
integrator a phase lead that cancels the op-amps' lag at one gain-bandwidth. Run with
`python3 sizing/shape_attempts.py series` on the single-pole op-amps of `sizing/ladder.py`
(5.15 MHz for fast_hot to 7.85 MHz for slow_cold) and the committed network:

```
series resistor with each integrating capacitor (single-pole model, committed network)
  kohm  spread dB  fast_hot dB  slow_cold dB
   0.0      0.917        0.958         0.111
   1.0      0.956        0.491         0.470
   2.0      0.988        0.041         1.008
   3.0      1.014        0.553         1.566
   4.0      1.031        1.108         2.139
   5.0      1.041        1.678         2.718
```

Result: the resistor moves both ends together, as the whole-unit corrections do, but the fast_hot
and slow_cold curves stay 0.92 to 1.04 dB apart at every value, so the worst deviation cannot fall
below about half of that with any corrections. Not built. Design failure notes, 2.7.
