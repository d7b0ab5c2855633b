# Segmented resistors and supplies in the first detector drawing

Two faults were found in the first drawing of lna_detector before its first LVS run.

The long rppd resistors (RGP, RGN, RL, RF, RFR, RLR) are drawn as segments of 0.5 um side by side, joined head to head on Metal2. Each segment brings its own two heads, about 140 ohm (rzspec of 35e-6 ohm·m over 0.5 um, at each end), so the first drawing shortened every segment to keep the schematic's resistance. RGP's five segments then summed to 98.9 um against 100 um. netgen merges resistors in series by adding their lengths and compares lengths within 1% (the kit's netgen setup), so that drawing would have failed LVS, and RL with 15 segments would have been further out.

Fix: each resistor's segments now sum to exactly its schematic length (RF is 7 segments of 10.715 um, 75.005 um in all), and the extra heads stay in the extraction. That raises RL and RLR by about 1.3%, which does not matter as long as both rise by the same share, because rep sits at a fixed ratio to det and T at 1.18 times det. The counts are chosen for that: RL is 8 segments of 18.75 um and RLR 2 of 10 um, so each carries seven and one extra head pairs on 76 and 10.3 kohm, 1.29% and 1.36%. RL as 15 segments of 10 um against RLR as 2 would have moved their ratio by 1.2%, about 4 mV of T at tt.

The supplies were first drawn as a vdd strip on Metal5 over a vss strip on Metal4 at the same place on both edges. The array's n-well ties reach the vdd strip through a Metal3 to Metal5 stack, which would have shorted vdd to vss through the Metal4 under it. The vss strips now run 0.3 um outside the vdd strips, so that every stack to vdd lands clear of them.

On the extraction, `signoff sim signoff/bogfern_lna_selftest.toml detector` reads a rise of 528 mV at tt, 402 mV at ss_hot and 724 mV at ff_cold, against 547, 418 and 746 mV on the schematic. The extraction adds about 15 fF of wiring to gp and to gn against the divider's 0.3 pF, which costs about 2.3% of the rise. The rest comes from the sign-off extraction's one device a finger. With the fingers merged (`make build/extracted/lna_detector_merged.spice`), the same deck reads 535 mV at tt and 408 mV at ss_hot. T moves the other way, from 197 to 199 mV at tt, with RL's and RLR's heads.

These figures are of the first drawing, with C1 at 14 by 14 um and Lo at 3.85 nH; the note on the detector's divider and the output tank gives those of the redrawn one.
