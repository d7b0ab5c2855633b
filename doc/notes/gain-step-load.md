# Gain-step switch loading the first tank

The first gain-step leg had Rst1 and Rst2 of about 240 ohm each with a 24 um pMOS between them. Its on-resistance at ss_hot was 120 ohm, 25% of the leg, against the 15% that keeps the step tracking the rppd. Doubling the switch to 48 um met the 15% but cut S21 in high gain by 1.1 dB at every corner (16.3 to 15.2 dB at tt, 14.4 to 13.2 dB at ss_hot), and the self-test rise goes with the square of that.

Cause: with the switch off, each half of the leg is an rppd in series with the switch's drain or source junction to the n-well at vdd. Through 240 ohm that junction adds both capacitance and a conductance of about ω²C²R to o1, and o1 tunes only about 140 fF. The loss showed as a lower peak, not only as detuning, so moving Ld alone brought back 0.3 dB.

Fix: the switch is 44 um in 8 fingers, 65 ohm at ss_hot or 14% of Rst1 plus Rst2 (about 470 ohm). Rp across the first tank went from 1.2 to 1.8 kohm, which gives back the tank resistance that the off-state leg takes, and Ld went from 6.8 to 6.4 nH to recentre the tank on the added capacitance. Rst is then 0.7 um long, which sets the step near 10 dB. In `signoff sim` runs of the sparam bench on the schematic, S21 in high gain came back to 16.9 dB at tt and 14.7 dB at ss_hot, and the step read 9.4 to 10.6 dB over the four corners. The loaded Q of the first tank rose from about 5 to 6, which widens the S21 spread over the corners by 0.4 dB.
