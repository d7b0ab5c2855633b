# Standard MOS model rather than the kit's RF model

The kit's transistor model has an RF mode (rfmode=1) with a gate resistance of its own, while the standard mode (rfmode=0) has none. We simulate every transistor in the standard mode and add the gate resistance ourselves, from the drawn fingers and contacts, to the resistance listing of the layout.

The RF mode belongs to the kit's separate RF MOSFET device, and the kit's LVS assigns rfmode=0 to the sg13_lv_nmos layout that we draw. Its gate resistance also has a fixed part of about 40 ohm an instance, whatever the finger count, so it does not describe our 16-finger devices contacted at both ends. With rfmode=1 set on every nMOS of the merged extraction of the first drawn core (commit c034780, no series resistances), `signoff sim signoff/bogfern_lna.toml sparam noise --corner tt,ss_hot` read NF of 4.30 dB at tt and 5.31 dB at ss_hot, and S21 of 15.97 and 13.51 dB, against 3.19 and 4.05 dB, and 16.97 and 14.90 dB, in standard mode. We do not use that device, so its model is not ours, but the figures show how much an unmodelled gate resistance can cost, and why the gates are contacted at both ends.
