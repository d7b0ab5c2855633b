# The sign-off's RC extraction of lna_core cannot price the RF paths

We wanted the sign-off's own resistance extraction (`parasitics = "rc"`) to carry the resistance of the RF paths into the rows. On the first drawn core (commit c034780) it read S21 of 6.39 dB and NF of 5.95 dB at tt, against 13.51 dB and 3.76 dB for its capacitance-only extraction of the same layout, both with one device a finger as Magic writes them (`signoff sim signoff/bogfern_lna.toml sparam noise --corner tt`, lna_core given `parasitics = "rc"` or `"c"` and no `extracted` key). The merged capacitance-only netlist of the rows read 16.97 dB.

Cause: the RC netlist splits each net into pieces joined by resistors, and some of those joins are not metal. Between pieces of rfin_p it holds resistors of 34 kohm, 73 kohm, 100 kohm, 9 Mohm and 821 Mohm, and 435 of its 2,249 resistors are above 10 kohm, several at 1e15 ohm on vss. Parts of rfin_p then reach the port only through those resistors, so the fingers on them see little of the signal. The metal, via and contact resistors on their own look sane (a few ohm on rfin_p).

Fix: none in the design, because the command cannot serve here. The resistance of the RF paths comes from our own listing instead, which the layout script writes from the wires and via arrays it draws, priced at the kit's high-end values. `make extracted` puts it in series at the device terminals of the merged netlist, and doc/resistance.md tabulates it. The item stays in signoff/pending as `resistance_extraction`.

On commit 78738f2 the same extraction (`signoff extract` on a copy of the core configuration with `parasitics = "rc"`) still joins five source terminals of rfin_p to the rest of the net through resistors of 13.1 to 13.4 kohm, and ties 21 nets to ground through 1e15 ohm. Magic's extraction of the same GDS in the kit's high-end style (`extract style ngspice(hrhc)`, layout/lna_core_rc.tcl) holds a single resistor above 10 kohm, on vss, and is what `make extracted` checks the listing against.
