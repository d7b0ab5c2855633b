# First tank detuned by the MIM corners

The first schematic tuned the Ld tank with 3 nH and a 200 fF cap_cmim across it. S21 at 5.2 GHz came out 13.7 dB at ss_hot and 20.2 dB at ff_cold, 6.5 dB apart, and the self-test failed at ss_hot with a 30 mV rise.

Cause: the kit moves cap_cmim by 10% between wcs and bcs, and the tank capacitance was mostly MIM. The peak moved from 4.93 GHz (ss) to 5.26 GHz (ff) while the loaded Q of about 9 left a half bandwidth near 290 MHz, so the detuning alone cost up to 3 dB at the band centre. The self-test rise goes with the square of the gain, so it moved twice as much.

Fix: Ld is now 6.8 nH with no tuning MIM, and a 1.2 kohm rppd across each tank (Rp1, Rp2) sets the loaded Q near 5. The node capacitance is now mostly device and wire, and in `signoff sim` runs of the sparam bench the peaks sat between 5.21 and 5.36 GHz. In the sign-off of commit 07465c9, S21 spans 14.5 to 17.9 dB over the corners and the self-test passes at all four. The extra tank conductance costs about 0.2 dB of noise figure. Later the gain-step leg and the extraction added capacitance to the tank, and it became 5.2 nH with 1.8 kohm across it (notes on the gain-step load and on the first extraction).
