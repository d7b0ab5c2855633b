// Reset test of the self-test sequencer

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int RUN_EDGES = 30;

    logic clk;
    logic rst_n;
    logic test_en;
    logic cmp;
    logic loop_en;
    logic level;
    logic pass;
    logic done;

    lna_sequencer dut (.*);

    // unknown outputs
    // Icarus 13 gives 1 for $isunknown of a concatenation, so the reduction
    // XOR is used to find x and z.
    logic armed = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    task automatic sample(input string cause);
        if (armed) begin
            samples++;
            if ((^{loop_en, level, pass, done}) === 1'bx) begin
                unknown_outputs++;
                $display("unknown output at %0.3f ns on %s: loop_en %b, level %b, pass %b, done %b",
                         $realtime, cause, loop_en, level, pass, done);
            end
        end
    endtask

    always @(clk) sample("clk edge");
    always @(loop_en, level, pass, done) sample("output change");

    // stimulus
    task automatic cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    endtask

    // Holds the reset pin low while the other pins take value, first
    // toggling clk and then holding it at value as well.
    task automatic hold(input bit hold_test_en, input logic value);
        if (hold_test_en)
            rst_n = value;
        else
            test_en = value;
        cmp = value;
        clk = 1'b0;
        cycles(4);
        clk = value;
        #(5.0 * PERIOD);
    endtask

    // Releases the held pin with clean inputs and runs a whole test with a
    // good detector. A test that does not finish means the release failed.
    task automatic release_and_run(input bit hold_test_en, input string name);
        clk = 1'b0;
        cmp = 1'b0;
        rst_n = hold_test_en ? 1'b1 : 1'b0;
        test_en = hold_test_en ? 1'b0 : 1'b1;
        #(PERIOD / 4.0);
        if (hold_test_en)
            test_en = 1'b1;
        else
            rst_n = 1'b1;
        repeat (RUN_EDGES) begin
            #(PERIOD / 4.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #(PERIOD / 4.0) cmp = level;
        end
        if (pass !== 1'b1 || done !== 1'b1) begin
            $display("%s: the test after release gives pass %b, done %b, expected 1 and 1", name, pass, done);
            $fatal(1);
        end
    endtask

    initial begin
        // rst_n from unknown to low, then the other pins at 0, 1 and x
        #1;
        rst_n = 1'b0;
        test_en = 1'b0;
        cmp = 1'b0;
        clk = 1'b0;
        #(PERIOD / 4.0);
        armed = 1'b1;
        hold(1'b0, 1'b0);
        hold(1'b0, 1'b1);
        hold(1'b0, 1'bx);
        release_and_run(1'b0, "rst_n release");

        // the same with test_en as the held pin
        #(PERIOD / 4.0);
        test_en = 1'b0;
        hold(1'b1, 1'b0);
        hold(1'b1, 1'b1);
        hold(1'b1, 1'bx);
        release_and_run(1'b1, "test_en release");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
