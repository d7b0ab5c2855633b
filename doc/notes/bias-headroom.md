# Bias branches out of their ratio at 1.08 V

The first bias cell put the replica currents 6 to 12% below their ratio of ibias at ss_cold, and the startup bench read 9.6% there against the 10% limit.

Cause: three things at the slow, low-supply corner. The pMOS mirror diode needed 0.76 V of Vsg, which left Mb1 with less Vds than Mb0. The vb_c1 branch sat at 0.93 V, so its pMOS source had only 0.15 V and ran in triode. Channel-length modulation on 1 um devices added a few percent where the output Vds differed from the diode's.

Fix: the pMOS mirror is wider (24 um a 25 uA unit, L = 2 um), Mb0 and Mb1 are 4 um long, and Mc1 is twice as wide, which brings vb_c1 down. A shorter Rc1 (15 um) lowered vb_c1 further but cost 0.1 dB of noise figure at ss_hot, because M1 then has less Vds, so Rc1 stays at 18 um. In the sign-off of commit 07465c9 the worst branch reads 1.4 to 6.0% from its ratio over the four corners.

A second, systematic offset remains: M1 runs 4 to 6% above 16 times its one-finger replica, because a 16-finger device and a single finger do not see the same diffusion edges. The design ratio of M1 and M2 is therefore 12.5 (1.25 mA at 100 uA), as planned, rather than the 12 that the replica's 0.75 x 16 suggests.
