# Start-up bench on the extracted core

The first CI run on the drawn core gave no start-up figure at any corner ("no such vector as worst").

Cause: the start-up bench read the branch currents as device currents by instance name, such as `@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]`. The extraction renumbers the devices of lna_core, so none of those names exist there.

Fix: the bench now reads M1 to M4 through the elements outside the core. M1 and M2 are the currents of Ls plus those of the balun's 50 ohm, which carries about 15% of them in parallel with Ls. M3 and M4 are the currents of Lo. The three replicas inside lna_bias are read through the drop on their source resistors, against a reference rppd of the same size in the bench fed with the replica's design share of ibias. Those nets carry the extraction's flat names (xbias_s1r), so the bench runs on the drawn core only. In `signoff sim` runs at the four corners the worst branch ends 1.4, 4.7, 6.0 and 4.4% from its ratio at tt, ss_hot, ss_cold and ff_cold, and every branch is inside 10% before the supply ramp ends.
