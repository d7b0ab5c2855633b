# Narrower input cascodes raise the noise figure

The noise contributors put the input cascodes M1c and M2c at 0.28 of F at ss_hot on the extraction, and the plan's section on the resistance of the RF paths put that down to the capacitance at d1. We tried a narrower M1c to cut it. On the merged extraction at ss_hot, M1c of 48 um instead of 64 um raised NF from 4.05 to 4.23 dB, and 32 um raised it to 4.73 dB with S21 1.4 dB lower.

Cause: M1 has almost no spare Vds at ss_hot. At the operating point it sits at 0.20 V against a Vdsat of 0.19 V, with a gds of 1.5 mS, so the impedance at d1 is set by M1's output conductance as much as by the capacitance. A narrower M1c needs more Vgs for the same current, which pulls d1 down and M1 further into triode. We then repeated the trial with the bias following, in a trial netlist with Mc1 and M1cr scaled with M1c and vb_c1 raised by about 70 mV so that M1 stays saturated. M1c of 48 um still read 0.03 dB worse and 32 um 0.15 dB worse, because M1c's gm falls with its width while most of the d1 capacitance stays (M1's drain junction, its Cgd and the wiring). A wider M1c (96 um) read 0.05 dB worse, because its drain adds capacitance at o1 and detunes the first tank.

What was done: M1c keeps M1's current density, so it went from 64 to 72 um when M1 went from 80 to 88 um, and the noise came from the input pair's current instead. Two ways to lower the cascodes' share without a size change showed up on the way, both measured on the merged extraction at ss_hot:

| Change | NF at ss_hot (dB) |
|---|---|
| none | 4.05 |
| vb_c1 about 70 mV higher, M1 Vds 0.27 V, gds 1.1 mS | 3.97 |
| M1 drawn with its drain on the 8 inner strips (3 um² less junction at d1) | 4.02 |
