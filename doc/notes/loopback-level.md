# Self-test sample failed at ss_hot once the RF paths had resistance

With the series resistance of the RF paths in the merged extraction, `signoff run signoff/bogfern_lna.toml` on commit 6d2bbb0 failed the selftest_mismatch row: sample 16 of 16 at ss_hot left pass low. The nominal high margin at ss_hot had fallen from 51.2 to 35.9 mV, still above its row of 31.5 mV, and the rise from 214 to 198 mV. Sample 16 read a high margin of 18.97 mV in the averaging window and still failed, while samples with 25.2 and 25.7 mV passed.

Cause: the resistances cost the loopback path about 0.3 dB at ss_hot (rfout at the high step read -18.95 dBm against -18.70 dBm on the same extraction without them, from `signoff sim` of the selftest bench at ss_hot on both netlists), and the rise follows the power. The failing sample also shows that the comparator needs more than about 20 mV of averaged overdrive at ss_hot in the transient, more than the offset bench's sigma (3.65 mV there) suggests, so the 4.5-sigma rows alone do not guarantee the samples.

Fix: the injector Rinj (and its dummy Rinjd) went from 1.35 to 1.25 um, 105 to 99 ohm. The window is shared between the high margin at ss_hot and the low margin at ff_cold. With 1.2 um the nominal margins read 53.6 mV (ss_hot, high) and 46.1 mV (ff_cold, low), with 1.35 um 35.9 and 57.9 mV, so 1.25 um puts the two near 48 and 50 mV. In `signoff run signoff/bogfern_lna.toml` on commit 9213ca4 they read 47.7 and 50.2 mV, and every mismatch sample passed, the least at 30.3 mV (high, ss_hot) and 41.4 mV (low, ff_cold).

Simulated again later with seed 16, that sample read 18.7 mV at the high capture and its comparator decided 9.6 ns after it, so the slow comparator was the cause (note on the comparator decision).
