# Gain lost and stability broken on the first extraction

The first drawn core passed DRC and LVS, but on its extraction S21 at 5.2 GHz fell from 17.3 to 9.6 dB at tt, and the differential Rollett K went below 1 above 17.5 GHz at every corner (|S22| reached 1.0014 at 20 GHz). Both broke binding rows.

Cause: the wiring, not the devices. Runs of the sparam bench on edited copies of the extraction showed three parts.

- The cascodes M5 and M6 carried about 12 fF from drain to source in their own finger metal, where the strips of the two terminals ran side by side with vias stacked on them. With the gate at AC ground, a capacitance Cf from drain to source and the source node's own capacitance Cs give an output conductance of about -w² Cs Cf gm / (gm² + w² (Cs + Cf)²), which is negative. Removing only that coupling brought K back above 1.
- The p and n halves of the RF nets ran on parallel tracks in shared channels, and the couplings between them cost about 2 dB of S21.
- The grounded capacitance on o1, and on the gain-step leg behind Rst, detuned the first tank to about 4.7 GHz and added loss.

Fix: layout/lna_core.tcl keeps the finger strips on Metal1 inside each transistor and takes drains and sources out on combs at opposite ends, with the source vias only in the lower part of each finger. M5's drain-to-source coupling fell to 1.4 fF. RF tracks are 2.4 um apart with vss shields between the p and n transistors, and Rst1, Mst and Rst2 sit together beside o1. Ld went from 6.4 to 5.2 nH to recentre the first tank on the extracted capacitance, and Lo from 4.0 to 3.85 nH. In the CI run that the README reports, S21 reads 14.9 to 18.4 dB and K at least 224 at every corner on the extraction.
