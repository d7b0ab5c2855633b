# bogfern-lna

bogfern-lna is a 5.2 GHz differential low-noise amplifier hard macro for the 5 GHz WLAN receiver of a wireless microcontroller, on IHP SG13G2 with sg13_lv MOS, cap_cmim and rppd only. Its input is a capacitor cross-coupled common-gate (CCC-CG) pair, followed by a degenerated cascoded common-source stage that drives the 100 ohm mixer input. A loopback path, a square-law detector, a comparator and a small sequencer let a production tester check the RF path with a CW tone on a test pin and read a pass bit, with no RF probing.

This is the first cut: every block exists as transistors and the whole macro works in ngspice, judged on the schematic. Nothing is drawn yet.

```
            tone ──► lna_loopback ──┐ (test mode only)
                                    ▼
 rfin_p/n ──► Ls ──► lna_input ──► Ld, Rp ──► lna_gain ──► Lo, Co ──► rfout_p/n
  100 ohm    to vss  CCC-CG pair,  to vdd     degenerated   series     100 ohm
  150 fF pads        cascoded                 cascoded CS   match
                        ▲                        ▲    │ gain-stage drains
 ibias ──► lna_bias ────┴────────────────────────┘    ▼
              │ test-mode sinks            lna_detector (signal pair and replica)
              ▼                                       │ det, rep
 clk, rst_n, test_en ──► lna_sequencer ◄── lna_comparator
                          (Icarus)  │ loop_en, level, pass, done
                                    ▼
                                 lna_ctrl ──► switches, enables, output pins
```

## Results

All figures below come from one `signoff run signoff/bogfern_lna.toml`, run by `.ci/run` on a clean clone of commit 07465c9, on the schematic netlists with estimated wire loads (nothing is extracted yet). Later commits change text, gather the bench includes into one file and share the self-test circuit between its two decks. The same `.ci/run` on a clean clone of commit 8aff933 gave exactly the same figures in every row and sample. The verdict of that run was SIGNOFF OPEN, with the six rows of the model, the sequencer testbench and its flow on the pending list.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 5.2 GHz (dB) | at least 12 | 16.5 | 14.5 | 16.0 | 17.9 |
| NF at 5.2 GHz, source at 290 K (dB) | at most 4.5 | 3.24 | 4.04 | 2.68 | 2.49 |
| Worst S11, 5.0 to 5.4 GHz (dB) | at most -8 | -15.7 | -16.3 | -15.5 | -14.5 |
| Least K, 0.1 to 20 GHz | above 1 | 183 | 193 | 301 | 214 |
| Largest \|delta\|, 0.1 to 20 GHz | below 1 | 0.740 | 0.744 | 0.744 | 0.743 |
| Supply power, test mode off (mW) | at most 8.5 at tt | 7.38 | | | |
| Whole-macro transient gain (dB) | at least 12 | 16.4 | 14.5 | 15.8 | 17.9 |
| Bias settling after the ramp (us) | at most 2 | 0 | 0 | 0 | 0 |
| Worst bias branch at the end of the run (from its ratio) | within 10% | 1.4% | 4.7% | 6.0% | 4.4% |
| Detector rise, -25 to -15 dBm (mV) | at least 40 | 177 | 72 | 211 | 389 |
| Self-test pass and done | 1 and 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Self-test pass, unbiased input (done) | 0 (1) | 0 (1) | 0 (1) | 0 (1) | 0 (1) |
| NF, stretch (dB) | at most 3.5 at tt | 3.24 | | | |

A zero settling time means that every branch was already within 10% of its ratio when the 1 us supply ramp ended. The mismatch rows passed in every sample: 16 each at tt, ss_hot and ff_cold, and 8 each at ss_hot with ibias 10% high and ff_cold with ibias 10% low. The comparator margins of those runs are the closest calls of the design:

| Case | Samples | Least low margin (mV) | Least high margin (mV) |
|---|---|---|---|
| tt | 16 and nominal | 37.5 | 114.6 |
| ss_hot | 16 and nominal | 35.5 | 18.0 |
| ss_hot, ibias 110 uA | 8 | 55.7 | 15.8 |
| ss_cold | nominal | 48.3 | 161.9 |
| ff_cold | 16 and nominal | 32.4 | 317.8 |
| ff_cold, ibias 90 uA | 8 | 18.4 | 248.0 |

The low margin is the threshold less the detector output at the low step, and the high margin is the detector output at the high step less the threshold, both averaged over the last 38 ns of each wait. The high margin at ss_hot is the tightest, because S21 there is 1.9 dB under typical and the rise goes with its square.

## Getting started

The project needs the sign-off command `signoff`, which is installed on the chip machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. It also needs ngspice 45 with the XSPICE d_cosim shim for Icarus, xschem, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with venv. `make` builds the xschem netlists, the sequencer for co-simulation and a Python venv with numpy, scikit-rf and pytest.

Run the sign-off (about 30 minutes on 8 cores):

    make signoff

Run the tests:

    make test

`make long` runs 64 mismatch samples of the self-test at each of its three corners. While designing, one bench at one corner is quicker, for example `signoff sim signoff/bogfern_lna.toml sparam --corner tt`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin_p, rfin_n | input | antenna, 100 ohm differential from an off-chip balun, 150 fF of pad and ESD on each pin |
| rfout_p, rfout_n | output | 100 ohm differential into the mixer, AC coupled |
| tone | input | 5.2 GHz tester CW tone from 50 ohm, -25 and -15 dBm, terminated on chip by 50 ohm |
| ibias | input | 100 uA within 10%, sunk into the macro |
| test_en | input | self-test enable, 1.2 V CMOS |
| rst_n | input | asynchronous reset, active low |
| clk | input | tester clock, at most 50 MHz, running in test mode only |
| level | output | tone level that the tester must apply, 0 for -25 dBm and 1 for -15 dBm |
| pass, done | output | self-test result and completion |
| vb_cg | analog test | the CG gate bias, for probing only; the self-test bench pulls it to vss to check that an unbiased input stage fails |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground |

The tester must apply the level that `level` asks for within six clk periods less 120 ns, because the comparator is sampled N_SETTLE (8) periods after level changes and the detector and synchronizer need the rest. At 50 MHz that leaves no time for the generator, so a generator that needs 1 us to settle needs clk of 5.3 MHz or slower.

## How it works

**Input.** Each CG device M1 (M2) has its source on rfin_p (rfin_n) and its gate driven from the opposite input through Cc, so the gate swings against the source. With Cc about 3.9 times Cgs the inverting gain is A = Cc/(Cc + Cgs), about 0.8, and Gm,eff = ((Cgs + 2Cc)/(Cgs + Cc)) gm, about 1.8 gm. M1 runs at 1.25 mA with gm near 13.5 mS, which gives the 20 mS that matches 50 ohm a side. The cascodes M1c and M2c keep the drain still, so Cgd does not eat the boost. Their gates sit on vb_c1 rather than vdd, so that the bias replica can repeat the M1 drain voltage at every supply. The sources return to vss through the lumped Ls of 2.7 nH, which resonates the pin capacitance.

**Gain stage.** The first tank is 6.8 nH with a 1.2 kohm rppd across it. The resistor lowers the loaded Q to about 5, so that the 10% MIM corners barely detune the tank, and it sets the first-stage gain. The second stage is an AC-coupled cascoded CS pair at 1.6 mA a side with 95 ohm of rppd degeneration, and its drains feed 3.9 nH tanks with a series cap_cmim that matches 50 ohm up to about 600 ohm. The detector reads these drains, where the swing is about three times that at rfout.

**Bias.** ibias feeds an nMOS diode and a pMOS mirror of 25 uA units. Each RF device is set by a one-finger replica at 1/16 of its width and the same current density, with a scaled rppd that repeats its source drop (the Ls loss for M1, the degeneration for M3). The test-mode sinks for the detector (20 uA), the threshold offset (10 uA) and the comparator (10 uA) are switched off with test_en low.

**Self-test.** With test_en high the sequencer closes the loopback switch, which injects the tone into rfin_p through a 105 ohm rppd while the antenna is open on the tester. The detector is a pMOS pair in weak inversion, driven from the gain-stage drains through a cap_cmim divider, and its drain current into an rppd load rises with power. An identical replica has its gates offset by an rppd drop that carries a copy of ibias, so the threshold T follows the detector's conversion gain. The comparator compares det with rep directly. The sequencer asks for the low tone, waits eight clocks, samples, asks for the high tone, waits again, samples, and sets done. pass is set only if the low sample read below the threshold and the high sample above it. test_en or rst_n low clears pass and done at once, even with clk stopped, and the release is synchronized to clk.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| sparam | `.sp` on four 50 ohm ports, 0.1 to 20 GHz, test mode off; Python post converts to mixed mode | s21_db, s11_max_db, k_min, delta_max |
| noise | `.noise` with a 100 ohm differential source at 290 K and a noiseless 100 ohm load | nf_db |
| power | whole macro, test_en low, 200 ns transient | p_mw |
| startup | 1 us supply ramp with ibias applied, currents of M1 to M4 and the replica branches against their ratio of ibias | settle_us |
| macro | whole macro with the co-simulated sequencer, -30 dBm antenna tone, test mode off | gain_db |
| selftest | whole macro, antenna open, tester tone stepped by level, 3 ps steps; Python post for the rise | pass, done, det_rise_mv, low_margin_mv, high_margin_mv |
| selftest_unbiased | as selftest with vb_cg held at vss | pass, done |

The measurement code is in `lna_measure/`, with its tests in `tests/`. Design failures met on the way, with their causes and fixes, are in `doc/notes/`, and the design review table is `doc/design_review.rst`.

## Open items

Everything that is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints. The main ones are the drawn core and its extraction (every RF row above is met on the schematic only), the Verilog-A model, the sequencer's own testbench and flow, three of the four planted faults, the datasheet, the Cc/Cgs sweep and the crossing runs.

## Source

The design starts from "Design of a Low Power Capacitor Cross-Coupled Common-Gate Low Noise Amplifier (5.2 GHz band)" by Jae-Min Shim and Ji-Chai Jeong (Korea University), section II (parts 2-2, transconductance boosting, and 2-3, the capacitor cross-coupled CG input match).
