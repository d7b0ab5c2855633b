# The detector's divider and the output tank with the drawn detector

When the detector's merged extraction joined the other three drawn blocks in the models configuration, the self-test's high margin at ss_hot fell from 50.2 to 20.2 mV, under its 31.5 mV row. The rise fell from 211 to 186 mV and the output at the high tone from -18.69 to -19.33 dBm. Both figures come from `signoff sim signoff/bogfern_lna.toml selftest --corner ss_hot --samples 0` on commit 075ca00, the first with the detector from its schematic in a copy of the configuration.

Cause: the drawn wiring of the detector's input, in two parts. We ran the same deck on copies of the extraction with some of its wiring capacitances taken out.

| Extraction of lna_detector | Rise (mV) | High margin (mV) | Output at the high tone (dBm) |
|---|---|---|---|
| all wiring | 186.0 | 20.2 | -19.33 |
| without the wiring of gd_p and gd_n | 197.1 | 32.7 | -18.96 |
| without the wiring of gp and gn | 218.4 | 56.4 | -18.81 |
| schematic | 211.1 | 50.2 | -18.69 |

gp and gn carry about 15.5 fF each of drawn wiring (the gate tracks beside the replica's, the spine to C1 and the edge of C1's plate), against some 33 fF of C2 and the pair's gates under C1's 0.3 pF. So the divider passed about 0.86 of the drain swing instead of 0.9, and its input loaded o2 with about 12 fF more. gd_p and gd_n carry 6.6 and 7.8 fF, 2.5 fF of it between them. With both, the o2 tank sat lower in frequency: on the same commit S21 at 5.2 GHz read 16.67 dB at tt and 14.48 dB at ss_hot against 17.13 and 15.08 dB with the detector's schematic, and the worst S22 -5.9 and -4.5 dB against -8.5 and -6.1 dB (`signoff sim signoff/bogfern_lna.toml sparam --corner tt,ss_hot`).

Fix: C1P and C1N are 14 by 24 um, which takes the divider back near 0.9 with the drawn wiring, and Lo is 3.65 nH instead of 3.85 nH, which centres the o2 tank again with the detector's input on it. We tried the sizes on copies of the extraction and the schematic netlist, with only C1's length changed in both, at ss_hot:

| C1 (um) | Lo (nH) | High margin at ss_hot (mV) | Low margin at ff_cold (mV) |
|---|---|---|---|
| 14 by 14 | 3.75 | 25.0 | |
| 14 by 14 | 3.65 | 28.8 | |
| 14 by 20 | 3.85 | 32.7 | |
| 14 by 20 | 3.75 | 37.7 | |
| 14 by 24 | 3.85 | 37.4 | |
| 14 by 24 | 3.65 | 47.0 | 52.8 |
| 14 by 24 | 3.55 | 49.6 | |

We took 14 by 24 um and 3.65 nH, because they put the high margin at ss_hot and the low margin at ff_cold back near where they were before the detector was drawn (44.2 and 51.6 mV on commit bbf73e1), and a lower Lo would take from the low margin at ff_cold. The taller C1 moved the gain-stage drain straps 10 um up, and its larger plate brings gp to 17.3 fF of wiring. On the redrawn detector (commit 12500a8, `signoff sim signoff/bogfern_lna.toml selftest --corner tt`, `ss_hot` and `ff_cold`, `--samples 0`) the self-test reads a high margin of 42.5 mV at ss_hot and a low margin of 53.7 mV at ff_cold, with a rise of 576, 219 and 935 mV at tt, ss_hot and ff_cold.
