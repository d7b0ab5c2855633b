# A second analysis hangs the co-simulated sequencer

Decks that held a `.tran` card and also called `run` in their `.control` block hung after the first transient when the macro was simulated with its sequencer.

Cause: Icarus runs once per ngspice process under d_cosim. The second analysis finds the VVP simulation already spent ("This VVP simulation has already run and can not be reused") and waits forever. Two sequencer instances in one deck crash ngspice for the same reason, and a missing or wrongly-cased `.vvp` gives only a warning with every output stuck low.

Fix: every bench runs exactly one analysis, as a `tran` command inside `.control` with no `.tran` card. Each pass or done figure is read from a measure on the run, so a co-simulation that did not run leaves no figure instead of a zero. One sequencer instance per deck.
