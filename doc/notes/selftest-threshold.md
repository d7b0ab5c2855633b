# Self-test threshold against mismatch

The self-test threshold T is how far rep sits above det with no tone, and the comparator trips when the tone lifts det past rep. We want each nominal margin of the self-test transient (T less the low-tone rise, and the high-tone rise less T) to be at least 4.5 times a bound B on the sigma of the trip, where B is met by 64 mismatch samples of the offset bench at tt, ss_hot, ff_cold and at the two bias extremes. The detector that went with the new gain stage missed that by a wide margin.

Cause: two things. First, the replica carried the same two 18/0.25 um devices as the detector, so the trip sigma was mostly the Vth mismatch of M1 to M4 (about 1 mV a device) seen through the weak-inversion slope, while T was only 0.3 to 0.5 of det. The offset bench read sigmas of 6.3, 5.0 and 8.3 mV at tt, ss_hot and ff_cold (64 samples), against thresholds of 62, 48 and 84 mV. Second, T came from the ROFF drop of ib_off at the replica gates, and the replica current goes exponentially with that drop, so T moved about twice as much as ibias. The offset bench read T at ss_hot as 48 mV with its own ibias of 90 uA and 72 mV at 110 uA, and at ff_cold as 84 mV at 110 uA and 56 mV at 90 uA. In self-test transients on the schematic core (first tank then 6.4 nH, gear at 3 ps), the low margin at ff_cold was 21.8 mV, 2.6 sigmas.

Fix: T is now set by a ratio that neither ibias nor temperature moves, and the replica no longer adds much mismatch.

- The replica pair M3, M4 has 16 units of M1 each and RLR is RL/7.5, so rep sits at 2.18 times det and T at 1.18 times det. The replica's own Vth sigma drops to a quarter of the detector pair's.
- ROFF is 1 um long and only returns ib_off (about 1 mV).
- C1P and C1N are 14 um square and C2P, C2N the least size, so the detector gates see 0.9 of the drain swing instead of 0.59. The larger rise lets T sit higher against the mismatch of M1 and M2, which is now most of the sigma. The divider adds about 9 fF to each gain-stage drain. On the extracted core that moves S21 by -0.03, -0.14, -0.13 and +0.21 dB at tt, ss_hot, ss_cold and ff_cold (sparam bench, old against new detector).
- The comparator input pair and its loads have twice the area, which brings its own offset sigma from 1.6 to 1.2 mV.

The first transient with the wider replica failed at ff_cold, because its gates settle through RGRP into the gate capacitance of 16 units plus the old 5.8 um C1RP, about 40 ns, and rep was still 80 mV low at the low-tone sample. C1RP and C1RN are now the least size and RGRP, RGRN 6.5 kohm, so the replica gates settle in a few ns.

The runs below are on the extracted core with merged fingers (first tank 5.2 nH, second 3.85 nH). T is the trip of the offset bench with nominal devices, the sigma is over its 64 mismatch samples, and the margins and rise come from `signoff sim` of the self-test deck, trap at 4 ps (see the note on the self-test integration step).

| Case | T (mV) | Trip sigma (mV) | Low margin (mV) | High margin (mV) | Rise (mV) |
|---|---|---|---|---|---|
| tt | 189 | 5.0 | 134.6 | 434.6 | 570 |
| ss_hot | 178 | 4.2 | 159.3 | 55.6 | 219 |
| ss_hot, ibias 110 uA | 216 | 4.9 | 190.1 | 84.3 | 281 |
| ff_cold | 203 | 6.2 | 56.6 | 877.8 | 935 |
| ff_cold, ibias 90 uA | 167 | 5.3 | 63.0 | 844.0 | 907 |
| ss_cold | 174 | not run | 113.1 | 474.2 | 588 |

With B at 7 mV, the least margin (55.6 mV, ss_hot) is 7.9 B. The offset bench leaves out the mismatch of the RF path and of the detector's conversion, which moves the low-tone level. Three mismatch samples of the self-test at ff_cold read low margins of 52.4, 50.5 and 38.6 mV against 56.6 mV nominal, and one sample at ss_hot read a high margin of 63.9 mV, so that spread is of the same order as the trip sigma. The rows that ask for a pass in every mismatch sample still cover it.

Because T no longer follows ibias, the tightest cases are now the corners themselves. The high margin is least at ss_hot, where S21 is lowest, and the low margin is least at ff_cold, where it is highest. The bias extremes sit between them, because ibias also sets the gain. T was placed between those two. Scaling the detector levels with the square of S21, the margins would stay above 4.5 B for S21 about 0.4 dB lower or 0.7 dB higher than now, and the self-test would still pass at nominal for about 1 dB lower or 1.4 dB higher. In an operating point of the bias, detector and comparator cells, the detector and comparator draw 93 uA in test mode at tt (107 uA at ff_cold), against 62 uA before.
