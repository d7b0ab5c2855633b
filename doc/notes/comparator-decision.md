# Comparator too slow to decide at small overdrive

The comparator's first stage (MP2, MP3 into the mirror MN1, MN2) drives nb, and nb drives MN3 against the 20 uA of MP4. A decision from low to high needs nb to travel from near vss to MN3's Vgs at 20 uA, about 0.4 V, and a decision from high to low brings it back from near the tail. The first stage moves nb with gm times the overdrive only.

When the resistances of the RF paths entered the rows, a mismatch sample at ss_hot failed with 18.97 mV of averaged high margin (note on the loopback level), 5.2 times the offset sigma there.

Cause: with MN3 at 11.2 by 5.6 um, nb carried about 0.45 pF, which the first stage could not swing in the time left. We ran a copy of the selftest_trace deck directly in ngspice at ss_hot with seed 16 and the injector at its former 1.35 um, which gives that sample again (extracted core, self-test blocks from their schematics, commit 655841c otherwise). det less rep crossed zero 59 ns after level rose and read 18.7 mV at the high capture (390 ns). nb rose from 0.04 V at 230 ns to only 0.435 V at 390 ns, and cmp rose at 399.6 ns, 9.6 ns after the capture, so pass stayed low. The averaging window after the capture (note on the high margin window) read only 1 mV more than the one before it, so the slow comparator alone failed the sample.

A copy of the overdrive bench that writes its waveforms shows two more effects that the self-test sees. det settles through RL into the detector filter and the comparator's gates with a time constant of about 22 ns at ss_hot, more than the 10 ns of RF and CF alone. When det falls from the high reading at ff_cold, the tail node follows it and kicks rep down through MP3's gate by about 95 mV (MN3 already short, old pair), so det less rep crosses zero long after det itself has settled.

Fix: MN3 is 2.8 by 0.7 um (two fingers) instead of 11.2 by 5.6 um, about a 32nd of the gate area, and the input pair is 4 by 1.5 um a finger instead of 8 by 1.5 um. The short MN3 sits at a higher threshold than the long MN1, so W/L is 4 instead of 2: with the old pair and nominal devices, the systematic offset at ss_hot read 3.4 mV at W/L 2 (1.4 by 0.7 um) and 0.6 mV at W/L 4, and it reads 1.4 mV with the new pair. The smaller pair loads det less and kicks rep less. The comparator's offset sigma rises by about a third (table below), which adds little to the trip sigma, because the detector pair sets most of it.

The overdrive is the least step of det beyond the sample's own DC trip at which cmp is right at the capture, det stepped 40 ns after level from the other tone's reading, in 0.5 mV steps. Each figure below is the range over 16 mismatch samples of `signoff sim signoff/bogfern_lna.toml overdrive --corner CORNER --samples 16 --at low_reading_mv=L --at high_reading_mv=H` (L, H = 160, 47 at ss_hot and 50, 882 at ff_cold, the selftest bench's nominal margins there), on the schematics of the bias, detector and comparator. The old comparator ran on commit 655841c with the bench as first written (0.2 ns time step), the new one on commit 653f2b4 (0.5 ns, which read the same figure in every sample at ff_cold as 0.2 ns). The DC offset is det less rep at the trip.

| Comparator | Corner | High decision (mV) | Low decision (mV) | DC offset sigma (mV) |
|---|---|---|---|---|
| MN3 11.2/5.6, pair 8/1.5 | ss_hot | 34.5 to 35.5 | 48 to 51 | 1.21 |
| MN3 11.2/5.6, pair 8/1.5 | ff_cold | 11.5 to 12 | 57.5 to 61 | 1.38 |
| MN3 2.8/0.7, pair 4/1.5 | ss_hot | 3.5 to 4 | 2 | 1.63 |
| MN3 2.8/0.7, pair 4/1.5 | ff_cold | 1 | 3 to 3.5 | 1.88 |

On the way there, with nominal devices: MN3 alone at a quarter of its area (5.6 by 2.8 um) still needed 13 mV for the high decision at ss_hot, a sixteenth (2.8 by 1.4 um) 6 mV, and 2.8 by 0.7 um with the old pair 4.5 mV at ss_hot (high) and 5.5 mV at ff_cold (low). Doubling the tail current (with MN3 at half its width) gained 1.5 mV at ff_cold with the old pair and lost 1.5 mV with the new one, so the tail stays at 20 uA.

With the new comparator, the sample that failed (same private run as above, injector at 1.35 um) sets pass: cmp rises at 310.9 ns, 79 ns before the capture, with 18.5 mV of det less rep over 350 to 388 ns. On commit 653f2b4 the offset bench reads trip sigmas of 4.34, 3.79 and 5.22 mV at tt, ss_hot and ff_cold (4.23, 3.65 and 5.15 mV before), 4.43 mV at ss_hot with ibias 110 uA and 4.48 mV at ff_cold with 90 uA (`signoff sim signoff/bogfern_lna.toml offset --corner tt,ss_hot,ff_cold --samples 64 -j 2`). On the same commit the selftest bench sets pass at tt, ss_hot and ff_cold with low and high margins of 134.6 and 432.2, 159.7 and 48.3, and 50.0 and 882.4 mV (`signoff sim signoff/bogfern_lna.toml selftest --corner tt,ss_hot,ff_cold --samples 0 -j 2`), and every one of 8 mismatch samples passes at ss_hot with ibias 110 uA (least high margin 53.1 mV) and at ff_cold with 90 uA (least low margin 51.3 mV), each with `--samples 8` and `--at ibias=...`.
