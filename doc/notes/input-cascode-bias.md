# CG replica could not repeat the drain voltage with the cascode gate at vdd

With the cascodes M1c and M2c at vdd, the M1 drain sits at vdd less a Vgs, from 0.46 V at ss to 0.72 V at ff. A diode-connected replica only reaches Vds = Vgs, about 0.57 V. At L = 0.13 um that difference put M1 up to 12% off its ratio at ff_cold, and a cascoded replica with its gate at vdd has no room left for its own diode connection at 1.32 V.

Fix: the input cascodes take their gate from vb_c1, a diode stacked on a 0.25 V rppd drop, and the replica M1cr shares that gate. The replica's M1r gate connects to its cascode drain (a wide-swing cascode mirror), so M1 and M1r see the same drain voltage at every supply. vb_c1 has 1.35 pF to vss and carries only common mode, since the two halves' signal currents cancel there. The gain-stage cascodes keep their gates at vdd, because the rppd degeneration there divides the Vds error by 1 + gm Rs and the replica M5r with its gate at vdd stays within 1% of M5.
