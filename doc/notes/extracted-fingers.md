# Extracted fingers simulated one by one

The first extraction of lna_core held 208 devices against 58 in the schematics, because Magic writes every finger of a multi-finger transistor as its own device (M1 became sixteen 5 um devices). A self-test transient at tt on that netlist had used 8.5 minutes of CPU and was still running when we stopped it, against about 160 s on the schematic. The sparam bench at tt also read S21 4 dB lower on it (9.6 dB) than on the same extraction with the fingers merged (13.6 dB), and the noise figure 1 dB higher (4.60 against 3.64 dB).

Cause: the kit's transistor model takes a multi-finger device through its ng parameter, with the gate resistance and the edge terms of one device. Simulated finger by finger, each 5 um finger carries the edge terms of a whole device, which adds gate capacitance and changes the gate resistance (the sign-off command's own notes warn of up to 20% more gate capacitance). The device count also sets the size of every transient's matrix.

Fix: `make extracted` takes the sign-off command's own extraction (`signoff extract`) and merges the fingers that share model, length, gate, bulk and the pair of source and drain nets into one device, with their widths, junction areas and perimeters summed and ng set to their count (scripts/merge_fingers.py). Every capacitor of the extraction is kept. The models configuration gives that netlist to the rows through the `extracted` key of lna_core, and the sign-off command checks that it matches the schematic.
