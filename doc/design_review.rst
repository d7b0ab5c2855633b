Design review
=============

The plan was read by reviewers who had only the specification and the plan. They worked concrete cases through it by hand, and every fix below was folded into the plan before the first circuit. A second reading of the plan added the cases R2-1 to R2-4, and building the first cut added B-1 and B-2. The last column says what covers each case at this landing and whether that run exists and passes. Figures are from the schematic, in the ``signoff run`` of commit 07465c9 that the README reports.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, at this landing
   * - DR-1
     - Without a cascode the CG drain swings by the tank gain, Cgd feeds it back, the boost falls from 1.8 to about 1.15 and Rin rises to about 130 ohm a side, so S11 reads about -8 dB and NF 4.9 dB at tt.
     - high
     - M1 and M2 are cascoded (M1c, M2c) and sized for about 13.5 mS with Cc near 3.9 Cgs.
     - sparam (s11 at most -14.5 dB) and noise (nf at most 4.04 dB) pass at all four corners. The planted fault that wires each Cc to its own side is caught by the s11 row. The Cc/Cgs sweep against both equations is not built yet (listed in signoff/pending).
   * - DR-2
     - At ss_hot every internal source is 358/290 hotter than the 290 K reference, and Gm,eff down to 14 mS gives NF of 4.5 to 4.6 dB before extraction.
     - high
     - Input stage at 2 x 1.25 mA, Gm,eff kept at 18 mS or more at ss_hot. The noise bench has its source at 290 K and a noiseless load.
     - noise runs and passes at ss_hot, 4.04 dB on the schematic. There is no extraction yet (listed).
   * - DR-3
     - Replica diodes at VDS = VGS while the devices they set sit at other VDS, plus the Ls drop, put the branch currents 10 to 38% off their ratio, so start-up can never settle within 10%.
     - high
     - Replica stacks repeat the VDS and the source drop. The input cascodes take their gate from vb_c1 so that the replica can repeat their drain voltage (B-2).
     - startup runs and passes at all four corners, worst branch 1.4 to 6.0% from its ratio at the end of the run.
   * - DR-4
     - The rise H moves with LNA gain, detector conversion and injector together, 8 to 12 dB against a 5.3 dB window.
     - high
     - Degenerated gain stage, threshold from a replica detector driven by an rppd offset at its gate, threshold near the window's geometric centre.
     - selftest passes at all four corners (rise 72 to 389 mV) and selftest_mismatch passes in all 16 samples at tt, ss_hot and ff_cold. The crossing records are not built yet (listed).
   * - DR-5
     - Read at rfout the detector sees about 2 mV of gate-referred rise at ss_hot, so matching would need about 1000 um2 devices.
     - high
     - The detector reads the gain-stage drains through a cap_cmim divider, and offset sigma is held under T/12.
     - selftest_mismatch passes its 16 samples at tt, ss_hot and ff_cold. The least comparator margin is 18 mV (README).
   * - DR-6
     - A drain-loaded nMOS detector falls as power rises, so pass would never be set.
     - medium
     - The detector is a pMOS pair whose drain current feeds an rppd load, so det rises with power. det is on the comparator's non-inverting input.
     - loopback_rise and selftest_pass run at all four corners. The measurement tests take the two levels in both orders.
   * - DR-7
     - Single-ended injection drives common mode as well, and a detector reading both doubles H between a floating and a terminated antenna.
     - medium
     - The detector reads only the differential drain voltage, and the self-test benches use the tester's terminations (antenna open, mixer 100 ohm).
     - selftest. The crossing record with the antenna terminated is not built yet (listed).
   * - DR-8
     - A first stage of about 10 into an undegenerated second stage gives 27 to 30 dB, an IIP3 near -25 dBm and a low compression point.
     - medium
     - S21 aimed at about 16 dB with rppd degeneration in the second stage, and the high self-test step 10 dB below the output 1 dB point.
     - macro gain_db passes at all corners, 14.5 to 17.9 dB. The model's IIP3 and the compression record are not built yet (listed).
   * - DR-9
     - About 56 of some 80 CI runs are 5.2 GHz self-test transients whose CPU time was only assumed.
     - medium
     - N_SETTLE of 8 at 50 MHz, 3 ps steps, the self-test timed at tt first, faults aimed at short benches.
     - The self-test at tt took 158 s of CPU on one thread (doc/notes), above the 120 s assumed. The CI run of commit 07465c9 took 1534 s on 8 cores, and .ci/run prints its wall time.
   * - R2-1
     - The threshold carries a copy of ibias while H barely does, and the corners only pair ss_hot with 90 uA and ff_cold with 110 uA, the flattering sides.
     - high
     - Project rows selftest_mismatch_ss_hot_high_bias and selftest_mismatch_ff_cold_low_bias run 8 mismatch samples each at the other bias extreme.
     - Both rows pass in every sample. They hold the tightest margins of the design, 15.8 mV high at ss_hot and 18.4 mV low at ff_cold.
   * - R2-2
     - clk stops outside test mode, so a sequencer that samples test_en on clk keeps a stale pass into the next test.
     - high
     - test_en low clears the sequencer asynchronously like rst_n, and the release of both is synchronized to clk.
     - In the RTL. The logic bench that repeats the test with clk stopped is not built yet (listed). A hand-run co-simulation deck in tests/cases/cosim shows the clear.
   * - R2-3
     - The tester steps its tone only after it sees level change, and an RF generator may need microseconds, so the high sample still sees -25 dBm.
     - medium
     - The Ports table of the README states that six clk periods must cover the tester's level settling plus 120 ns, so a slow generator needs a slower clk.
     - The rule is in the README. The logic bench with a delayed tone is not built yet (listed).
   * - R2-4
     - The block table applied the offset as a drop above the replica output while the budget put it at the replica gate. Taken at the output, T does not follow mobility and H/T spreads by about 5.7.
     - medium
     - The offset is applied at the replica gates (ROFF between ib_det and ib_off), and the comparator compares det and rep directly.
     - selftest at every corner.
   * - B-1
     - The first tank, tuned mostly by MIM, moved its peak from 4.93 to 5.26 GHz with the MIM corners, so S21 spread 6.5 dB and the self-test failed at ss_hot.
     - high
     - Ld of 6.8 nH with no tuning MIM and a 1.2 kohm rppd across each tank (loaded Q near 5).
     - sparam passes at all four corners with S21 from 14.5 to 17.9 dB, and selftest passes at all four corners.
   * - B-2
     - With the input cascode gates at vdd the M1 drain moves with the supply, which no diode replica can follow within 10% at ff_cold.
     - medium
     - Wide-swing cascode bias: M1c, M2c and the replica M1cr share vb_c1.
     - startup passes at all four corners.
