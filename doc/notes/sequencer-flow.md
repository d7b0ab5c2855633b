# Set flop and slow routing in the sequencer's flow

Yosys's FSM recoding made the state register one-hot with one flop set at reset, and the kit's only flop with a set is a scan cell (sg13g2_sdfbbp_1). With the pins on the left and right edges, clk also sat 0.3 um from a via stack of the power ring, and one Metal3 spacing violation took about 165 s of CPU in the detailed router before it cleared.

Cause: the stock flow recodes every FSM, and its pin placer uses all four edges, where the ring's via stacks crowd the pins.

Fix: flow/config.mk keeps the binary state encoding of the RTL (SYNTH_ARGS = -nofsm), so every flop resets to 0, and places the pins on the top and bottom edges only. The routed sequencer has no violation, and a flow run takes about 46 s of CPU.
