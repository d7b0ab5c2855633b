# Self-test integration step

The self-test decks (selftest and selftest_unbiased) run 450 ns of the whole macro with the 5.2 GHz tone on, so their time step sets most of the CPU time of CI. The step has to be short enough that the detector sees the right RF amplitude, because det goes with the square of the swing at the gain-stage drains, and faster than that at the high tone, where the detector pair leaves the square law. Gear, which the configuration sets for every deck, damps that swing at the steps that are cheap enough to matter.

We compared trap and gear at tt on the final detector, and checked each candidate against a run at a quarter of its step. A candidate passes when the rise and both margins are within 1% of that reference, or within 0.3 mV where 1% is smaller. Every run was one `signoff sim` of a copy of the self-test deck at tt with `--samples 0 -j 1`, on the extracted core with merged fingers, the first tank at 5.2 nH and the second at 3.85 nH. CPU is the user time of that command, Icarus included. Other sign-off runs shared the machine, so the CPU figures may read a few percent high.

| Method | Step (ps) | Rise (mV) | Low margin (mV) | High margin (mV) | CPU (s) |
|---|---|---|---|---|---|
| trap | 1 | 570.9 | 134.2 | 436.4 | 688 |
| trap | 1.5 | 570.9 | 134.3 | 436.2 | 467 |
| trap | 4 | 569.5 | 134.6 | 434.6 | 179 |
| trap | 6 | 567.2 | 134.9 | 432.0 | 140 |
| trap | 8 | 563.7 | 135.3 | 428.0 | |
| trap | 12 | 552.5 | 136.9 | 415.2 | 71 |
| gear | 3 | 563.5 | 135.3 | 427.9 | 251 |

Trap at 4 ps is within 0.41% of trap at 1 ps on every figure. Trap at 6 ps reads the high margin 0.96% under trap at 1.5 ps, which passes only just, and trap at 12 ps reads it 4.9% under. Gear at 3 ps, the step we used before, reads the high margin 1.9% under the trap reference and costs more CPU than trap at 4 ps.

Two earlier series gave the same picture on other states of the tree. With the second tank at 4.0 nH, trap at 4 ps read the high margin 0.58% under trap at 1 ps (442.0 against 444.6 mV). On the schematic core with the first tank at 6.4 nH, trap at 6 ps read the rise 1.2% and the high margin 1.8% under trap at 1.5 ps, so 6 ps fails there.

Trap at 4 ps was our first choice, but at about 180 s a run the 77 self-test runs of a sign-off (four corners, 64 mismatch samples, the unbiased input, the bias extremes and the gain step) come to about 14,000 s of CPU on their own, above the 10,000 s that one CI run may use. Trap at 6 ps would still take about 10,800 s. No solver setting helped much: KLU was 4% faster, and bypass or a looser reltol moved a 60 ns run by less than the spread between repeated runs. Device evaluation is 80% of the time (ngspice's rusage on a 60 ns run at tt), so the step count is what sets the cost.

Choice: both decks run trap at 8 ps (`tran 8p 450n 0 8p`), which halves the CPU of 4 ps. That misses the 1% criterion, and we write the error down instead. Against trap at 1.5 ps at tt it reads the rise 1.3% low, the low margin 0.8% high and the high margin 1.9% low. At ss_hot, where the high margin is smallest, a run at 2 ps gave a rise of 220.4 mV and margins of 159.2 and 56.7 mV, and trap at 8 ps read 214.2, 159.8 and 51.2 mV. So the high side reads up to 5.4 mV (about 10% of that margin) low, which is the safe direction for the rise and margin rows, and the low margin reads at most 1% (about 0.5 mV) high. The 8 ps runs were one `signoff sim` each at tt and ss_hot with `--samples 0`, beside other runs.

Two details of the tools were checked on the way.

- A `.options method=trap` line in a deck overrides the `[spice] options = "method=gear"` of the configuration. Signoff writes its own `.option` line at the top of run.sp and the deck's lines after it. On the schematic core, a deck with `.options method=trap` gave exactly the figures of one that set `option method=trap` in its control block (146.54 and 483.46 mV at 6 ps), and not those of gear.
- Without its fourth argument, `tran 12p 450n` gave exactly the figures of `tran 12p 450n 0 12p`, so the largest internal step is already tstep in these decks. The decks still give it, to make the step plain.

## On the drawn self-test blocks

Before the self-test rows ran on the four drawn blocks, we timed one self-test at tt on their merged extractions (commit 075ca00, `signoff sim signoff/bogfern_lna.toml selftest --corner tt --samples 0 -j 1`, which runs tt, the gain step and the two bias extremes one after another). The tt run took 185 s of wall time, beside a two-core sign-off of the self-test configuration for its first two minutes, and the four runs took 731 s of user time, about 183 s a run. With the loopback, comparator and lna_ctrl drawn and the detector from its schematic, a run had taken about 150 s, and the table above, which has no CPU figure for trap at 8 ps, puts a run on the schematics between 140 s (6 ps) and 71 s (12 ps). At 183 s the 77 self-test runs of a sign-off alone would take about 14,000 s of CPU.

Cause: the coupling capacitances of the drawn detector fill in the default sparse solver's matrix. On a 60 ns copy of the tt deck with `rusage everything`, the matrix had 5,793 fill-in non-zeroes, factoring took 8.3 s of the 20.8 s and the number of time points did not change (7,544). Without the detector's coupling capacitances the fill-in was 1,686 and the run took 12.1 s, and with the detector from its schematic 11.9 s. The same deck with `.options klu` took 11.7 s with 1,027 fill-in non-zeroes.

Choice: the selftest, selftest_unbiased, selftest_trace, macro and overdrive decks use KLU. At ss_hot the selftest deck read the same rise (186.01 mV) and margins (164.152 and 20.1789 mV) with KLU as with the sparse solver, on the drawn blocks before the detector's divider was mended. The noise decks keep the sparse solver, because KLU breaks `.noise`. On commit 12500a8 the same four-run command took 407 s of user time, about 102 s a run.
