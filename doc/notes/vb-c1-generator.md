# Input pair at the edge of triode with the rppd cascode bias

With vb_c1 made of Mc1's Vgs on the 18 um rppd Rc1, M1's Vds less its Vdsat (the kit's vdss) read only 14 mV at ss_hot with ibias at 90 uA, and -57 mV at 45 uA. The drop on Rc1 halves with the current, while Vdsat of M1 falls only from 187 to 171 mV, so the input pair leaves saturation in the low-power mode. M1's drain sat at 0.21 V at full bias, not the 0.3 V that the old label on Rc1 claimed.

The wide-swing bias with a long triode device under the diode (Mc1 of 2 x 0.13 um on Mc2 of 1 x 2 um, gate on vb_c1) failed too. Its drop follows the mobility, so with half bias M1 had 212 mV of Vds at ss_hot but 118 mV at ss_cold. A longer Mc2 (2.5 um) pushed vb_c1 to 0.95 V at ss_hot, where Mp3 ran out of Vsd at 1.08 V and its branch fell 13% below ibias/4, and still left M1 only 3 mV of margin at ss_cold with half bias. The ceiling on vb_c1 is Mp3's Vsd,sat, about 0.235 V at ss_hot with the 24 um units.

Fix: vb_c1 is now the Vgs of a long diode Mc1 (2 x 2 um) on a minimum-length triode device Mc2 (0.3 x 0.13 um) with its gate on vb_c1. The sg13_lv threshold falls by about 0.22 V from L = 0.13 um to L = 2 um (reverse short-channel effect), and that difference sets most of M1's Vds. It does not scale with the current, and it shrinks at cold as Vdsat does. The pMOS mirror units are twice as wide (48 um a 25 uA unit, 12.5 uA a finger), which lowers Mp3's Vsd,sat by about 37 mV.

| Corner | ibias (uA) | M1 Vds (mV) | M1 Vdsat (mV) | M1 margin (mV) | M1c margin (mV) |
|---|---|---|---|---|---|
| tt | 100 | 263 | 181 | 82 | 731 |
| tt | 50 | 218 | 160 | 57 | 816 |
| ss_hot | 90 | 276 | 184 | 93 | 596 |
| ss_hot | 45 | 230 | 165 | 65 | 679 |
| ss_cold | 90 | 228 | 156 | 73 | 673 |
| ss_cold | 45 | 194 | 133 | 61 | 747 |
| ff_cold | 110 | 241 | 175 | 66 | 876 |
| ff_cold | 55 | 200 | 151 | 49 | 962 |

These are schematic figures from the headroom bench. Mp3 still sits about 10 mV into triode at ss_hot with full bias, and the vb_c1 branch reads 5.5% below its ratio there.

## Mismatch of the short triode device

Mc2 set vb_c1 almost as a Vgs of its own, and at 0.3 by 0.13 um it is the smallest device in the bias. The kit's mismatch model gives its threshold a sigma of about 20 mV (3.9 mV um over the square root of its area), with fixed sigmas of 4 nm on W and 2 nm on L on top. On the merged extraction of commit 655841c, `signoff sim signoff/bogfern_lna.toml headroom --corner ss_hot --at ibias=45e-6 --samples 30` read M1's margin from 20.2 to 82.2 mV (mean 61.2, sigma 14.2 mV) around 66.0 mV nominal. One sample in 30 left M1 only 20 mV out of triode in the low-power mode.

Fix: Mc2 is now an array of four levels in series, each of four 0.25 by 0.13 um units in parallel (Mc2a1 to Mc2d4 in lna_bias). Every unit keeps the minimum length, so the array's threshold still follows that of M1c and the difference that sets M1's drain is kept. The array has 16 times the area of one unit, which quarters the threshold spread, and the fixed W and L sigmas average over the units as well.

The units could not simply keep Mc2's old size. Each level sees only a quarter of the drain voltage, so a unit runs with less velocity saturation and less DIBL than the single device did, and four by four units of 0.3 um conduct more than one 0.3 um device. In a trial deck outside the project (the bias and input stage from their schematics, operating point only) vb_c1 fell by 7 mV and M1's margin at ss_hot with half bias went from 66 to 60 mV. Narrower units (0.25 um) bring vb_c1 back up. Mc1 went from 2 to 3 um wide, which trims vb_c1 at full bias, so in the same deck Mp3 sits about 5 mV into triode at ss_hot with full bias, against 10 mV before. The layout draws each level as one four-finger device, and the start-up bench's copies of the generator repeat the sixteen units.

Figures from the headroom bench on the merged extraction of commit de98f47 (Vds from the drawn core, Vdsat from the bench's schematic copy), with the half-bias case at each corner's ibias halved:

| Corner | ibias (uA) | M1 margin before (mV) | M1 margin now (mV) | M1c margin now (mV) |
|---|---|---|---|---|
| tt | 100 | 82.8 | 79.3 | 731 |
| tt | 50 | 58.0 | 63.6 | 807 |
| ss_hot | 90 | 93.7 | 88.5 | 598 |
| ss_hot | 45 | 66.0 | 72.7 | 670 |
| ss_cold | 90 | 73.7 | 80.3 | 663 |
| ss_cold | 45 | 61.8 | 73.7 | 732 |
| ff_cold | 110 | 67.2 | 66.6 | 873 |
| ff_cold | 55 | 49.4 | 53.9 | 955 |

The "before" column is the same bench on the extraction of commit 655841c. Over 30 mismatch samples at ss_hot with 45 uA the margin now reads 56.5 to 85.7 mV (mean 71.8, sigma 7.4 mV), which the row m1_margin_half_bias_mismatch holds at 30 mV or more. At ff_cold with 55 uA, 30 samples read 37.4 to 67.6 mV, though no row asks for that corner. The start-up bench's worst branch error at ss_hot reads 5.2%, against 5.5% before.

What is left of the spread is no longer mostly Mc2. In the trial deck, with 30 samples at ss_hot and half bias and one device group mismatched at a time, the array moved the margin by 4.8 mV sigma and the replica M1r by 5.8 mV. M1r sets vb_cg and so M1's current, and with it M1's Vdsat and the Vgs of M1c.
