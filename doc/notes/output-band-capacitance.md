# Wider output risers detuned the tanks

Two layouts brought o1 and o2 within their 2 ohm budget on both the listing and Magic's figure, and both cost more gain than the resistance they saved. The first (commit 1e9e6ca) added Metal5 to both output bands, carried the n drain stacks up between the two bands and widened every stage strip to 0.78 um past the diffusion. The second (commit 24cfe9c) kept the bands on Metal3 and Metal4, but made the risers as tall as the cap plates above allowed, widened the drain plates past the side bars and gave o2_n a TopMetal1 strap over its halves. On the merged extraction without resistances (`signoff sim records/bare.toml sparam noise --corner tt,ss_hot`) S21 read as follows.

| Layout | o1 p, n (fF) | o2 p, n (fF) | S21 tt (dB) | S21 ss_hot (dB) |
|---|---|---|---|---|
| 655841c, before | 22.7, 23.5 | 18.8, 19.3 | 17.55 | 15.51 |
| 1e9e6ca | 35.1, 33.9 | 30.6, 30.2 | 16.23 | 13.86 |
| 24cfe9c | 27.6, 26.8 | 23.6, 23.7 | 17.33 | 15.16 |
| 78738f2, kept | 23.3, 23.4 | 19.3, 19.3 | 17.54 | 15.49 |

Cause: the off-core inductors were sized for the old capacitance, so every femtofarad on o1 and o2 moves both tanks down in frequency. On 1e9e6ca the p to n coupling of o1 rose from 4.3 to 9.8 fF, mostly from the n stacks 0.26 um above the p band, and it counts twice in the differential tank. The resistance itself barely matters there, because it is in series with a tank of a few hundred ohms. On 24cfe9c, with the larger figures in the rows, S21 at ss_hot read 14.78 dB and the self-test at ss_hot (`signoff sim signoff/bogfern_lna.toml selftest --corner ss_hot -j 2`) had a high margin of 30.9 mV against the row's 31.5 mV, and one of its 16 mismatch samples failed with 14.2 mV. The wider strips alone cost 0.06 dB of S21 at ss_hot for a few tenths of an ohm on d1, d3, rfin and s3.

Fix: the risers and drain plates keep their own size, and only the cuts along the bands went (note on the via-covered bands). o1 and o2 stay at 2.6 to 3.0 ohm. On commit 78738f2 S21 at ss_hot reads 15.08 dB with the resistances, and the self-test at ss_hot has a high margin of 43.6 mV with every one of its 16 mismatch samples passing (least 26.3 mV).
