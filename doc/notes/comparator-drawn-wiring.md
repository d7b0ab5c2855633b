# The comparator's decision on the drawn comparator

With all four self-test blocks drawn, the overdrive bench needed 6 to 6.5 mV for the high decision at ss_hot in every one of 16 mismatch samples, against its 5 mV row. On the schematics it had needed 3.5 to 4 mV (note on the comparator decision).

Cause: the drawn wiring on nb, the first stage's high-impedance node, which must swing about 0.4 V to turn MN3. The merged extraction put 9.6 fF of wiring on nb, about a third more than nb's devices carry. 4.1 fF of it was to na: the pair's drain bars ran side by side 0.3 um apart across the whole pair, and the na and nb drops ran 0.5 um apart over 17 um, one of them over the tail strap (1.0 fF to tail). We told the parts apart on copies of the configuration at ss_hot: with the comparator from its schematic and the detector drawn the high decision needed 4.5 mV, and with the detector from its schematic and the comparator drawn 5.5 mV. The detector's drawn det net and the larger low reading (172 mV below the trip instead of 160 mV, from the redrawn detector) cost the rest.

Fix: MN3 is 2 by 0.5 um (two fingers) instead of 2.8 by 0.7 um, which halves its gate at the same W/L, the na and nb drops are 4 um apart and clear of the tail strap, and the drain bars are 0.75 um apart. nb then carries 7.5 fF of wiring, 1.8 fF of it to na. Each figure is the range over 16 samples of `signoff sim signoff/bogfern_lna.toml overdrive --corner CORNER` at the readings of the models configuration (172 and 43 mV at ss_hot, 54 and 879 mV at ff_cold, unless the table says otherwise), on the merged extractions of the detector and comparator and the schematic of lna_bias. The trip is the comparator_trip row of the self-test configuration, at ss_hot, with nominal devices.

| Comparator | High, ss_hot (mV) | Low, ss_hot (mV) | High, ff_cold (mV) | Low, ff_cold (mV) | Trip at ss_hot (mV) |
|---|---|---|---|---|---|
| schematic, commit 653f2b4, readings 160 and 47, 50 and 882 mV | 3.5 to 4 | 2 | 1 | 3 to 3.5 | |
| as first drawn, commit 12500a8 | 6 to 6.5 | 3 | | | 1.76 |
| as first drawn, readings 160 and 47 mV | 5.5 to 6 | 3 to 3.5 | | | |
| MN3 2 by 0.5 um | 5.5 | 2 to 2.5 | 1 | 5 | 2.69 |
| MN3 2.8 by 0.7 um, drops and bars apart | 5.5 to 6 | 2.5 to 3 | 1 | 5.5 to 6 | 1.76 |
| MN3 2 by 0.5 um, drops and bars apart, commit 7b03e72 | 5 | 2 | 1 | 4.5 to 5 | 2.69 |

The last line meets every overdrive row, but the high decision at ss_hot and the low one at ff_cold sit at the 5 mV of the rows, and the bench searches in steps of 0.5 mV. The shorter MN3 raises the comparator's systematic offset at ss_hot from 1.76 to 2.69 mV, under the 3 mV of the comparator_trip row. A faster first stage would need more than the layout can give back: nb's own devices now carry most of its capacitance.
