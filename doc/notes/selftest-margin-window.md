# High margin averaged after its capture

The selftest bench averaged det less rep over 390 to 428 ns for the high margin. The sequencer takes cmp into its synchronizer on the eighth clk edge after level rises, which is 390 ns in that bench, and sets pass two edges later. The high margin therefore described det after the decision had been taken, while the low margin (190 to 228 ns) came from the 38 ns before its own capture at 230 ns.

Cause: the window was taken as the end of the high wait before done, but the capture comes two edges before done, because cmp then still passes through the two-flop synchronizer. det is still rising a little after the capture, so the figure read high.

Fix: both windows end 2 ns before the clk edge that captures cmp, 190 to 228 ns and 350 to 388 ns, and the rfout level of the high wait is read over the same 350 to 388 ns. The datasheet's trace plot shades the same windows.

The shift is small because det has settled by then. In a copy of the selftest_trace deck run directly in ngspice at ss_hot with seed 16 and the injector at its former 1.35 um (the sample that failed in the note on the loopback level, extracted core, self-test blocks from their schematics), det less rep read 18.97 mV over 390 to 428 ns, 18.0 mV over 350 to 388 ns and 18.7 mV at the capture. With the new windows and the comparator as it was then, the nominal runs of `signoff sim signoff/bogfern_lna.toml selftest --corner tt,ss_hot,ff_cold -j 1` (stopped before its mismatch samples) on commit 655841c with this change read the margins below, on the extracted core with the self-test blocks from their schematics. The high margin at ss_hot reads 47.0 mV against 47.7 mV over the old window in the note on the loopback level.

| Corner | Low margin (mV) | High margin (mV) | Pass |
|---|---|---|---|
| tt | 134.8 | 432.1 | 1 |
| ss_hot | 160.1 | 47.0 | 1 |
| ff_cold | 50.2 | 881.8 | 1 |
