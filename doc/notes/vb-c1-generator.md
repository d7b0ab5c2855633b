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

These are schematic figures from the headroom bench. Mp3 still sits about 10 mV into triode at ss_hot with full bias, and the vb_c1 branch reads 5.5% below its ratio there. Mc2 is small, so mismatch moves vb_c1: over 16 mismatch samples at ss_hot with half bias the margin spread from 25 to 84 mV around 65 mV nominal. A stack of short devices in place of Mc2 would keep its threshold and cut that spread.
