# Wider output bands detuned the tanks

The first cut of the lower-resistance output bands (commit 1e9e6ca) added Metal5 to both bands, widened the p band downwards towards the cascode side bars and carried the n drain stacks up between the two bands. It brought o1 and o2 to 1.6 to 1.9 ohm on both figures, but on the merged extraction without resistances (records/bare.toml, `signoff sim records/bare.toml sparam noise --corner tt,ss_hot`) S21 fell from 17.55 to 16.23 dB at tt and from 15.51 to 13.86 dB at ss_hot against commit 655841c, and NF rose by 0.02 and 0.05 dB.

Cause: o1 went from 22.7 to 35 fF a side and o2 from 18.8 to 30 fF. The p to n coupling of o1 rose from 4.3 to 9.8 fF, mostly from the n stacks 0.26 um above the p band and from the Metal5 of both bands, and it counts twice in the differential tank. The coupling to vb_c1, which is AC ground, rose from 5.2 to 9.2 fF. The off-chip inductors were sized for the old capacitance, so both tanks moved down in frequency.

Fix: the bands keep Metal3 and Metal4 only, the n drain stacks stay within the n band, the p band reaches 0.4 um lower instead of 1.2 um, and o2_n gets its cuts from a TopMetal1 strap over the n halves instead. On commit 24cfe9c o1 carries 27.6 and 26.8 fF and o2 23.6 and 23.7 fF, and S21 without resistances reads 17.33 dB at tt and 15.16 dB at ss_hot. `make symmetry` holds every pair within 10%.
