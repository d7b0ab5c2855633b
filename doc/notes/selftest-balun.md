# Self-test with the balun left on the antenna pins

A tester may leave the board's balun on the antenna pins. In `make crossings` the self-test with 50 ohm on each antenna pin passed at tt but failed at ss_hot, where the rise was 85.9 mV and the high margin -85.6 mV (against 214 and 51 mV with the pins open).

Cause: the loopback injects the tone into rfin_p through a 105 ohm rppd. With the pins open, that current goes into the input stage and its matched input. With 50 ohm on the pin, the balun takes a share of it, so the rise falls (274 against 564 mV at tt). The threshold stays, because it follows the detector and not the input, and at ss_hot, where S21 is lowest, the high step no longer reaches it.

What was done: the self-test needs the antenna pins open, as on a tester without RF probing, and the README's Ports section says so with these figures. A threshold low enough to pass with the balun on would give up the low margin at ff_cold (56 mV nominal, 4.5 B is 31.5 mV), so the design was not changed. The case stays in signoff/pending.
