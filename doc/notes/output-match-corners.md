# Output match over the corners

The first cut had Sdd22 of -10.0 dB at tt but -7.2 dB at ss_hot, -7.1 dB at ss_cold and -13.6 dB at ff_cold, in the sign-off of commit 07465c9. We wanted -10 dB or better at every corner, as long as no binding row paid for it.

Cause: the output network is an L match from the gain-stage drain (about 1.3 kohm with Lo's loss) down to 50 ohm a side, with the series cap_cmim Co and the shunt Lo. Its Q is near 5, so Co carries about 200 ohm of reactance, and the kit moves cap_cmim by 10% between wcs and bcs. That alone shifts the output reactance by about 40 ohm differential between ss and ff, on top of the device capacitance at o2. In `signoff sim` runs of the sparam bench the differential output impedance at 5.2 GHz read 79+39j ohm at ss_hot and 72-40j ohm at ff_cold with the match centred at tt (76+4j ohm). With a spread of 80 ohm, no centring puts all four corners inside the -10 dB circle over 5.0 to 5.4 GHz.

What was done: Co is now 10.2 um square (155 fF) and Lo 4.0 nH, which centres the reactance and raised the worst corner from -5.4 to -6.0 dB (tt -10.3, ss_hot -8.1, ss_cold -8.0, ff_cold -6.0 dB on the schematic). S21 rose by 0.4 dB at tt and 0.6 dB at ss_hot. Lowering the match Q with an rppd across Lo would narrow the spread, but each halving of the drain resistance costs about 3 dB of S21, which the self-test window at ss_hot cannot spare. On the extracted core the reactance moved again, and Lo went to 3.85 nH. In the CI run that the README reports, the worst S22 over the band is -10.0 dB at tt and -7.0 dB at ss_hot, ss_cold and ff_cold. S22 is not a row of the specification, so the figure stays printed (s22_max_db of the sparam bench) and is not gated.
