# The input boost is smaller than the equations say

The Cc/Cgs sweep (`make cc-sweep`) showed that the input stage reaches A = 0.55 and Gm,eff = 1.57 gm at the design point, where the README and the notes in the lna_input schematic claimed A of about 0.8 and Gm,eff of about 1.8 gm, with Cc about 3.9 times Cgs.

Cause: the 3.9 was Cc over the whole gate capacitance (102 fF), not over Cgs (63 fF with its overlap, so Cc/Cgs is 6.1). The equations also take the far end of Cgs as ground, while it is M1's own source, which swings against the opposite pin, and they assume that the cascode holds d1 still. On the schematic d1 swings 1.5 times the source, so Cgd pulls the gate the same way as Cgs. A charge balance at the gate, A = (Cc - Cgs - k Cgd)/(Cc + Cgg) with k the d1 swing over the source swing, matches the simulated A within 0.002 at every point of the sweep.

Fix: the circuit stays as it is, because the stage meets its own budget on the extraction (Gm,eff 21.4 mS at tt against 18 to 28 mS, S11 at most -14.4 dB at every corner). The README and the schematic's notes now give the simulated figures, and doc/cc_sweep.md has the sweep with both equations and the charge balance. A larger Cc would buy little, since A only reaches 0.63 at Cc/Cgs of 8.
