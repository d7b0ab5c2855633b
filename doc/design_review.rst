Design review
=============

The plan was read by reviewers who had only the specification and the plan. They worked concrete cases through it by hand, and every fix below was folded into the plan before the first circuit. A second reading of the plan added the cases R2-1 to R2-4, and building the first cut added B-1 and B-2. A review of the first cut added C-1 to C-5, the review of the gain step, the CPU budget and the drawn core added GS-1 to GS-5, and drawing the core added L-1 to L-3. Building the model, the sequencer's testbench and flow, the Cc/Cgs sweep and the IIP3 record added M-1 to M-5. A review of the landed core found R3-1 to R3-5, the review of the resistance budget, the drawn self-test blocks and the modes found RB-1 to RB-5 (of which RB-1, RB-2, RB-3 and RB-5 are built here, and RB-4 waits for the modes), and redrawing the core added L-4. The review of the redrawn core found RD-1 to RD-4 and, reading the repairs before they were built, RR-1 to RR-5, and the repairs added L-5. Drawing the self-test blocks added L-6 to L-8.

The last column says what covers each case and whether that run exists and passes. Rows DR-1 to B-2 quote the first cut, judged on the schematic in the ``signoff run`` of commit 07465c9. Since then the core has been drawn and every RF row simulates its extraction, and the rows up to M-5 quote the CI run of commit c8a042f, on the first drawn core. Rows R3-1 to L-4 quote the redrawn core with the series resistance of its RF paths, in the sign-off of commit 9213ca4, which the clean-clone CI run of commit d767141 repeated figure for figure, except where a row names a later run. Rows RD-1 onwards, RB-2 and L-4 quote the ``signoff run`` of commit bbf73e1 (SIGNOFF PASS, 46 of 46 spec items), in which every path resistance is the larger of the listing's and Magic's. RB-3 and L-6 to L-9 quote the clean-clone CI runs of commits 1694b86 and ab42ff1, the first with all five cells drawn (SIGNOFF PASS for all three configurations, the same figure in every row), except where a row names another run.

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
     - sparam (s11 at most -14.5 dB) and noise (nf at most 4.04 dB) pass at all four corners. The planted fault that wires each Cc to its own side is caught by the s11 row. The Cc/Cgs sweep (make cc-sweep) shows that the cascode does not hold d1 fully still (M-1).
   * - DR-2
     - At ss_hot every internal source is 358/290 hotter than the 290 K reference, and Gm,eff down to 14 mS gives NF of 4.5 to 4.6 dB before extraction.
     - high
     - Input stage at 2 x 1.25 mA, Gm,eff kept at 18 mS or more at ss_hot. The noise bench has its source at 290 K and a noiseless load.
     - noise runs and passes at ss_hot, 4.04 dB on the schematic of the first cut and 4.05 dB on the extracted core (the CI run of commit c8a042f). The noise contributors are tabulated by make noise-parts.
   * - DR-3
     - Replica diodes at VDS = VGS while the devices they set sit at other VDS, plus the Ls drop, put the branch currents 10 to 38% off their ratio, so start-up can never settle within 10%.
     - high
     - Replica stacks repeat the VDS and the source drop. The input cascodes take their gate from vb_c1 so that the replica can repeat their drain voltage (B-2).
     - startup runs and passes at all four corners, worst branch 1.4 to 6.0% from its ratio at the end of the run.
   * - DR-4
     - The rise H moves with LNA gain, detector conversion and injector together, 8 to 12 dB against a 5.3 dB window.
     - high
     - Degenerated gain stage, threshold from a replica detector driven by an rppd offset at its gate, threshold near the window's geometric centre.
     - selftest passes at all four corners (rise 72 to 389 mV) and selftest_mismatch passes in all 16 samples at tt, ss_hot and ff_cold. Later the threshold moved to a replica ratio (C-1). make crossings ran the self-test at the four crossing corners, where it passed with H/T from 1.49 (ff, 1.08 V, 85 C) to 5.30 (ss, -40 C, bcs passives).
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
     - selftest. The crossing record (make crossings) ran the self-test with 50 ohm on each antenna pin: it passed at tt (rise 274 mV) and failed at ss_hot (rise 86 mV), so the README's Ports section requires open antenna pins during the self-test, and the case stays in signoff/pending.
   * - DR-8
     - A first stage of about 10 into an undegenerated second stage gives 27 to 30 dB, an IIP3 near -25 dBm and a low compression point.
     - medium
     - S21 aimed at about 16 dB with rppd degeneration in the second stage, and the high self-test step 10 dB below the output 1 dB point.
     - macro gain_db passes at all corners, 14.5 to 17.9 dB. The model's IIP3 at tt is -9.2 dBm and the extracted two-tone IIP3 -9.5 to -13.3 dBm over the corners (make iip3). The high self-test step puts the output 10.7 to 14.4 dB under the model's 1 dB point (make iip3).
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
     - Row logic_bench: the sequencer testbench repeats the test with clk stopped while test_en is low and restarts it without rst_n, with the detector switched between good and bad, and checks that every repeat measures afresh. It also drops rst_n and test_en in every state with clk running and stopped. The planted fault that takes pass from the high sample alone is caught by this row.
   * - R2-3
     - The tester steps its tone only after it sees level change, and an RF generator may need microseconds, so the high sample still sees -25 dBm.
     - medium
     - The Ports table of the README states that six clk periods must cover the tester's level settling plus 120 ns, so a slow generator needs a slower clk.
     - Row logic_bench: the testbench's late tone holds pass up to six periods less 122 ns at 50 and 190 ns clk and with a 1 us tester at 190 ns, and the true limit is eight periods less 120 ns (M-2).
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
   * - C-1
     - The self-test margins at the bias extremes held 3.3 sigma (low margin at ff_cold, ibias 90 uA) and 3.7 sigma (high margin at ss_hot, ibias 110 uA) over 8 samples, and the printed margins left out the comparator's own offset. The threshold came from ROFF carrying ib_off, so it moved twice as much as ibias.
     - high
     - The replica pair is 16 units of the detector pair with RLR = RL/7.5, so the threshold is 1.18 times det and neither ibias nor temperature moves it. The detector gates see 0.9 of the drain swing, and the comparator pair and loads have twice the area. A bench without RF (offset) measures the trip of the comparator against det, mismatch included, 64 samples at tt, ss_hot, ff_cold and the two bias extremes. Its sigma is held under B = 7 mV, and every nominal margin of the self-test transient at those five cases at 4.5 B (31.5 mV).
     - Rows selftest_offset (sigma 5.03, 4.15 and 6.19 mV at tt, ss_hot and ff_cold, 4.86 and 5.33 mV at the bias extremes, 64 samples each) and the margin rows (least 56.4 mV low at ff_cold, 51.2 mV high at ss_hot) pass. The pass-in-every-sample rows pass in all 64 samples, least margins 35.8 mV low (ff_cold) and 33.3 mV high (ss_hot). make long (64 samples at tt, ss_hot and ff_cold) passed all 192, with the high margin at ss_hot at 4.7 of its own sigmas (mean 47.0, sigma 10.0 mV), because RF-path mismatch adds to the offset.
   * - C-2
     - The first cut's CI used 12,400 s of CPU on 8 cores, 95% of it in 72 self-test transients, so a two-core machine would need about 105 of CI's 120 minutes before any extraction.
     - high
     - A convergence study of the self-test step (trap against gear, each step against a quarter of it). Trap at 6 ps met the 1% criterion at tt but still needed about 10,800 s for the self-tests. The decks run trap at 8 ps, whose error is recorded (rise 1.3% low, low margin at most 1% high, high margin up to 10% low at ss_hot). The extraction's fingers are merged (L-2). ``.ci/run`` prints the CPU seconds of the whole run.
     - The CI run of commit c8a042f used 6942 s of CPU in 1032 s of wall time on 8 cores, as .ci/run prints. The self-test step misses the 1% criterion (note on the self-test step).
   * - C-3
     - The macro bench drove 20 mV on each side, -27 dBm available from 100 ohm, while its comment and the README said -30 dBm.
     - low
     - 14.14 mV a side, 28.3 mV of differential peak EMF, which is -30 dBm.
     - macro at every corner (function rows). Gain 14.8 to 18.4 dB.
   * - C-4
     - Output match and common-mode stability were not printed. Sdd22 was -7.2 dB at ss_hot and -7.1 dB at ss_cold.
     - medium
     - The sparam post prints s22_max_db, k_cm_min and delta_cm_max. The output match was recentred (Co 10.2 um square, Lo 3.85 nH), which lifts the worst corner, but -10 dB at every corner is out of reach because cap_cmim moves the series reactance by about 40 ohm between ss and ff (note on the output match). S22 is not gated.
     - Printed at every corner: S22 -10.0 dB at tt and -7.0 dB at ss_hot, ss_cold and ff_cold on the extraction, common-mode K at least 136 and \|delta\| at most 0.87. S22 misses -10 dB at three corners (note on the output match).
   * - C-5
     - Resized detector and comparator devices were labelled "retune" instead of giving their reason.
     - low
     - Each size in the detector and comparator table now gives its reason (divider ratio, replica ratio, the sigma that an area buys).
     - The table in the detector and comparator type-out script, read in full.
   * - GS-1
     - With gain_step high during the self-test, S21 falls 8 to 12 dB and the rise 6 to 16 times while the threshold stays, so the test fails.
     - high
     - lna_ctrl drives the step switch from a NAND of the buffered gain_step and test_off, so the switch is off whenever test_en is high.
     - Row selftest_gain_step (self-test at ss_hot with gain_step held high). Passes.
   * - GS-2
     - The CPU cap was broken by the plan's own figures, and an extraction that keeps each finger as its own device multiplies device evaluations.
     - high
     - As C-2, and the models configuration takes signoff's extraction with the fingers merged through its ``extracted`` key (L-2).
     - The CI run of commit c8a042f used 6942 s of CPU in 1032 s of wall time on 8 cores, as .ci/run prints. The self-test step misses the 1% criterion (note on the self-test step).
   * - GS-3
     - A sigma over mean from 8 or 16 samples scatters too widely to hold a 4.5 sigma budget.
     - high
     - As C-1: the sigma comes from 64 samples of the offset bench at each of the five cases, and the nominal margins from the full transient.
     - Rows selftest_offset (sigma 5.03, 4.15 and 6.19 mV at tt, ss_hot and ff_cold, 4.86 and 5.33 mV at the bias extremes, 64 samples each) and the margin rows (least 56.4 mV low at ff_cold, 51.2 mV high at ss_hot) pass. The pass-in-every-sample rows pass in all 64 samples, least margins 35.8 mV low (ff_cold) and 33.3 mV high (ss_hot). make long (64 samples at tt, ss_hot and ff_cold) passed all 192, with the high margin at ss_hot at 4.7 of its own sigmas (mean 47.0, sigma 10.0 mV), because RF-path mismatch adds to the offset.
   * - GS-4
     - Drawing the three leaves apart leaves the o1 route in no layout, while its estimated load is removed.
     - medium
     - lna_core is drawn as one cell by one Magic Tcl script, o1 and the gain-step leg included. lna_core.spice has no wire capacitors, and the estimated loads of the wires outside the core are in lna_top.
     - The analog configuration passes DRC, LVS, pex and its two rows on lna_core, and its planted layout fault is caught by LVS. Every row of the models configuration simulates the extraction. S21 14.9 to 18.4 dB, NF at most 4.05 dB, S11 at most -14.4 dB, K at least 224 on the extraction.
   * - GS-5
     - A step set by a switch's on-resistance spreads 2.5 to 2.8 times over the corners.
     - medium
     - The step is set by Rst1 and Rst2 (rppd, like Rp) across the first tank, switched by the 44 um pMOS Mst, whose 65 ohm at ss_hot is 14% of the leg.
     - Rows gain_step_drop, gain_step_s11, gain_step_k and gain_step_delta at every corner. Step 9.3 to 10.6 dB, S11 at most -14.4 dB, K at least 1143 with gain_step high; all pass.
   * - L-1
     - On the first extraction S21 fell from 17.3 to 9.6 dB at tt and K went below 1 above 17.5 GHz. The cascodes M5 and M6 had 12 fF from drain to source in their own metal, which with the source node's capacitance gives a negative output conductance, and the p and n halves of the RF nets were coupled by parallel tracks.
     - high
     - The finger strips stay on Metal1 inside each device, with drains and sources taken out on combs at opposite ends, the p and n tracks are 2.4 um apart with vss shields between p and n devices, and Rst1, Mst, Rst2 sit together beside o1. Ld went to 5.2 nH to recentre the first tank on the extracted capacitance.
     - sparam rows at every corner on the extraction. K at least 224 and S21 at least 14.9 dB at every corner.
   * - L-2
     - Magic writes each finger as its own device. Simulated that way, one self-test ran for over 8 minutes, and S21 read 4 dB lower than with the fingers merged, because each finger carries the edge terms of a whole device.
     - medium
     - ``make extracted`` merges the fingers of signoff's extraction into one device each (widths, areas and perimeters summed, ng the count) and keeps every capacitor. The models configuration takes that netlist, which signoff checks against the schematic.
     - The merge script's tests, and every row of the models configuration. The CI run of commit c8a042f used 6942 s of CPU in 1032 s of wall time on 8 cores, as .ci/run prints. The self-test step misses the 1% criterion (note on the self-test step).
   * - L-3
     - The off gain-step switch hangs its junction capacitance on the first tank through Rst, which cost 1.1 dB of S21 at every corner.
     - medium
     - Rp went from 1.2 to 1.8 kohm and the switch is no wider than the 15% rule needs (44 um).
     - sparam rows at every corner (note on the gain-step load).
   * - M-1
     - The plan and the README took Cc as 3.9 Cgs with A of about 0.8 and Gm,eff of about 1.8 gm. The Cc/Cgs sweep gives A = 0.55 and Gm,eff = 1.57 gm at the design point, because 3.9 was Cc over the whole gate capacitance, Cgs ends on M1's own swinging source, and d1 still swings 1.5 times the source through Cgd.
     - low
     - No circuit change, since the stage meets its budget on the extraction (Gm,eff 21.4 mS against 18 to 28 mS, S11 at most -14.4 dB). The README and the schematic's notes give the simulated figures (note on the input boost).
     - make cc-sweep (doc/cc_sweep.md), where a charge balance with Cgd and the whole gate capacitance matches the simulated A within 0.002, and the core's rows in the analog configuration.
   * - M-2
     - The README said that the detector and the synchronizer need the two clk periods between six and eight. The sequencer captures cmp on the eighth edge after level changes, and the synchronizer stages come after that edge, so the true limit is eight periods less 120 ns.
     - low
     - The README keeps six periods less 120 ns as the tester rule and says that it holds two periods in hand.
     - Row logic_bench (late-tone group), whose boundary search found 39.9 ns at 20 ns clk, 280.0 ns at 50 ns and 1399.9 ns at 190 ns.
   * - M-3
     - Yosys's FSM recoding turns the state register one-hot with one flop set at reset, and the kit's only flop with a set is a scan cell.
     - medium
     - The flow keeps the RTL's binary encoding (SYNTH_ARGS = -nofsm), so every flop resets to 0.
     - Rows flow_violations, flow_setup and flow_hold (0 violations, setup slack 11.5 ns at the slow corner, hold slack 0.099 ns at the fast corner, 5% derate).
   * - M-4
     - With the sequencer's pins on the left and right edges, clk sat 0.3 um from a via stack of the ring, and one Metal3 spacing violation took about 165 s of CPU in the detailed router.
     - low
     - The pins are placed on the top and bottom edges only (PLACE_PINS_ARGS), and the tracks and layer adjustment follow the cells' grid. A flow run takes about 46 s of CPU.
     - Row flow_violations.
   * - M-5
     - Two-tone runs at -30 and -25 dBm a tone (model) and -35 and -30 dBm a tone (extracted core) gave intercepts that moved with level, up to 2.2 dB at ff_cold, because higher orders join in.
     - low
     - The model bench runs -40 and -35 dBm and fails if the two intercepts differ by more than 0.5 dB. make iip3 runs -40 dBm with -45 dBm as its check (note on the two-tone levels).
     - The model bench at every corner, and make iip3 (doc/iip3.md).
   * - R3-1
     - Resistance is in no row. The sign-off extracts capacitance only and the kit's standard MOS model has no gate resistance, while the first drawn core had one via cut a level on its 0.5 um RF nets. With hand counts of those paths (37 ohm on g1, 35 ohm on g3) in series, NF read 4.89 dB at ss_hot.
     - high
     - The layout script lists every RF path and RF gate it draws, priced at the kit's high-end values, and ``make extracted`` puts them in series at the device terminals of the merged extraction that every row of the models configuration simulates. A project row holds NF at ss_hot at 4.2 dB or less on that netlist.
     - Row nf_ss_hot_resistance, 3.84 dB. doc/resistance.md (``make resistance``) lists every path within its budget and the cost of the resistances, +0.15 dB of NF at tt and +0.16 dB at ss_hot.
   * - R3-2
     - The layout script was a table-driven row placer with a channel router, so every RF net took a track across its row, and the RF gates were reached through single cuts.
     - medium
     - layout/lna_core.tcl draws an RF floorplan with every device at a written position and every RF wire drawn by hand, the gates contacted at both ends and g1 and g3 on gate buses fed by via arrays (note on the RF floorplan). It is 546 lines, longer than the 300 we aimed at.
     - The analog configuration passes DRC, LVS, pex, its rows (Gm,eff 20.9 to 26.5 mS, input resistance 67 to 78 ohm) and its layout fault. The resistance listing in doc/resistance.md.
   * - R3-3
     - The p and n sides were not mirror images in their coupling. vb_c1 coupled 6.9 fF to d1_n and 1.6 fF to d1_p, and d1, o2 and st were 15 to 21% apart between p and n.
     - medium
     - The floorplan draws the two halves symmetric about one axis, and ``make symmetry`` fails CI when the p and n capacitance of any RF net are more than 10% apart.
     - ``make symmetry`` in CI, every pair within 6.0% (s3). vb_c1 now couples under 1 fF to either d1.
   * - R3-4
     - signoff's own resistance extraction (``parasitics = "rc"``) read S21 of 6.39 dB at tt against 13.51 dB for its capacitance-only extraction of the same layout, because it joins pieces of rfin_p through resistors of 34 kohm to 821 Mohm.
     - medium
     - None in the design. The resistance listing of the layout stands in, and the item stays open in signoff/pending as ``resistance_extraction`` with a ``tool:`` reason.
     - The note on the RC extraction, with the runs that gave these figures.
   * - R3-5
     - The choice of the kit's standard MOS model over its RF model (rfmode=1) was written nowhere.
     - low
     - A note on the RF MOS model gives the reason. The RF model belongs to the kit's separate RF device, and its fixed gate resistance of about 40 ohm an instance read NF 4.30 dB at tt and 5.31 dB at ss_hot on the merged extraction of the first core.
     - The runs named in that note.
   * - RB-1
     - Even budgeted resistances add about 0.1 dB at ss_hot, and the first drawn core had only 0.45 dB of margin there.
     - high
     - M1 and M2 went from 80 to 88 um with their cascodes from 64 to 72 um, 1.38 mA a side instead of 1.25 mA (note on the input cascode width), and the new vb_c1 gives M1 more Vds.
     - Row nf_ss_hot_resistance (3.84 dB with the resistances, 3.68 dB without them in ``make resistance``, against 4.05 dB on the first core). doc/noise_parts.md gives F = 2.42 at ss_hot, 0.05 of it from the series resistances.
   * - RB-2
     - vb_c1 rose with the drop on Rc1, which halves with ibias, so M1 left saturation at half bias. Measured on the schematic, M1 had only 14 mV of Vds above Vdsat at ss_hot even at full bias, and -57 mV at half.
     - high
     - vb_c1 is the Vgs of a 2 um long diode on a minimum-length device in triode with its gate on vb_c1, and the pMOS mirror units are twice as wide for Mp3's headroom (note on the vb_c1 generator).
     - Rows m1_margin (88.4 mV at ss_hot), m1_margin_half_bias (72.7 mV at ss_hot with ibias 45 uA) and m1_margin_half_bias_mismatch (least 56.5 mV of 30 samples, RD-2). Start-up rows at every corner.
   * - RB-5
     - g1 was left out of the budget. As first drawn it was about 35 ohm, worth about 0.37 dB at ss_hot.
     - high
     - g1 runs straight from the Cc top plate to a gate bus contacted at both ends. Its narrowest via level has 8 cuts rather than the 25 the plan suggested, because a wider bus added gate capacitance and 8 already meet the 2 ohm budget.
     - The resistance listing (g1_p 1.55 ohm and g1_n 1.60 ohm against 2, gates of M1 and M2 1.85 ohm against 2) and row nf_ss_hot_resistance.
   * - L-4
     - With the resistances in the rows the loopback path lost 0.3 dB at ss_hot, the high margin there fell from 51.2 to 35.9 mV, and one mismatch sample failed with 19.0 mV of averaged margin.
     - high
     - The injector Rinj went from 105 to 99 ohm, which puts the high margin at ss_hot and the low margin at ff_cold near 48 and 50 mV (note on the loopback level).
     - Rows selftest_mismatch, selftest_high_margin and selftest_low_margin: in the sign-off of commit 9213ca4 the nominal high margin at ss_hot is 47.7 mV and the low margin at ff_cold 50.2 mV, and every mismatch sample passes (least 30.3 mV high at ss_hot and 41.4 mV low at ff_cold). In that of bbf73e1, with the larger resistances, the windows before the captures and the new comparator, they read 44.2 and 51.6 mV and every sample passes.
   * - RD-1
     - The resistance listing ended o1 and o2 at their port labels in the middle of the band, while the RF current goes on to a Ck or Co plate, and layout/rf_resistance.py dropped the riser records without a word. Magic's high-end extraction read more than the listing on every path (o1 4.12, o2 4.18, s3 3.69 to 3.79, rfin 1.25 to 1.35 ohm), so at least eight paths were over budget while doc/resistance.md said that every path was within it.
     - medium
     - Every path names where its current comes from and ends there, and a record with no path line fails the listing (note on the resistance listing at the port labels). Magic's extraction in the kit's hrhc style is reduced path by path in ``make extracted``, and each row takes the larger figure (RR-4). The output bands lost the Via3 arrays along their length, which Magic priced as contact tiles (note on bands covered in cuts). o1, o2, rfin, s3, g3 and vdd_M6 stay over budget (L-5).
     - doc/resistance.md from ``make resistance`` on commit bbf73e1: both figures of every path, and the cost of each pair over its budget at ss_hot (0.02 dB of NF and 0.06 dB of S21 in all). Row nf_ss_hot_resistance, 3.88 dB. tests/test_magic_resistance.py and tests/test_rf_resistance.py.
   * - RD-2
     - Mc2 (0.3 by 0.13 um) set vb_c1 with its own threshold mismatch. Over 30 samples at ss_hot with ibias 45 uA, M1's margin read 20.2 to 82.2 mV (sigma 14.2 mV) on the extraction of 655841c, and only the nominal was a row.
     - medium
     - Mc2 is a 4 by 4 series-parallel array of 0.25 by 0.13 um units, which keeps the short devices' threshold with 16 times the area, and Mc1 is 3 um wide so that Mp3 keeps its headroom (note on the vb_c1 generator). The array is drawn in the bias rows as four-finger cells (note on the four-finger bias cells).
     - Row m1_margin_half_bias_mismatch: 56.5 to 85.7 mV over 30 samples, sigma 7.45 mV. Rows m1_margin and m1_margin_half_bias, and the start-up rows.
   * - RD-3
     - A mismatch sample at ss_hot failed with 19 mV of averaged high margin, 5.2 offset sigmas. Simulated again, det less rep read 18.7 mV at the high capture, and cmp rose 9.6 ns after it, because the first stage of the comparator swings nb about 0.4 V through MN3's 0.45 pF gate. The window after the capture added only 1 mV, so the slow comparator alone failed the sample.
     - high
     - MN3 is 2.8 by 0.7 um (two fingers) and the input pair 4 by 1.5 um a finger. The same sample now decides 79 ns before the capture (note on the comparator decision).
     - Rows selftest_overdrive_* (RR-1) and the self-test margin and mismatch rows.
   * - RD-4
     - The tool row on signoff's rc extraction quoted resistors of 34 kohm to 821 Mohm, figures of an older layout.
     - low
     - The row quotes the rc extraction of commit 78738f2: pieces of rfin_p joined through 13.1 to 13.4 kohm, and 21 nets tied to ground through 1e15 ohm (note on the RC extraction).
     - ``resistance_extraction`` in signoff/pending.
   * - RR-1
     - At 10 mV of overdrive the old comparator needed 185 to 265 ns against about 115 ns left in the wait, so no limit of 10 mV on the dynamic overdrive could be met.
     - high
     - As RD-3. MN3 alone at a quarter of its area still needed 13 mV. Two effects that the estimate left out also slow the decision: det settles with about 22 ns through RL and the comparator's gates, and at ff_cold the tail kicks rep by about 95 mV when det falls, which the smaller pair reduces.
     - Rows selftest_overdrive_high_ss_hot, _low_ss_hot, _high_ff_cold and _low_ff_cold, at most 5 mV in every one of 16 samples: 3.5 to 4, 2, 1 and 3 to 3.5 mV, against 34.5 to 61 mV for the old comparator on commit 655841c.
   * - RR-2
     - An overdrive measured against det less rep counts the comparator's offset a second time, and 10 mV plus 4.5 sigmas exceeds the 31.5 mV margin rows.
     - medium
     - The overdrive is measured beyond each sample's own DC trip and held at 5 mV, which leaves 4.5 sigmas for any trip sigma under 5.9 mV.
     - The overdrive rows beside the offset rows, whose largest sigma is 5.81 mV at ff_cold. That leaves the low margin row 0.4 mV beyond 5 mV and 4.5 sigmas.
   * - RR-3
     - The high margin was averaged over 390 to 428 ns, after the capture at 390 ns. A deck that starts the comparator from its disabled state can never fail the low decision at ff_cold.
     - medium
     - Both windows end 2 ns before their captures, 190 to 228 ns and 350 to 388 ns (note on the high margin window). The overdrive bench starts each direction from a settled decision for the other tone and steps det 40 ns after level.
     - Rows selftest_low_margin, selftest_high_margin and their bias variants, and the overdrive rows.
   * - RR-4
     - One scale factor cannot take Magic's default-style resistances to high-end values, Magic's gate paths hold the poly contacts but no channel poly, and shorting a group's terminals prices a 16-strip band only to its nearest tap.
     - medium
     - Magic runs in the kit's hrhc style, the current is shared equally among a group's terminals in one nodal solve, and the gate figure is compared with the listing's path plus its contacts, with the channel poly added once.
     - ``make extracted`` and doc/resistance.md. The tests of scripts/magic_resistance.py solve a series chain, two branches in parallel and a group fed in equal shares, each in both orders, and fail on a garbled or missing netlist.
   * - RR-5
     - A search for the dynamic overdrive through the whole macro would run one d_cosim transient a trial, about 2,300 CPU s.
     - medium
     - The overdrive bench holds only the bias, detector, replica and comparator, and runs every trial of a sample in one ngspice process.
     - 228 CPU s for 2 corners and 16 samples on commit 8a5bfe4. The CPU time that .ci/run prints.
   * - L-5
     - Layouts that brought o1 and o2 within 2 ohm with wider risers and plates added 5 to 12 fF to the tanks. S21 at ss_hot without resistances fell from 15.51 to 15.16 dB, and the self-test's high margin there to 30.9 mV, under its row, with one mismatch sample failing.
     - medium
     - The risers and plates keep their size, and o1 and o2 stay at 2.6 to 3.0 ohm, whose excess costs 0.001 dB of NF and 0.014 dB of S21 at ss_hot. The resistance sits in series with a tank of a few hundred ohms, so it matters much less than the capacitance (note on the wider output risers).
     - doc/resistance.md, and the self-test rows of the sign-off of commit bbf73e1.
   * - RB-3
     - Only lna_core's fingers were merged. Magic writes the 57 MOS of the self-test blocks as about 223 devices, which would take a self-test run from about 90 to 220 s and the 77 self-test runs of a sign-off to about 17,000 CPU s against the hard 10,000.
     - high
     - The four blocks' extractions are merged by the same script as the core's and reach every row through their ``extracted`` keys. One self-test at tt was timed on them before the rows ran there: 183 s of CPU a run, not from the device count but because the detector's coupling capacitances filled in the default solver's matrix. The whole-macro transients and the overdrive bench use KLU, about 102 s a run, and the merged extractions leave out dummy fingers with every terminal on one net (note on the self-test step).
     - The timed self-test in the note on the self-test step. The CI run of commit ab42ff1 printed 7339 s of CPU and 1102 s of wall time on 8 cores.
   * - L-6
     - As first drawn, the detector put about 15.5 fF of wiring on each of gp and gn and 7 to 8 fF on each gain-stage drain. The divider passed about 0.86 of the swing instead of 0.9, the o2 tank moved down, and the self-test's high margin at ss_hot fell from 50.2 to 20.2 mV, under its row; S21 at ss_hot fell from 15.08 to 14.48 dB.
     - high
     - C1P and C1N are 14 by 24 um instead of 14 by 14 um and Lo is 3.65 nH instead of 3.85 nH, chosen among seven trials at ss_hot on copies of the extraction (note on the detector's divider and the output tank).
     - Rows selftest_high_margin (42.5 mV at ss_hot) and selftest_low_margin (53.7 mV at ff_cold), every mismatch sample passing, and the s21 rows (14.69 dB at ss_hot).
   * - L-7
     - The comparator's drawn wiring put 9.6 fF on nb, 4.1 fF of it to na, and the high decision at ss_hot needed 6 to 6.5 mV of overdrive in every sample, over its 5 mV row.
     - high
     - MN3 is 2 by 0.5 um instead of 2.8 by 0.7 um, the na and nb drops are 4 um apart and clear of the tail strap, and the pair's drain bars are 0.75 um apart, which leaves 7.5 fF on nb. The shorter MN3 moves the systematic trip at ss_hot from 1.76 to 2.69 mV (note on the comparator's decision on the drawn comparator).
     - Rows selftest_overdrive_*: 5, 2, 1 and 4.5 to 5 mV, two of them at the limit. Row comparator_trip of the self-test configuration (2.69 mV at ss_hot against 3 mV).
   * - L-8
     - On the drawn blocks the trip sigma at ff_cold read 6.75 mV in the sign-off of commit 7b03e72 and 5.76 mV in the CI run, whose netlists differ only by dummy fingers left out, which shifts the mismatch draws (5.81 mV on the schematics). Sigma there sits at about the 5.9 mV for which RR-2's 5 mV of overdrive and 4.5 sigmas fit inside the 31.5 mV margin rows.
     - medium
     - None in the design yet. The nominal low margin at ff_cold, 53.7 mV, holds 5 mV and 4.5 sigmas of either figure (30.9 or 35.4 mV), and every mismatch sample passes there (least 35.2 mV in the CI run, 35.2 mV over 64 samples in ``make long``). The README's open items say so.
     - Rows selftest_offset (5.76 mV at ff_cold against 7 mV), selftest_low_margin and selftest_mismatch.
   * - L-9
     - In the defect coverage, C1P open (the detector divider on o2_p) passes the self-test at tt and ss_hot with the rise within 3% of the sound circuit's, while the detector bench with equal drives reads 55% of the rise from one side alone. det therefore reads mostly o2_n in test mode, so a fault on the o2_p side of the detector, or on that drain, is seen only through what it does to the other side.
     - medium
     - None yet. The coverage page lists it as an escape with that reason; why the two drains swing unequally with the tone on rfin_p alone has not been looked into.
     - doc/coverage.md (``make coverage`` on commit c281f6e).
   * - P-1
     - rfout at 50 ohm a pin to ground fails the self-test at ff_cold; a bond-wire vdd without decoupling makes the macro oscillate in common mode there.
     - medium
     - The Ports and Pins tables name both conditions.
     - No sign-off row.
