# bogfern-lna datasheet

Generated from doc/datasheet.template.md by scripts/datasheet.py (`make datasheet`). Do not edit by hand.

bogfern-lna is our 5.2 GHz differential low-noise amplifier, a hard macro on IHP SG13G2 for the 5 GHz WLAN receiver of a wireless microcontroller. It takes the antenna from a 100 ohm off-chip balun and drives the 100 ohm mixer input. The input is a capacitor cross-coupled common-gate (CCC-CG) pair, whose gates are driven from the opposite inputs so that each device's transconductance is boosted, and it is followed by a degenerated cascoded common-source stage. A gain_step pin lowers the gain by about 10 dB for strong signals. For production test the macro has its own loopback self-test. The tester applies a CW tone to the tone pin, and a detector, a comparator and a small sequencer check the RF path and report a pass bit, so no RF probing is needed.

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

Ls (2.7 nH), Ld (5.2 nH) and Lo (3.65 nH) are placed outside lna_core, which holds the input stage, the gain stage and the bias. The loopback, the detector, the comparator and lna_ctrl are drawn as blocks of their own.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | antenna, 100 ohm differential from an off-chip balun, with 150 fF of pad and ESD on each pin |
| rfout_p, rfout_n | output | 100 ohm differential into the mixer, AC coupled. The self-test holds with 100 ohm across the pins and no common-mode path to ground. With each pin terminated to ground (50 ohm a pin) it fails at ff_cold. |
| tone | input | 5.2 GHz CW tone of the tester from 50 ohm, at -25 and -15 dBm, terminated on chip in 50 ohm |
| ibias | input | bias current, sunk into the macro |
| gain_step | input | low gain when high, 1.2 V CMOS |
| test_en | input | self-test enable, 1.2 V CMOS |
| rst_n | input | asynchronous reset, active low |
| clk | input | tester clock, in test mode only |
| level | output | tone level that the tester must apply, 0 for -25 dBm and 1 for -15 dBm |
| pass, done | output | self-test result and completion |
| vb_cg | analog test | gate bias of the CG pair, for probing only |
| vdd, vss | supply | 1.2 V supply and ground. vdd must be decoupled to vss at the macro, which holds no supply decoupling of its own. Fed through a bond wire with no decoupling, the macro oscillates in common mode at ff_cold. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Bias current into ibias | 90 | 100 | 110 | uA |
| clk, test mode only | | | 50 | MHz |
| Tester tone at the tone pin, available from 50 ohm | -25 | | -15 | dBm |

The figures below are simulated at the four corners of the specification. The bias current comes from the chip and moves with the corner, so each corner also sets ibias. Every figure marked extracted simulates the merged extractions of lna_core and of the four self-test blocks. The netlist of lna_core carries the series resistance of its RF paths and gates, which the layout script lists and doc/resistance.md tabulates, because the extraction itself holds capacitance only; the self-test blocks carry their capacitance only. The wires between the blocks are estimated loads.

| Corner | MOS | vdd (V) | Temperature (C) | rppd and cap_cmim | ibias (uA) |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | 100 |
| ss_hot | ss | 1.08 | 85 | wcs | 90 |
| ss_cold | ss | 1.08 | -40 | wcs | 90 |
| ff_cold | ff | 1.32 | -40 | bcs | 110 |

## Figures at every corner

| Row | Limit | tt model | tt sch. | tt ext. | ss_hot model | ss_hot sch. | ss_hot ext. | ss_cold model | ss_cold sch. | ss_cold ext. | ff_cold model | ff_cold sch. | ff_cold ext. |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| S21 at 5.2 GHz (dB) | at least 12 | 16.61 | 15.94 | 16.76 | 14.51 | 14.61 | 14.69 | 16.04 | 15.88 | 16.19 | 18.17 | 16.48 | 18.29 |
| NF at 5.2 GHz, source at 290 K (dB) | at most 4.5, at most 3.5 at tt (stretch) | 3.12 | 3.18 | 3.12 | 3.89 | 3.94 | 3.89 | 2.58 | 2.63 | 2.58 | 2.39 | 2.44 | 2.39 |
| Worst S11, 5.0 to 5.4 GHz (dB) | at most -8 |  | -14.2 | -14.2 |  | -15.2 | -15.2 |  | -13.9 | -14.1 |  | -13.1 | -13.2 |
| Least K, 0.1 to 20 GHz | at least 1 |  | 187 | 311 |  | 212 | 354 |  | 319 | 535 |  | 204 | 340 |
| Largest \|delta\|, 0.1 to 20 GHz | at most 1 |  | 0.744 | 0.744 |  | 0.744 | 0.753 |  | 0.746 | 0.749 |  | 0.747 | 0.747 |
| Worst S22, 5.0 to 5.4 GHz (dB) | not a row |  | -6.2 | -7.7 |  | -9.2 | -5.7 |  | -8.5 | -5.7 |  | -3.8 | -9.6 |
| Supply power, test mode off (mW) | at most 8.5 at tt |  |  | 7.68 |  |  |  |  |  |  |  |  |  |
| Whole-macro transient gain, -30 dBm (dB) | at least 12 |  |  | 16.71 |  |  | 14.57 |  |  | 16.00 |  |  | 18.29 |
| Start-up settling after the ramp (us) | at most 2 |  |  | 0.00 |  |  | 0.00 |  |  | 0.00 |  |  | 0.00 |
| Detector rise, -25 to -15 dBm (mV) | at least 40 |  |  | 576 |  |  | 219 |  |  | 597 |  |  | 935 |
| Self-test pass, done | 1, 1 |  |  | 1, 1 |  |  | 1, 1 |  |  | 1, 1 |  |  | 1, 1 |
| Self-test pass, done, input unbiased | 0, 1 |  |  | 0, 1 |  |  | 0, 1 |  |  | 0, 1 |  |  | 0, 1 |
| S21 step with gain_step high (dB) | 8 to 12 |  | 9.39 | 10.01 |  | 8.86 | 9.33 |  | 8.97 | 9.57 |  | 9.89 | 10.64 |
| Worst S11 with gain_step high (dB) | at most -8 |  | -14.2 | -14.5 |  | -15.5 | -15.8 |  | -14.0 | -14.4 |  | -12.9 | -13.2 |
| Least K, largest \|delta\|, gain_step high | at least 1, at most 1 |  | 985, 0.744 | 1777, 0.744 |  | 1024, 0.744 | 1864, 0.753 |  | 1514, 0.746 | 2760, 0.749 |  | 1141, 0.747 | 2022, 0.747 |
| Model S21 error against the extracted core (dB) | at most 1 | 0.15 |  |  | 0.18 |  |  | 0.15 |  |  | 0.11 |  |  |
| Model output 1 dB point (dBm) | not a row | -2.8 |  |  | -6.6 |  |  | -7.5 |  |  | -1.6 |  |  |
| Model IIP3 (dBm) | at least -10 at tt (stretch) | -9.5 |  |  | -11.2 |  |  | -13.6 |  |  | -9.9 |  |  |

Runs of `signoff sim` on commit 1694b86 (with any uncommitted changes of the work tree), all made by `make datasheet` into build/records/datasheet. The sign-off command said of the netlists: "Not a sign-off. Schematic of lna_bias; runs in build/records/datasheet/extracted/spec" for the extracted core, "Not a sign-off. Configured netlists; runs in build/records/datasheet/typical/spec" for the power and the self-test trace at tt, "Not a sign-off. Schematic of lna_core, lna_loopback, lna_detector, lna_comparator, lna_ctrl; runs in build/records/datasheet/schematic/spec" for the schematic (`--schematic`) and "Not a sign-off. Schematic of lna_bias; runs in build/records/datasheet/offset/spec" for the 64 offset samples. lna_core is simulated from its extraction with merged fingers wherever that quote does not list it as schematic.

In each corner the ext. column simulates lna_core from its extraction with merged fingers and the series resistance of its RF paths, and the loopback, detector, comparator and lna_ctrl from their merged extractions. The sch. column simulates all five from their schematics (spice/lna_core.spice and the xschem netlists). The model column simulates model/lna.va with the parameters that the model bench fitted at that corner to the extracted core. The sequencer is simulated from its RTL in Icarus in every column. The quote for the extracted core lists lna_bias because the offset bench holds that block on its own, while the other benches use the bias inside the extracted core. A blank cell was not run, and "failed" marks a run that gave no figure.

## Frequency response

The plot shows the differential S21, S11 and S22 of the extracted core at the four corners from the sparam runs of the table, with S21 in the gain-step mode at tt dashed.

![Differential S21, S11 and S22 of the extracted core](datasheet_sparam.png)

The band from 5.0 to 5.4 GHz is shaded. On the extracted core S21 peaks at 5.13 GHz at tt and between 5.06 and 5.23 GHz over the corners that ran.

The noise figure of the extracted core from 3 to 8 GHz comes from the noise_sweep bench in the same runs.

![NF of the extracted core from 3 to 8 GHz](datasheet_nf.png)

The noise_sweep bench runs the noise bench's circuit from 3 to 8 GHz in 51 points, in the same run as the table. The least NF over 3 to 8 GHz is 3.12 dB at 5.2 GHz (tt), 3.89 dB at 5.2 GHz (ss_hot), 2.58 dB at 5.2 GHz (ss_cold), 2.39 dB at 5.3 GHz (ff_cold).

## Input stage and the Cc/Cgs ratio

Each CG device has its gate driven from the opposite input through Cc, so the gate swings against the source and Gm,eff rises above gm. doc/cc_sweep.md sweeps Cc/Cgs and compares the simulated inverting gain A and Gm,eff with the design equations of the source paper (plot in doc/cc_sweep.png, `make cc-sweep`).

At the design point (Cc plates of 16 um, 386.6 fF) Cc/Cgs is 5.62, and the simulated A is 0.521 against 0.849 from the equation, with Gm,eff 24.72 mS against 29.37 mS. The curves part because the far end of Cgs is M1's own source, which swings against the opposite pin, so the simulated A stays below the equation everywhere and turns negative below Cc/Cgs = 1.60. These figures are from the schematic of lna_input at tt, in the runs of `make cc-sweep` on commit 9213ca4 that doc/cc_sweep.md names.

![A and Gm,eff/gm against Cc/Cgs](cc_sweep.png)

## Self-test

With test_en high the sequencer closes the loopback, which injects the tone into rfin_p, and asks the tester for the low tone (level low). Eight clk periods later it samples the comparator, asks for the high tone, waits eight periods again and samples once more. It then sets done, and sets pass only if the low sample read below the threshold and the high sample above it. The comparator compares det, the detector output, with rep, the output of a scaled replica of the detector. With no tone rep sits at 2.18 times det, so the threshold is 1.18 times the no-tone det whatever ibias and temperature do.

The selftest bench on the extracted core takes the low margin as rep less det and the high margin as det less rep, each averaged over the last 38 ns before the sample. Each must be at least 31.5 mV, which is 4.5 times the bound of 7 mV on the trip sigma. The threshold is the rise of det over its no-tone level at which the comparator trips (trip_mv of the offset bench, nominal devices). The sigma is that of the same trip over 64 mismatch samples (`signoff sim signoff/bogfern_lna.toml offset --samples 64`), as the sign-off judges it. The offset bench holds only lna_bias, from its schematic, and lna_detector and lna_comparator, from their merged extractions. The mismatch draws follow the order of the devices in the netlists, so a sample set from another commit's netlists differs. All of these come from the runs named under the table of figures.

| Case | Threshold (mV) | Trip sigma (mV) | Low margin (mV) | Low margin (sigma) | High margin (mV) | High margin (sigma) | Pass |
|---|---|---|---|---|---|---|---|
| tt | 193.0 | 4.68 | 143.1 | 30.6 | 429.1 | 91.7 | 1 |
| ss_hot | 182.0 | 4.11 | 172.2 | 41.9 | 42.5 | 10.3 | 1 |
| ss_cold | 179.2 | not run | 139.1 |  | 448.5 |  | 1 |
| ff_cold | 206.9 | 5.76 | 53.7 | 9.3 | 879.1 | 152.7 | 1 |
| ss_hot, ibias 110 uA |  | 4.77 | 206.0 | 43.2 | 64.6 | 13.5 | 1 |
| ff_cold, ibias 90 uA |  | 4.91 | 61.0 | 12.4 | 874.9 | 178.1 | 1 |

The plot shows the transient at tt from the selftest_trace bench of the same run, on the extracted core. The shaded windows (190 to 228 ns and 350 to 388 ns) are where the selftest bench averages det and rep for the margins. Each ends 2 ns before the clk edge on which the sequencer captures cmp (230 and 390 ns).

![Self-test transient at tt](datasheet_selftest.png)

## Linearity

The behavioural model (model/lna.va) stands in for the LNA in system simulations. It is a tanh input stage followed by a tanh gain stage, and the model bench fits its parameters at each corner to the extracted core. Its two-tone IIP3 and output 1 dB point are in the table. doc/iip3.md (`make iip3`) gives the two-tone IIP3 of the extracted core at every corner.

The plot sweeps the model card that the model bench fitted at tt (build/records/datasheet/extracted/spec/model/tt/lna_model.txt), with ngspice on the decks that scripts/datasheet.py writes into build/records/datasheet/linearity. Its lines, taken at -40 dBm a tone, meet at an IIP3 of -9.5 dBm, and the output 1 dB point is -2.8 dBm. The model bench itself reads -9.5 dBm and -2.8 dBm at tt.

![Model linearity at tt](datasheet_linearity.png)

## Gain step

With gain_step high, lna_ctrl switches an rppd leg across the first tank, which lowers S21 by about 10 dB and leaves the input match almost as it is.

On the extracted core the step is 9.33 to 10.64 dB over the four corners, the worst S11 from 5.0 to 5.4 GHz in low gain is -13.2 dB and the least K is 1777 (sparam bench of the run above).

doc/gain_step.md (`make gain-step`) lists S21, NF, S11 and the output 1 dB point in both modes at every corner.

## Layout

lna_core is 25,857 um² (about 126 by 206 um), as the sign-off of the core measures it on the GDS (`signoff run signoff/bogfern_lna_core.toml`). The input stage sits at the bottom beside the rfin ports, with Cc1 and Cc2 crossing between the halves and the cascodes right above the input pair. The gain stage is above it with rfout at the top, the bias decoupling capacitors are on the right and the bias is in two rows underneath on its own tracks. The inductors, the pads and the self-test blocks are outside this area.

![lna_core layout](lna_core_layout.png)

The self-test blocks, from left to right below at one scale, each pass DRC, LVS, extraction, the LEF check and one row of their own (`signoff run signoff/bogfern_lna_selftest.toml`, whose figures the areas are).

| Block | Size (um) | Area (um²) | Place in the macro |
|---|---|---|---|
| lna_loopback | 15.1 by 17.9 | 265 | left of the core beside rfin_p and the tone pin |
| lna_detector | 48.1 by 112.5 | 5,411 | left of the core beside the gain-stage drains |
| lna_comparator | 30.6 by 28.5 | 868 | under the detector |
| lna_ctrl | 42.9 by 9.7 | 413 | at the bottom beside the sequencer |

![self-test blocks](selftest_layout.png)

## Integration and tester conditions

- The antenna pins must be left open during the self-test, as on a tester without RF probing. With the board's balun left on them (50 ohm a pin) the injected tone is shared with the balun. doc/crossings.md (`make crossings`) gives the rise and margins with the balun left on at tt and ss_hot; on the first drawn core the rise at ss_hot fell from 214 to 86 mV that way and the self-test failed with a high margin of -86 mV.
- The tester must apply the level that `level` asks for within six clk periods less 120 ns. The sequencer captures the comparator on the eighth clk edge after level changes and the detector needs 120 ns, so the real limit is eight periods less 120 ns, which the late-tone checks of the sequencer testbench (benches/sequencer_tb.sv) find. The two periods are our margin. At 50 MHz the rule leaves the generator no time (the true limit is 40 ns), and a generator that needs 1 us to settle needs clk of 5.3 MHz or slower.
- ibias takes 100 uA within 10%, which the macro sinks to vss, so the chip's bias generator must source it from vdd. The corners already cover both ends of that range.
- gain_step is ignored while test_en is high, so the self-test always runs at full gain.
- Pulling test_en or rst_n low clears pass and done at once, even with clk stopped. The release is synchronized to clk.
- vb_cg is for probing only and must be left unconnected in the application. Our selftest_unbiased bench pulls it to vss to check that the self-test fails with an unbiased input stage.
- The output match misses -10 dB at ss_hot, ss_cold and ff_cold (worst S22 in the table), because the kit moves cap_cmim by 10% and the series Co carries most of the match.

## Comparison with the source paper

The design starts from "Design of a Low Power Capacitor Cross-Coupled Common-Gate Low Noise Amplifier (5.2 GHz band)" by Jae-Min Shim and Ji-Chai Jeong (Korea University), section II. Its figures below are from its section III (Table 2), which are simulations of its own design. Ours are at tt from the runs of the table, each column on the netlist that it names.

| Figure | Paper | Ours, extracted core | Ours, schematic | Ours, model |
|---|---|---|---|---|
| Process | 0.18 um CMOS | IHP SG13G2, sg13_lv MOS | IHP SG13G2, sg13_lv MOS | Verilog-A |
| Supply (V) | 1.8 | 1.2 | 1.2 |  |
| Gain, S21 at 5.2 GHz (dB) | 17.4 | 16.76 | 15.94 | 16.61 |
| NF at 5.2 GHz (dB) | 2.7 | 3.12 | 3.18 | 3.12 |
| S11 at 5.2 GHz (dB) | -13.9 | -15.2 | -15.2 | -16.8 |
| Supply power (mW) | 5.2 | 7.68 |  |  |

The paper stacks its CS stage on the CG stage to reuse one current (section II, part 2-4) at 1.8 V, while our two stages draw their own currents from 1.2 V, so our supply power is higher. Our schematic column uses the off-core inductors tuned for the drawn blocks, so the schematic's tanks peak away from 5.2 GHz and it reads lower than it would if tuned on its own.
