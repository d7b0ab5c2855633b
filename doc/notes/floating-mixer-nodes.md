# Operating point found only by the transient fallback

The first sign-off noted for the noise, power, macro, startup and self-test benches that the operating point converged only through ngspice's transient fallback, so a node could float.

Cause: those benches coupled the mixer load to rfout through 10 pF (100 pF in the noise bench), but rfout already sits behind the series match capacitor Co inside lna_gain. rfout_p and rfout_n had no DC path, and ngspice reported a singular matrix at rfout_p before it fell back. The noise figure is a small-signal result on that operating point, so it was at risk too.

Fix: the benches put the 100 ohm load straight across rfout_p and rfout_n, with 100 kohm from rfout_p to vss for DC. The notes are gone from the next sign-off, and the figures at tt moved by less than 0.1 dB.
