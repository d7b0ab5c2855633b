* lna_sequencer as an XSPICE d_cosim instance running the Icarus build of rtl/lna_sequencer.sv

.subckt lna_sequencer_cosim clk rst_n test_en cmp loop_d level_d pass_d done_d vss

* input bridges
* Both thresholds sit at mid-supply, so a slow cmp edge never reaches the
* logic as an unknown.
aclk     [clk]     [clk_q]     seq_in
arst     [rst_n]   [rst_n_q]   seq_in
atest    [test_en] [test_en_q] seq_in
acmp     [cmp]     [cmp_q]     seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* input pin loads
* Each pin drives one input buffer in the routed sequencer of make flow, and
* the values are that buffer's pin capacitance in the kit's typical Liberty
* (sg13g2_stdcell_typ_1p20V_25C): sg13g2_buf_2 on clk, sg13g2_buf_1 on the others.
cclk     clk       vss  2.6f
crst     rst_n     vss  2.3f
ctest    test_en   vss  2.3f
ccmp     cmp       vss  2.3f

* sequencer
* d_cosim port order is the module's: inputs first, then outputs. delay is
* the clock-to-output time of the flops. ngspice lowers the case of sim_args,
* so the path must be lower case. Only one instance and one analysis fit in
* an ngspice process, because a second Icarus instance crashes ngspice and a
* second analysis hangs on the spent simulation.
aseq [clk_q rst_n_q test_en_q cmp_q] [loop_q level_q pass_q done_q] seq_vvp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_sequencer.vvp"] delay=200p

* output bridges
aloop    [loop_q]  [loop_d]    seq_out
alevel   [level_q] [level_d]   seq_out
apass    [pass_q]  [pass_d]    seq_out
adone    [done_q]  [done_d]    seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f t_rise=100p t_fall=100p

.ends lna_sequencer_cosim
