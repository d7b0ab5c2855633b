* lna_macro: lna_top with the self-test sequencer co-simulated in Icarus
.include lna_top.spice
.include lna_sequencer.spice

.subckt lna_macro rfin_p rfin_n rfout_p rfout_n tone ibias test_en gain_step rst_n clk level pass done vb_cg vdd vss
xtop rfin_p rfin_n rfout_p rfout_n tone ibias loop_d test_en gain_step level_d pass_d done_d cmp level pass done vb_cg vdd vss lna_top
xseq clk rst_n test_en cmp loop_d level_d pass_d done_d vss lna_sequencer_cosim
.ends
