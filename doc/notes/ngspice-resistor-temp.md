# Noise source at 317 K instead of 290 K

The first noise bench gave its two 50 ohm source resistors `temp=16.85`, meaning 290 K. The noise figure came out about 0.2 dB high at every corner.

Cause: ngspice 45 reads a resistor's instance `temp` as an offset from TNOM (27 C), not as an absolute temperature. A one-resistor `.noise` deck gave 317 K for `temp=16.85`, 300.15 K for `temp=0` and 290 K for `temp=-10.15`, at `.temp` of 27, 85 and -40 C alike. `dtemp` is an offset from the circuit temperature, so it would move with the corner.

Fix: the noise bench sets `temp=-10.15` on the source resistors, which is 290 K at every corner, with a comment beside them. The measurement tests in `tests/cases/measure` pin the 290 K reference with a matched source (F = 1) and a 6 dB pad (F = 4).
