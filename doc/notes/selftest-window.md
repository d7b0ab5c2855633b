# Self-test window closing at ss_hot

With the tanks fixed, the self-test still had its least room at ss_hot, where S21 is lowest and the rise goes with its square. Two settings moved that room.

Cause: the detector cell was designed for 10 uA from ib_det, while the first bias cell sank 20 uA. Bringing the sink down to the designed 10 uA cut the rise at ss_hot to 45.7 mV (the row asks for 40) and the high margin to 16.8 mV, because the weak-inversion pair converts in proportion to its current while the threshold offset stays at 10 uA through ROFF. The injector of 121 ohm also left H/T at about 2.6 at tt, under the 3.2 that centres the window for the gain spread we have.

Fix: ib_det stays at 20 uA (0.6 uA in each detector device, as the detector labels give), ib_off and ib_cmp are 10 uA, and the injector is 105 ohm. In `signoff sim` runs at the four corners this gave rises of 72 to 389 mV and H/T between 1.5 (ss_hot) and 4.8 (ff_cold), inside 4/3 to 20/3. The sign-off of commit 07465c9 then passed every mismatch sample, with 15.8 mV as the least high margin (ss_hot, ibias 110 uA).
