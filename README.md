# bogfern-lna

bogfern-lna is a 5.2 GHz differential low-noise amplifier hard macro for the 5 GHz WLAN receiver of a wireless microcontroller, on IHP SG13G2 with sg13_lv MOS, cap_cmim and rppd only. Its input is a capacitor cross-coupled common-gate (CCC-CG) pair, followed by a degenerated cascoded common-source stage that drives the 100 ohm mixer input. A gain_step pin lowers the gain by about 10 dB for strong signals. A loopback path, a square-law detector, a comparator and a small sequencer let a production tester check the RF path with a CW tone on a test pin and read a pass bit, with no RF probing.

The core (input stage, gain stage and bias) is drawn in Magic as an RF floorplan, and every RF row is judged on its extraction with the series resistance of its RF paths and gates, each path taken at the larger of the layout script's listing and Magic's own extraction in the kit's high-end style. The self-test blocks (the loopback, the detector, the comparator and lna_ctrl with the buffers) are drawn too, one Magic script each, and every row simulates their extractions with fingers merged. Only lna_bias, which is drawn as part of lna_core, runs from its schematic in the two benches that hold it without the core (offset and overdrive). The sequencer is co-simulated from its RTL.

```
            tone ──► lna_loopback ──┐ (test mode only)
                                    ▼
 rfin_p/n ──► Ls ──► lna_input ──► Ld, Rp ──► lna_gain ──► Lo, Co ──► rfout_p/n
  100 ohm    to vss  CCC-CG pair,  to vdd     degenerated   series     100 ohm
  150 fF pads        cascoded      Rst, Mst   cascoded CS   match
                        ▲          (gain step)   ▲    │ gain-stage drains
 ibias ──► lna_bias ────┴────────────────────────┘    ▼
              │ test-mode sinks            lna_detector (signal pair and replica)
              ▼                                       │ det, rep
 clk, rst_n, test_en ──► lna_sequencer ◄── lna_comparator
                          (Icarus)  │ loop_en, level, pass, done
 gain_step ──────────────────────┐  ▼
                                 lna_ctrl ──► switches, enables, output pins
```

## Results

The extracted figures come from `.ci/run` on a clean clone of commit ab42ff1 with an empty HOME, which ended SIGNOFF PASS for all three configurations, with 46 of 46 spec items and the three planted faults caught in the models configuration, in 1102 s of wall time and 7339 s of CPU on 8 cores. The same run on commit 1694b86, beside `make long`, gave the same figure in every row. The later commits change only documents. Every row simulates the merged extractions of all five drawn cells: lna_core, with the series resistance of its RF paths and gates, each at the larger of the layout's listing and Magic's high-end extraction (doc/resistance.md), and the loopback, detector, comparator and lna_ctrl, capacitance only. The offset, overdrive and headroom benches also hold lna_bias from its schematic (the first two hold the bias without the core, and the headroom bench reads Vdsat from a schematic copy), so signoff marks those rows "met on the schematic". The schematic columns come from `signoff sim signoff/bogfern_lna.toml sparam noise --schematic` on commit 7b03e72, whose schematics are those of the CI run. Both use the off-core inductors tuned for the drawn blocks (Ld 5.2 nH, Lo 3.65 nH), so the schematic's tanks peak away from 5.2 GHz and it reads lower than it would if tuned on its own.

| Row | Limit | tt sch. | tt ext. | ss_hot sch. | ss_hot ext. | ss_cold sch. | ss_cold ext. | ff_cold sch. | ff_cold ext. |
|---|---|---|---|---|---|---|---|---|---|
| S21 at 5.2 GHz (dB) | at least 12 | 15.94 | 16.76 | 14.60 | 14.69 | 15.88 | 16.19 | 16.48 | 18.29 |
| NF at 5.2 GHz, source at 290 K (dB) | at most 4.5 | 3.18 | 3.12 | 3.94 | 3.89 | 2.63 | 2.58 | 2.44 | 2.39 |
| Worst S11, 5.0 to 5.4 GHz (dB) | at most -8 | -14.2 | -14.2 | -15.2 | -15.2 | -14.0 | -14.1 | -13.1 | -13.2 |
| Least K, 0.1 to 20 GHz | above 1 | 187 | 311 | 212 | 354 | 319 | 535 | 204 | 340 |
| Largest \|delta\|, 0.1 to 20 GHz | below 1 | 0.744 | 0.744 | 0.744 | 0.753 | 0.746 | 0.749 | 0.747 | 0.747 |
| Worst S22, 5.0 to 5.4 GHz (dB) | not a row | -6.2 | -7.7 | -9.2 | -5.7 | -8.5 | -5.7 | -3.8 | -9.6 |
| Least common-mode K, 0.1 to 20 GHz | not a row | 122 | 170 | 148 | 205 | 192 | 270 | 116 | 164 |
| Largest common-mode \|delta\| | not a row | 0.837 | 0.855 | 0.855 | 0.872 | 0.852 | 0.869 | 0.819 | 0.838 |

| Row (all five cells drawn and extracted) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| NF with the resistances, project row (dB) | at most 4.2 at ss_hot | | 3.89 | | |
| Supply power, test mode off (mW) | at most 8.5 at tt | 7.68 | | | |
| Whole-macro transient gain, -30 dBm (dB) | at least 12 | 16.71 | 14.57 | 16.00 | 18.29 |
| Bias settling after the ramp (us) | at most 2 | 0 | 0 | 0 | 0 |
| M1's Vds less Vdsat, project row (mV) | at least 50 at ss_hot | | 88.4 | | |
| M1's Vds less Vdsat at half ibias, project row (mV) | at least 50 at ss_hot | | 72.7 | | |
| The same, least of 30 mismatch samples, project row (mV) | at least 30 at ss_hot | | 58.8 | | |
| Detector rise, -25 to -15 dBm (mV) | at least 40 | 576 | 219 | 597 | 935 |
| Self-test pass and done | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Self-test pass, unbiased input (done) | 0 (1) | 0 (1) | 0 (1) | 0 (1) | 0 (1) |
| S21 step with gain_step high (dB) | 8 to 12 | 10.01 | 9.33 | 9.57 | 10.64 |
| Worst S11 with gain_step high (dB) | at most -8 | -14.5 | -15.8 | -14.4 | -13.2 |
| Least K, \|delta\| with gain_step high | above 1, below 1 | 1777, 0.744 | 1864, 0.753 | 2760, 0.749 | 2022, 0.747 |
| NF, stretch (dB) | at most 3.5 at tt | 3.12 | | | |
| Model IIP3, stretch (dBm) | at least -10 at tt | -9.50 | | | |

In the same run the self-test with gain_step held high passed at ss_hot. Drawing the detector moved the RF rows as well, because its input and the wiring of its divider hang on the gain-stage drains: on the drawn blocks with Lo still at 3.85 nH, S21 at 5.2 GHz read 16.67 dB at tt and 14.48 dB at ss_hot, and the worst S22 -5.9 and -4.5 dB (note on the detector's divider and the output tank). The cost of the resistances and doc/resistance.md are of commit bbf73e1, before the self-test blocks were drawn and Lo moved, and `make resistance` has not been rerun since: then the resistances cost 0.18 dB of NF at tt and 0.20 dB at ss_hot, and 0.41 dB of S21. That is more than the 0.15 dB that the plan's budget aims at. Eleven wiring paths are over their budgets on Magic's figure or the listing's (o1, o2, rfin, s3, g3 and vdd_M6), and held at their budgets they gave back 0.02 dB of NF and 0.06 dB of S21 at ss_hot, which doc/resistance.md gives pair by pair. The NF row at ss_hot keeps 0.31 dB in hand.

### Self-test margins

The threshold T is where rep sits above det with no tone, and the comparator trips when the tone lifts det past it. The offset bench measures that trip without RF, mismatch included, and its sigma over 64 samples is held under B = 7 mV. Each nominal margin of the self-test transient must be at least 4.5 B (31.5 mV). The mismatch samples of the full transient must all pass. All figures below are of the CI run above, on the drawn blocks.

| Case | Trip sigma, 64 samples (mV) | Low margin (mV) | High margin (mV) | Samples passed | Least low margin in samples (mV) | Least high margin in samples (mV) |
|---|---|---|---|---|---|---|
| tt | 4.68 | 143.1 | 429.2 | 16 of 16 | 131.0 | 388.4 |
| ss_hot | 4.11 | 172.2 | 42.5 | 16 of 16 | 163.6 | 23.9 |
| ss_hot, ibias 110 uA | 4.77 | 206.0 | 64.6 | 8 of 8 | 196.5 | 45.1 |
| ss_cold | not run | 139.1 | 448.5 | | | |
| ff_cold | 5.76 | 53.7 | 879.1 | 16 of 16 | 35.2 | 864.8 |
| ff_cold, ibias 90 uA | 4.91 | 61.0 | 874.9 | 8 of 8 | 45.9 | 853.6 |

The comparator must also decide in time. The overdrive bench holds the bias, the detector with its replica and the comparator in test mode, steps det through the detector's own filter 40 ns after level from a settled reading of the other tone, and finds for each mismatch sample the least step beyond that sample's own trip at which cmp is right at the capture, in both directions. Over 16 samples it reads 5 mV for the high decision and 2 mV for the low one at ss_hot, and 1 mV and 4.5 to 5 mV at ff_cold, against the project rows' 5 mV, so two of the four rows sit at their limit (note on the comparator's decision on the drawn comparator). The rows were set so that 5 mV of overdrive and 4.5 trip sigmas fit inside the 31.5 mV margin rows for any sigma under 5.9 mV. The trip sigma at ff_cold reads 5.76 mV here, but 6.75 mV in the sign-off of commit 7b03e72, whose netlists differ only by the dummy fingers that the merged extractions now leave out, which shifts every later mismatch draw. 64 samples tell sigma only to about 9%, so at ff_cold sigma sits at about the 5.9 mV where the budget closes. The nominal low margin there (53.7 mV) holds 5 mV and 4.5 sigmas of either figure (30.9 or 35.4 mV). With clk at 5 MHz, where the low reading has settled fully before its capture, the low margin at ff_cold is 50.6 mV (doc/crossings.md).

The margins are averages of det less rep over the 38 ns before each capture. The sequencer takes cmp into its synchronizer on the clk edge that raises level and on the eighth edge after it, at 230 and 390 ns in the self-test bench at 50 MHz, so the windows are 190 to 228 ns and 350 to 388 ns. A window after a capture would read det after the decision had been taken (note on the high margin window). The transient runs trap at 8 ps, which reads the high margin up to 5 mV low at ss_hot and the low margin at most 1% high (note on the self-test step). The spread of the mismatch samples is wider than the offset bench alone predicts, because mismatch in the RF path also moves the detector's reading, which the offset bench does not see. The tightest cases are the corners themselves, because the threshold follows the detector and not ibias: the high margin is least at ss_hot, where S21 is lowest, and the low margin at ff_cold, where it is highest. The least high margin in the samples at ss_hot, 23.9 mV (9.4 mV in the sample set of commit 7b03e72), still passes, because the comparator decides within 5 mV of its own trip (note on the comparator decision). On the schematics the trip sigmas read 4.81, 4.22 and 5.81 mV at tt, ss_hot and ff_cold (commit bbf73e1), within what different sample sets of 64 can tell apart.

`make long` ran on commit c281f6e (the circuits of the CI run above) as `signoff sim records/long.toml selftest --corner tt,ss_hot,ff_cold --samples 64 --out build/long -j 4`, in 90 minutes of wall time and 17,500 s of CPU. It set pass and done in all 192 samples. Over the 64 samples the low margin read 129.4 to 154.0 mV at tt, 161.9 to 179.5 mV at ss_hot and 35.2 to 75.9 mV at ff_cold, and the high margin 373.1 to 461.6, 17.5 to 59.4 and 864.8 to 891.9 mV.

### Defect coverage

doc/coverage.md (`make coverage`, runs on commit c281f6e) puts each of the 13 manufacturing defects of the plan's list into a copy of the netlists, the drawn blocks' merged extractions included, and runs the self-test at tt and ss_hot. Ten are caught at one corner at least: Ld1 open, Rp1 shorted, M3's drain open and the loopback switch stuck open at both, M1's drain or source open, M1's gate on its source, Ls1 open and Co1 open at ss_hot only, and Rs1 shorted at tt only. A defect that costs gain is caught at tt only when it takes the rise under about a quarter of its value, because the window must also pass ss_hot. Three escape at both corners: either Cc open, which the one-sided loopback tone does not see (the rise goes up), and C1P open, because in the self-test det reads mostly the o2_n side, which we have not yet looked into.

### Noise contributors

doc/noise_parts.md lists each device group's share of the noise factor at tt and ss_hot, on the schematic and the extraction with resistances (`make noise-parts` on commit 9213ca4). On the extraction at ss_hot F is 2.42: the input pair takes 0.47, the first tanks 0.28, the input cascodes 0.22, the gain stage with its degeneration and cascodes 0.22, the source inductors 0.07 and the series resistances of the RF paths 0.05. Against the first drawn core (F = 2.54), the input pair's share fell by 0.03, the tanks' by 0.03 and the cascodes' by 0.06, the last mostly because d1 now carries 20 fF instead of 33 to 38 fF.

### Layout

![lna_core](doc/lna_core_layout.png)

lna_core is 25,857 um² (about 126 by 206 um, `make layout`), drawn as an RF floorplan. The input stage sits at the bottom beside the rfin ports, with its cascodes right above the input pair so that d1 is a few microns long, and Cc1 and Cc2 cross between the halves. The gain stage is above it in the same form, with o2 and rfout at the top. The bias decoupling capacitors are on the right and the bias is in two rows underneath, on its own DC tracks. M1, M2 and M3, M4 are each split into two 8-finger halves in A B B A order with one-finger dummies at the ends, and so are their cascodes. Cc2 is the mirror image of Cc1, and every group has substrate ties beside it. Every RF gate is contacted at both ends with two poly contacts a finger end, and drains leave upwards and sources downwards on Metal2, with Metal1 kept only on the half of each finger strip that holds its vias, so that a cascode's drain and source never run side by side (design review, L-1). doc/resistance.md (`make resistance`) lists the resistance of every RF path from the listing and from Magic against its budget (o1 and o2 at 2.6 to 3.0 ohm against 2 ohm, rfin at 1.44 and 1.33 ohm against 1 ohm, s3, g3 and vdd_M6 a little over, together worth 0.02 dB of NF at ss_hot), the p and n capacitance of every RF net (within 6.0%, which `make symmetry` holds within 10% in CI), and what the resistances cost. `signoff run signoff/bogfern_lna_core.toml` passes DRC, LVS, extraction and the core's two rows on its own extraction with each finger apart (Gm,eff 20.9 to 26.5 mS a side against the input stage's budget of 18 to 28 mS, and a differential input resistance of 67 to 78 ohm, over tt, ss_hot and ff_cold), and its planted fault (Cc1 on its own side in the layout) is caught by LVS. `make kit-rules`, which CI runs, is our own check of LU.b and the wide-metal spacing rules on the GDS of lna_core and of each self-test block. We kept o1 and o2 over their budgets on purpose. Layouts that met them with wider risers and plates added 5 to 12 fF to the tanks, which cost more S21 at ss_hot than the resistance did and took the self-test's high margin there below its row (note on the wider output risers). rfin cannot reach 1 ohm on Magic's figure, because the ten source strips of each input half alone cost about 0.87 ohm. layout/lna_core.tcl is 584 lines, longer than we would like, because the hand-drawn wiring of both stages and the bias rows is written out.

![self-test blocks](doc/selftest_layout.png)

The four self-test blocks are drawn one short script each (above, left to right at one scale, `make layout-png`), each with explicit positions and wires and placed as the macro will place it. `signoff run signoff/bogfern_lna_selftest.toml` passes DRC, LVS, extraction and the LEF check on all four, and one row on each block alone, each on that block's extraction with a device a finger (commit c281f6e, SIGNOFF PASS). The areas and the rows below are its figures, but for the detector's rise, which comes from `signoff sim signoff/bogfern_lna_selftest.toml detector` at each corner on commit e1e3cbe.

| Block | Size (um) | Area (um²) | Place in the macro | Matching |
|---|---|---|---|---|
| lna_loopback | 15.1 by 17.9 | 265 | left of the core beside rfin_p, tone on the west edge | Msw, Rinj and Msh on rfin_p mirrored by Mswd, Rinjd and Mshd on rfin_n about one axis, ties round and between the groups |
| lna_detector | 48.1 by 112.5 | 5,411 | left of the core, gd_p and gd_n on the east edge towards the gain-stage drains | M1, M2 and the 16-unit replica M3, M4 in one common-centroid array of two rows of 9 um fingers, dummies at the ends, C1, C2 and the replica's capacitors mirrored, RL and RLR with the same share of segment heads, a substrate ring |
| lna_comparator | 30.6 by 28.5 | 868 | under the detector | input pair A B B A with dummies of its size, the loads MN1 and MN2 side by side between dummies, mirror-image drops for na and nb |
| lna_ctrl | 42.9 by 9.7 | 413 | at the bottom beside the sequencer | none needed, one nMOS and one pMOS row |

| Row of the self-test configuration | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Comparator trip, det less rep (mV) | -3 to 3 | 1.19 | 2.69 | 0.98 |
| Detector rise at 137 mV a side (mV) | 418 to 837 | 582 | 442 | 796 |
| Loopback current into 50 ohm at the high tone (uA) | 248 to 300 | 273 | 258 | 282 |
| Off-state capacitance at rfin_p (fF) | at most 20 | 18.7 | 19.0 | 18.5 |
| Off-state capacitance, rfin_p less rfin_n (fF) | -1 to 1 | 0.010 | 0.010 | 0.010 |
| step_b's distance from its rail in test mode (mV) | at most 40 | 0.82 | 1.34 | 0.54 |

The detector's divider and its det and rep nets are capacitive and high-impedance, so their drawn wiring moved the self-test. As first drawn, the detector cost the high margin at ss_hot 30 mV, which a taller C1 and a lower Lo gave back (note on the detector's divider and the output tank), and the comparator's nb wiring took its high decision at ss_hot past 5 mV, which a shorter MN3 and wider spacing gave back (note on the comparator's decision on the drawn comparator). The long rppd of the detector are drawn as segments side by side, each segment summing to the schematic's length, so that LVS matches; their extra heads raise RL and RLR by the same 1.3% (note on the segmented resistors and supplies in the first detector drawing).

## Getting started

The project needs the sign-off command `signoff`, which is installed on the chip machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. It also needs ngspice 45 with the XSPICE d_cosim shim for Icarus, xschem, Icarus Verilog, Magic, Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with venv. `make` builds the xschem netlists, the sequencer for co-simulation, the layouts of lna_core and the four self-test blocks with a LEF abstract of each, their extractions with merged fingers and a Python venv with numpy, scikit-rf, klayout and pytest.

Run the sign-off (about 20 minutes on 8 cores, about 7,300 s of CPU):

    make signoff

Run the tests:

    make test

While designing, one bench at one corner is quicker, for example `signoff sim signoff/bogfern_lna.toml sparam --corner tt`. Longer records are make targets, each writing a generated page into doc/:

| Target | Writes | What it runs |
|---|---|---|
| `make gain-step` | doc/gain_step.md | S21, NF, S11 and the output 1 dB point in both gain modes at every corner |
| `make crossings` | doc/crossings.md | each block's shortest bench at the crossing corners, and the self-test with the balun left on the antenna pins |
| `make noise-parts` | doc/noise_parts.md | the noise factor by device group |
| `make long` | build/long | 64 mismatch samples of the self-test at tt, ss_hot and ff_cold (192 runs) |
| `make coverage` | doc/coverage.md | the self-test at tt and ss_hot on copies of the netlists, each with one manufacturing defect of the plan's list; `scripts/coverage.py --page COMMIT` writes the page again from those runs |
| `make kit-rules` | | LU.b and the wide-metal spacing rules on the GDS of lna_core and of each self-test block |
| `make iip3` | doc/iip3.md | two-tone IIP3 of the extracted core at every corner beside the model's, the output 1 dB point at tt, and the output level of the self-test's high step |
| `make cc-sweep` | doc/cc_sweep.md, doc/cc_sweep.png | A and Gm,eff of lna_input against Cc/Cgs and both equations |
| `make resistance` | doc/resistance.md | the resistance of the RF paths from the listing and from Magic, the p and n capacitance of each RF net, NF and S21 at tt and ss_hot with and without the resistances, and what each pair over its budget costs at ss_hot |
| `make datasheet` | doc/datasheet.md and its plots | every bench at every corner on the extracted core, S-parameters and NF on the schematic, the model, and the offset sigma over 64 samples |
| `make flow` | build/flow | the sequencer through the kit's OpenROAD flow to detailed routing |

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | antenna, 100 ohm differential from an off-chip balun, 150 fF of pad and ESD on each pin |
| rfout_p, rfout_n | output | 100 ohm differential into the mixer, AC coupled. The self-test holds with 100 ohm across the pins and no common-mode path to ground. With each pin terminated to ground (50 ohm a pin) it fails at ff_cold. |
| tone | input | 5.2 GHz tester CW tone from 50 ohm, -25 and -15 dBm, terminated on chip by 50 ohm |
| ibias | input | 100 uA within 10%, sunk into the macro |
| gain_step | input | low gain when high, 1.2 V CMOS; ignored while test_en is high |
| test_en | input | self-test enable, 1.2 V CMOS |
| rst_n | input | asynchronous reset, active low |
| clk | input | tester clock, at most 50 MHz, running in test mode only |
| level | output | tone level that the tester must apply, 0 for -25 dBm and 1 for -15 dBm |
| pass, done | output | self-test result and completion |
| vb_cg | analog test | the CG gate bias, for probing only; the self-test bench pulls it to vss to check that an unbiased input stage fails |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground. vdd must be decoupled to vss at the macro, which holds no supply decoupling of its own. Fed through a bond wire with no decoupling, the macro oscillates in common mode at ff_cold. |

The tester must apply the level that `level` asks for within six clk periods less 120 ns. The sequencer captures the comparator on the eighth clk edge after level changes and the detector needs 120 ns, so the sequencer testbench finds the true limit at eight periods less 120 ns, and the rule keeps two periods in hand. At 50 MHz the rule leaves no time for the generator, so a generator that needs 1 us to settle needs clk of 5.3 MHz or slower. The antenna pins must be left open during the self-test, as on a tester without RF probing. With the board's balun left on them (50 ohm a pin) the injected tone is shared with the balun, and in `make crossings` on the drawn blocks (doc/crossings.md) the rise at ss_hot fell from 219 to 104 mV and the self-test failed (high margin -82 mV). At tt it still passed, with a rise of 300 mV against 576 mV open.

## How it works

**Input.** Each CG device M1 (M2) has its source on rfin_p (rfin_n) and its gate driven from the opposite input through Cc, so the gate swings against the source. The textbook equations give the inverting gain A = Cc/(Cc + Cgs) and Gm,eff = ((Cgs + 2Cc)/(Cgs + Cc)) gm. With Cc of 390 fF and a Cgs of 69 fF (5.6 times) they predict A = 0.85 and Gm,eff = 1.85 gm, but the schematic gives A = 0.52 and Gm,eff = 24.7 mS, or 1.56 gm (`make cc-sweep`). The equations take the far end of Cgs as ground, while it is M1's own source, which swings against the opposite pin, and the cascode does not hold the drain still: d1 swings 1.5 times the source, so Cgd pulls the gate the same way as Cgs. A charge balance at the gate with Cgd and the whole gate capacitance (111 fF) gives the simulated A within 0.002 (doc/cc_sweep.md). M1 is 88 um wide and runs at 1.38 mA with gm near 15.7 mS, and the Gm,eff of 23.7 mS at tt on signoff's own extraction of the core (20.9 mS at ss_hot) gives a differential input resistance of 72 ohm. We took M1 wider than the 80 um of the first core and its current up with it, because that was the cheapest way to lower the noise at ss_hot, and a narrower cascode only raised it (note on the input cascode width). The cascodes M1c and M2c keep the drain swing down to 1.5 times the source's instead of the tank's, which would lose most of the boost (design review, DR-1). Their gates sit on vb_c1 rather than vdd, so that the bias replica can repeat the M1 drain voltage at every supply. The sources return to vss through the lumped Ls of 2.7 nH, which resonates the pin capacitance.

**Gain stage.** The first tank is 5.2 nH with a 1.8 kohm rppd (Rp) across it, which keeps the loaded Q near 6 so that the corners barely detune it. The second stage is an AC-coupled cascoded CS pair at 1.6 mA a side with 95 ohm of rppd degeneration, and its drains feed 3.65 nH tanks with a series cap_cmim (Co) that matches 50 ohm. Lo was 3.85 nH until the detector was drawn: its input and the wiring of its divider put about 20 fF more on each drain (note on the detector's divider and the output tank). The detector reads these drains, where the swing is about three times that at rfout. The output match cannot reach -10 dB at every corner, because the kit moves cap_cmim by 10% and Co carries most of the match's reactance (note on the output match).

**Gain step.** With gain_step high, lna_ctrl turns on the pMOS Mst between two 0.7 um rppd legs (Rst1, Rst2) across the first tank, which lowers S21 by about 10 dB. The legs are the same rppd as Rp, so the step tracks it over the corners, and Mst's on-resistance is 14% of the legs at ss_hot. A NAND of gain_step and test_off drives Mst, so the step is off whenever test_en is high and the self-test always runs at full gain. Switched off, the leg still loads the first tank, which is why Rp is 1.8 kohm (note on the gain-step load).

**Bias.** ibias feeds an nMOS diode and a pMOS mirror of 25 uA units (two 12.5 uA fingers each, wide for headroom at 1.08 V). Each RF device is set by a one-finger replica with a scaled rppd that repeats its source drop (the Ls loss for M1, the degeneration for M3). The M3 replica is at 1/16 of M3's width, and M1 is 17.6 times its replica, so M1 and M2 each carry 13.75 times ibias. vb_c1, the gate of the input cascodes, is the Vgs of a 2 um long diode Mc1 stacked on an array of minimum-length devices in triode with their gates on vb_c1 (four levels in series of four 0.25 um units each). The long diode's threshold sits about 0.22 V below that of the short cascodes, and that difference sets most of M1's drain voltage, so M1 stays saturated when ibias halves. The array keeps the short devices' threshold with 16 times the area of one unit, which holds mismatch down: a single 0.3 um device there let M1's margin at half bias fall to 20 mV in one of 30 samples. The headroom bench prints M1's Vds less its Vdsat at ss_hot, 88 mV at the corner's ibias, 73 mV at half of it and at least 56 mV in every one of 30 mismatch samples at half bias (note on the vb_c1 generator). The test-mode sinks for the detector (20 uA), the threshold offset (10 uA) and the comparator (10 uA) are switched off with test_en low.

**Self-test.** With test_en high the sequencer closes the loopback switch, which injects the tone into rfin_p through a 99 ohm rppd (Rinj) while the antenna is open on the tester. Rinj was 105 ohm until the series resistance of the RF paths entered the rows, which cost the loopback path 0.3 dB at ss_hot, and it was shortened to give that back (note on the loopback level). The detector is a pMOS pair in weak inversion, driven from the gain-stage drains through a cap_cmim divider that passes about 0.9 of the swing with its drawn wiring (C1 is 14 by 24 um for the 17 fF that the layout puts on each gate), and its drain current into an rppd load rises with power. The replica is 16 units of that pair into a load 7.5 times smaller, so with no tone rep sits at 2.18 times det and the threshold T at 1.18 times det, whatever ibias and temperature do. The comparator compares det with rep directly. The sequencer asks for the low tone, waits eight clocks, samples, asks for the high tone, waits again, samples, and sets done. pass is set only if the low sample read below the threshold and the high sample above it. test_en or rst_n low clears pass and done at once, even with clk stopped, and the release is synchronized to clk.

**Model.** model/lna.va is a differential two-port in Verilog-A, compiled by OpenVAF (`make model`). Its input is a noiseless resistor rin behind a noise voltage vn that carries all of the amplifier's noise, referred to the pins. The input stage is v1 = a1 vsat1 tanh(vin/vsat1), and the gain stage draws g2 vsat2 tanh(v1/vsat2) from the output, which has rout across it. The model bench (benches/model.py) fits these parameters at each corner from block benches on the extracted core: an AC run at 5.2 GHz gives rin and rout (the real parts of the input and output impedance, pads included), a1 (the pins to o1) and a2 (o1 to the 100 ohm load, from which g2 follows with rout), a .noise run gives vn, and one tone at -20 dBm in transient gives the compression of each stage, read at o1 and at the output, from which a tanh describing function sets vsat1 and vsat2. It then simulates the model for S21, NF, the output 1 dB point and a two-tone IIP3 at -40 and -35 dBm a tone, and compares its S21 with the transistors'. The model is meant for system simulation and the linearity records near 5.2 GHz, and it has no reactance, so it says nothing about the band edges or stability.

**Sequencer.** rtl/lna_sequencer.sv is one SystemVerilog module, co-simulated in Icarus through d_cosim in the macro and self-test benches, with the input buffers' pin capacitance of the routed sequencer on its inputs. Its own testbench (benches/sequencer_tb.sv) models the tester and the analog path, with a tone that settles a set time after level changes and 120 ns for the detector, and checks every output on every edge and change: the four combinations of the two samples, a comparator that changes during a wait, rst_n and test_en dropped in every state with clk running or stopped, the test repeated with clk stopped while test_en is low and restarted without rst_n (a fresh measurement, never the stale pass), and the late tone. The reset test (benches/sequencer_reset_tb.sv) holds rst_n low with the other inputs at 0, 1 and X in turn and counts any unknown output. `make flow` takes the sequencer through the kit's stock OpenROAD flow scripts for ihp-sg13g2 to detailed routing at 50 MHz, with the binary state encoding of the RTL kept (Yosys with -nofsm, because the kit's only flop with a set is a scan cell), setup and hold repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% early and late derate, and both corners timed again on the extracted wires. LVS of the sequencer is not part of its rows, because the flow's `make lvs` fails as installed.

**Layout and extraction.** `make layout` runs layout/lna_core.tcl in Magic, which places the kit's device generators at positions written in the script and draws every RF wire by hand, and the four scripts of the self-test blocks in the same way, each in a folder of its own so that their device cells never meet. It then writes a LEF abstract of each of the five cells from its GDS (layout/lef.tcl), which signoff's lef check judges in the core's and the self-test's configurations. The script also records each RF wire and via stack, and layout/rf_resistance.py prices them at the kit's high-end values, with the cuts counted in the GDS, into a resistance listing of every RF path and every RF gate. `make extracted` takes signoff's own extraction of that GDS and merges each transistor's fingers into one device (and leaves out dummy fingers with every terminal on one net), because Magic writes every finger on its own, which made the self-test transient many times slower and read S21 4 dB low (note on the extracted fingers). The same step puts the resistances in series at the device terminals, because the extraction holds capacitance only and the kit's standard MOS model has no gate resistance (note on the RF MOS model). Each path is taken at the larger of two figures. One is the listing. The other comes from Magic's resistance extraction of the same GDS in the kit's high-end style (layout/lna_core_rc.tcl, about 3 s): scripts/magic_resistance.py drops its resistors above 10 kohm and reduces each path by one nodal solve, with the current shared equally among the fingers or heads at its ends, and adds the channel poly that Magic leaves out of a gate. The models configuration gives that netlist to every row through its `extracted` key, and signoff checks it against the schematic. signoff's own resistance extraction cannot stand in, because it joins pieces of rfin_p through resistors of about 13 kohm (note on the RC extraction). The four self-test blocks are extracted and merged by the same steps and reach the rows through their own `extracted` keys, without series resistances, because their nets carry DC or the filtered detector output. The wires between the blocks are not drawn yet, so their loads are still estimates in lna_top: 15 fF on each of rfin_p, rfin_n, o1_p, o1_n, o2_p, o2_n, rfout_p and rfout_n (cw1 to cw8, the wires to the pads, the inductors and the detector) and 10 fF on vb_cg (cw9).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| sparam | `.sp` on four 50 ohm ports, 0.1 to 20 GHz, test mode off, in both gain modes; Python post converts to mixed mode | s21_db, s11_max_db, k_min, delta_max, s22_max_db, k_cm_min, delta_cm_max, and in low gain s21_low_db, step_db, s11_low_max_db, k_low_min, delta_low_max |
| noise | `.noise` with a 100 ohm differential source at 290 K and a noiseless 100 ohm load | nf_db |
| power | whole macro, test_en low, 200 ns transient | p_mw |
| startup | 1 us supply ramp with ibias applied, currents of M1 to M4 through the off-core inductors and of the replicas through their source resistors, against their ratio of ibias | settle_us |
| macro | whole macro with the co-simulated sequencer, -30 dBm antenna tone, test mode off | gain_db |
| selftest | whole macro, antenna open, tester tone stepped by level, trap at 8 ps; Python post for the rise | pass, done, det_rise_mv, low_margin_mv, high_margin_mv, rfout_high_dbm |
| selftest_unbiased | as selftest with vb_cg held at vss | pass, done |
| offset | detector, replica, comparator and bias in test mode with no tone, a DC sweep of a source between det and the comparator | trip_mv, threshold_mv, cmp_offset_mv |
| overdrive | bias, detector, replica and comparator in test mode without the sequencer; the sample's own trip from a DC sweep of a current into the detector's load, then from a settled reading of the other tone det is stepped 40 ns after level and cmp read at the capture, in a search of 8 trials a direction in one ngspice process | overdrive_high_mv, overdrive_low_mv, dc_offset_mv, trip_det_mv |
| core | lna_core alone with the off-core inductors and pads as fixtures, in the analog configuration | rin_ohm, gm_eff_ms, core_gain_db, input_gain_db, gain_stage_db |
| headroom | 300 ns transient of the macro without RF, beside a schematic copy of lna_input and lna_bias whose Vdsat is read by name | m1_margin_mv (M1's Vds on the extraction less its Vdsat on the schematic, the worse of M1 and M2), m1_vds_mv, m1_vdsat_mv, m1c_margin_mv |
| model | command (benches/model.py): AC, .noise and a one-tone transient on the extracted core to fit model/lna.va, then the model's own runs | s21_error_db, iip3_dbm, s21_model_db, s21_db, nf_model_db, nf_db, p1db_out_model_dbm and the fitted parameters |
| sequencer | command (benches/sequencer.py): the self-checking testbench and the reset test in Icarus | failures, unknown_outputs |
| flow | command (flow/run.py): ORFS to detailed routing, then both corners timed on the extracted wires | route_violations, setup_slack_ns, hold_slack_ns |
| compression, noise_parts, two_tone | for make gain-step, make noise-parts and make iip3 only | pout_dbm, the noise of every device, iip3_dbm |
| noise_sweep, selftest_trace | for make datasheet only | the noise from 3 to 8 GHz, the self-test waveforms |
| loopback | self-test configuration: lna_loopback alone, the high tone from 50 ohm into 50 ohm at rfin_p, then an AC run with the switches off | inject_ua, cin_p_ff, cin_n_ff, cin_diff_ff |
| detector | self-test configuration: lna_detector alone in test mode, its drains driven at 5.2 GHz with 137 mV a side from 20 ns, trap at 4 ps | rise_mv, threshold_mv |
| comparator | self-test configuration: lna_comparator alone, det ramped past rep up and down | trip_mv, lag_mv |
| ctrl | self-test configuration: lna_ctrl alone with its loads, step_b with gain_step high as test_en rises and falls | hold_mv, on_mv, step_error_mv |

The measurement code is in `lna_measure/`, with its tests in `tests/`. Design failures met on the way, with their causes and fixes, are in `doc/notes/`, and the design review table is `doc/design_review.rst`.

## Open items

Everything that is not met is listed with its reason in `signoff/pending`, which CI prints. Every row of the specification is built and met, and every row simulates all five drawn cells from their extractions. signoff's own resistance extraction cannot serve the core, so the larger of the layout's resistance listing and Magic's own high-end extraction stands in and the item stays on the list as a tool row (note on the RC extraction). Eleven RF wiring paths are over their budgets, with the cost of each pair in doc/resistance.md (0.02 dB of NF at ss_hot in all, on commit bbf73e1). Two of the overdrive rows sit at their 5 mV limit, and the trip sigma at ff_cold (5.76 mV here, 6.75 mV in another sample set) sits at about the 5.9 mV for which 5 mV of overdrive and 4.5 sigmas fit inside the 31.5 mV margin rows, so the margin rows alone do not promise that budget at ff_cold; the nominal low margin there (53.7 mV) holds it. The wires between the blocks are still estimates in lna_top, until the macro is assembled. `make gain-step`, `make noise-parts`, `make iip3`, `make resistance` and `make cc-sweep` were not rerun on the drawn blocks with Lo at 3.65 nH, so their pages are of the earlier commits that each names. The self-test fails at ss_hot with the board's balun left on the antenna pins, so the tester must leave them open (Ports), and that case stays on the list. The self-test's integration step misses the 1% convergence criterion that we set for it (note on the self-test step), and the output match misses -10 dB at every corner on the drawn blocks (worst S22 -5.7 to -9.6 dB, note on the output match), neither of which is a row.

## Source

The design starts from "Design of a Low Power Capacitor Cross-Coupled Common-Gate Low Noise Amplifier (5.2 GHz band)" by Jae-Min Shim and Ji-Chai Jeong (Korea University), section II (parts 2-2, transconductance boosting, and 2-3, the capacitor cross-coupled CG input match).
