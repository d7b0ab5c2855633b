// Self-test sequencer for the bogfern-lna loopback. With test_en high and
// rst_n released it closes the loopback, asks the tester for the low tone
// (level = 0), waits N_SETTLE clocks and captures the comparator, then does
// the same with the high tone (level = 1). It then opens the loopback, sets
// done, and sets pass only if the low capture read 0 and the high capture
// read 1. A low rst_n or test_en clears everything at once, even with clk
// stopped, and the release is synchronized to clk.

`timescale 1ns / 1ps

module lna_sequencer #(
    parameter int N_SETTLE = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic cmp,
    output logic loop_en,
    output logic level,
    output logic pass,
    output logic done
);

    // cmp enters the synchronizer on the edge that moves level and is read
    // two edges later. The analog path gets the full N_SETTLE clocks at each
    // level, and the low capture drains while the high wait runs.
    // N_SETTLE must be at least 2.

    localparam int COUNT_WIDTH = (N_SETTLE > 1) ? $clog2(N_SETTLE) : 1;
    localparam logic [COUNT_WIDTH-1:0] LAST = COUNT_WIDTH'(N_SETTLE - 1);

    typedef enum logic [2:0] {
        IDLE,
        WAIT_LOW,
        WAIT_HIGH,
        FLUSH,
        FINISHED
    } state_t;

    // reset synchronizer
    // Assertion is asynchronous from either pin, release waits two edges.
    logic reset_request_n;
    logic reset_meta_n;
    logic reset_n;

    assign reset_request_n = rst_n & test_en;

    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // comparator synchronizer
    logic cmp_meta;
    logic cmp_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // sequence
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic                   loop_state;
    logic                   low_sample;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            count      <= '0;
            loop_state <= 1'b0;
            level      <= 1'b0;
            low_sample <= 1'b0;
            pass       <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state      <= WAIT_LOW;
                    count      <= '0;
                    loop_state <= 1'b1;
                end

                WAIT_LOW: begin
                    count <= count + 1'b1;
                    if (count == LAST) begin
                        state <= WAIT_HIGH;
                        count <= '0;
                        level <= 1'b1;
                    end
                end

                WAIT_HIGH: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(1))
                        low_sample <= cmp_sync;
                    if (count == LAST) begin
                        state <= FLUSH;
                        count <= '0;
                    end
                end

                FLUSH: begin
                    count <= count + 1'b1;
                    if (count == COUNT_WIDTH'(1)) begin
                        state      <= FINISHED;
                        loop_state <= 1'b0;
                        level      <= 1'b0;
                        pass       <= !low_sample && cmp_sync;
                        done       <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // The pin gates loop_en directly, so the switches are off with test_en
    // low whatever the flops hold.
    assign loop_en = test_en & loop_state;

endmodule
