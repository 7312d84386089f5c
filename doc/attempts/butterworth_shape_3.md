# butterworth_shape of aaf4, attempt 3: equal noise gains at the summing nodes

Row: as in attempt 1.

What was done: a resistor across the summing nodes of each integrator that carries less conductance
than the most loaded one, so that all four stretch their time constants alike as the gain-bandwidth
moves and only the phase lag is left; the whole-unit corrections searched again with the shunts in
place, and the noise computed as in the budget of `sizing/ladder.py`. Run with
`python3 sizing/shape_attempts.py shunt` on the single-pole op-amps and the committed network:

```
equal noise gains by shunts across the summing nodes (single-pole model)
  noise gains without: 4.16, 1.10, 1.34, 2.82
  shunts: integrator 2 45.8 kohm across the pair, integrator 3 49.7 kohm across the pair, integrator 4 104.8 kohm across the pair
  corrections searched again: {'rin1': 2, 'rf12': 6, 'r21': 6, 'r23': 12, 'r32': 5, 'r34': -2, 'r43': -2, 'rd1': 2}
  worst deviation over the four cases: 0.243 dB
  noise at ib = 3.33 uA: resistors 102.2 uVrms, op-amps 93.2 uVrms, total 138.3 uVrms
  without the shunts: total 80.5 uVrms
```

Result: the shape comes within the row on the model, but the shunts raise the op-amps' noise gain
and add their own noise, 138 uVrms in all against the 100 uVrms row of the specification. Not built.
Design failure notes, 2.7.
