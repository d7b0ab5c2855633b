# Metal1 area and Metal2 notches in the first self-test drawings

The first run of layout/lna_loopback.tcl failed the kit's M1.d rule (Metal1 area at least 0.09 um²) twice, at the inner gate contacts of Msh and Mshd. The first run of layout/lna_ctrl.tcl failed M2.b (Metal2 space or notch at least 0.21 um) in 14 places along the output track.

Cause: a one-finger device from the kit's generator gets a gate contact bar only as long as its finger pitch, 0.51 by 0.16 um, which is 0.08 um². Msw's bars are long enough, and Msh's outer bar is joined to the loop_off riser, but its inner bar was left alone. In lna_ctrl the via stacks on the output track (the gate links and the output risers) were 0.5 um tall on a 0.4 um track, so each stood 0.05 um proud of it beside a 0.2 um output stub of the same net, which leaves a notch narrower than the rule.

Fix: the inner bar of Msh and Mshd is extended by 0.26 um away from the diffusion. The output track in lna_ctrl is 0.5 um tall, the same as the stacks on it. Both cells pass drc, lvs and pex in `signoff run signoff/bogfern_lna_selftest.toml --only drc,lvs,pex`.
