* Leaf cells, as xschem netlists them at build time
.include ../build/netlist/lna_input.spice
.include ../build/netlist/lna_gain.spice
.include ../build/netlist/lna_bias.spice
.include ../build/netlist/lna_loopback.spice
.include ../build/netlist/lna_detector.spice
.include ../build/netlist/lna_comparator.spice
.include ../build/netlist/lna_ctrl.spice
