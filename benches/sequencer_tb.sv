// Self-checking testbench of the self-test sequencer

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int N_SETTLE = 8;
    localparam real DETECTOR_NS = 120.0;

    // edges counted from the one that closes the loop (E0)
    localparam int LOW_SAMPLE_EDGE = N_SETTLE;
    localparam int HIGH_SAMPLE_EDGE = 2 * N_SETTLE;
    localparam int DONE_EDGE = 2 * N_SETTLE + 2;

    // edges counted from the release of the pins
    localparam int CLOSE_EDGE = 3;
    localparam int FULL_RUN = CLOSE_EDGE + DONE_EDGE + 3;

    logic clk = 1'b0;
    logic rst_n;
    logic test_en;
    logic cmp;
    logic loop_en;
    logic level;
    logic pass;
    logic done;

    lna_sequencer #(.N_SETTLE(N_SETTLE)) dut (.*);

    // clock
    // Clearing clk_run right after a rising edge stops the clock low after
    // its falling edge. Setting it again gives a rising edge half a period on.
    real period = 20.0;
    logic clk_run = 1'b0;

    always begin
        wait (clk_run);
        #(period / 2.0) clk = 1'b1;
        #(period / 2.0) clk = 1'b0;
    end

    // tester and analog path
    real tester_ns = 0.0;
    logic low_reads = 1'b0;
    logic high_reads = 1'b1;
    logic tone = 1'b0;
    logic reading;
    logic detected = 1'b0;
    logic flip = 1'b0;

    always @(level) tone <= #(tester_ns) level;
    assign reading = loop_en & (tone ? high_reads : low_reads);
    always @(reading) detected <= #(DETECTOR_NS) reading;
    assign cmp = detected ^ flip;

    // check counting
    int checks = 0;
    int failures = 0;
    string group_name = "";
    int group_checks = 0;
    int group_failures = 0;

    function automatic void check(input logic ok, input string what);
        checks++;
        group_checks++;
        if (ok !== 1'b1) begin
            failures++;
            group_failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    task automatic begin_group(input string name);
        group_name = name;
        group_checks = 0;
        group_failures = 0;
    endtask

    task automatic end_group;
        $display("group %s: %0d checks, %0d failed", group_name, group_checks, group_failures);
    endtask

    // output rules at every change
    // Icarus 13 gives 1 for $isunknown of a concatenation, so the reduction
    // XOR is used to find x and z.
    logic watching = 1'b0;

    always @(loop_en, level, pass, done, test_en, rst_n) begin
        #0.01;
        if (watching) begin
            check((^{loop_en, level, pass, done}) !== 1'bx, "outputs known");
            check(!(loop_en && !test_en), "loop_en low while test_en is low");
            check(!(level && !(loop_en && !done)), "level low outside the high wait");
            if (!rst_n || !test_en)
                check({loop_en, level, pass, done} === 4'b0000, "outputs clear while a reset pin is low");
        end
    end

    // stimulus helpers
    task automatic set_dut(input logic low, input logic high);
        low_reads = low;
        high_reads = high;
    endtask

    task automatic after_fall;
        @(negedge clk);
        #(period / 4.0);
    endtask

    // longest tester delay of any case below
    localparam real LONGEST_TESTER_NS = 1600.0;

    // Pins low with the clock running, until any late tone is back low
    task automatic park;
        clk_run = 1'b1;
        after_fall();
        test_en = 1'b0;
        rst_n = 1'b1;
        #(LONGEST_TESTER_NS + DETECTOR_NS);
        after_fall();
    endtask

    task automatic raise_pins;
        rst_n = 1'b1;
        test_en = 1'b1;
    endtask

    function automatic logic [3:0] expected(input int edge_count, input logic result);
        int k;
        k = edge_count - CLOSE_EDGE;
        if (k < 0)
            return 4'b0000;
        return {k < DONE_EDGE,
                k >= LOW_SAMPLE_EDGE && k < DONE_EDGE,
                k >= DONE_EDGE && result,
                k >= DONE_EDGE};
    endfunction

    // Follows a test from the release of the pins, checking {loop_en, level,
    // pass, done} after every edge. The samples are taken from cmp at the
    // edges where the RTL captures it. With stop_clock set, the clock halts
    // after the last edge.
    task automatic follow(input string name, input logic want_pass, input int edges,
                          input bit stop_clock, output logic low_seen, output logic high_seen);
        logic [3:0] got;
        logic [3:0] want;
        low_seen = 1'bx;
        high_seen = 1'bx;
        for (int n = 1; n <= edges; n++) begin
            @(posedge clk);
            if (n - CLOSE_EDGE == LOW_SAMPLE_EDGE)
                low_seen = cmp;
            if (n - CLOSE_EDGE == HIGH_SAMPLE_EDGE)
                high_seen = cmp;
            if (stop_clock && n == edges)
                clk_run = 1'b0;
            #1;
            got = {loop_en, level, pass, done};
            want = expected(n, !low_seen && high_seen);
            check(got === want, $sformatf("%s: edge %0d gives loop_en, level, pass, done %b, expected %b",
                                          name, n, got, want));
        end
        if (edges >= CLOSE_EDGE + DONE_EDGE && want_pass !== 1'bx)
            check(pass === want_pass, $sformatf("%s: pass %b, expected %b", name, pass, want_pass));
    endtask

    task automatic run_test(input string name, input logic want_pass);
        logic low_seen;
        logic high_seen;
        park();
        raise_pins();
        follow(name, want_pass, FULL_RUN, 0, low_seen, high_seen);
    endtask

    // Inverts cmp for width_ns, from offset_ns after edge k of a test just
    // released. Edges are counted from the release so that a loop that never
    // closes cannot stall the testbench.
    task automatic disturb(input int k, input real offset_ns, input real width_ns);
        repeat (CLOSE_EDGE + k) @(posedge clk);
        #(offset_ns);
        flip = 1'b1;
        #(width_ns);
        flip = 1'b0;
    endtask

    task automatic disturbed_test(input string name, input logic want_pass,
                                  input int k, input real offset_ns, input real width_ns);
        logic low_seen;
        logic high_seen;
        park();
        raise_pins();
        fork
            disturb(k, offset_ns, width_ns);
            follow(name, want_pass, FULL_RUN, 0, low_seen, high_seen);
        join
    endtask

    // Random steps and pulses of cmp in every period of a test. Every
    // change is kept 1 ns clear of the rising edges, so the sample is defined.
    task automatic disturb_randomly;
        real start;
        real width;
        repeat (CLOSE_EDGE) @(posedge clk);
        for (int k = 0; k < DONE_EDGE; k++) begin
            start = 1.0 + (period - 3.0) * real'($urandom_range(0, 1000)) / 1000.0;
            width = (period - 1.0 - start) * real'($urandom_range(1, 999)) / 1000.0;
            case ($urandom_range(0, 2))
                1: begin
                    #(start);
                    flip = ~flip;
                end
                2: begin
                    #(start);
                    flip = ~flip;
                    #(width);
                    flip = ~flip;
                end
                default: ;
            endcase
            @(posedge clk);
        end
        #1;
        flip = 1'b0;
    endtask

    // drop points, in edges after the release
    localparam int STATES = 5;
    string state_names[STATES] = '{"IDLE", "WAIT_LOW", "WAIT_HIGH", "FLUSH", "FINISHED"};
    int drop_edges[STATES] = '{2, CLOSE_EDGE + 3, CLOSE_EDGE + 11, CLOSE_EDGE + 17, CLOSE_EDGE + 20};

    task automatic drop_case(input int state, input bit use_test_en, input bit stop_clock);
        string name;
        logic later_good;
        logic low_seen;
        logic high_seen;

        name = $sformatf("%s low in %s, clk %s", use_test_en ? "test_en" : "rst_n",
                         state_names[state], stop_clock ? "stopped" : "running");
        later_good = !stop_clock;

        set_dut(1'b0, 1'b1);
        park();
        raise_pins();
        follow(name, 1'bx, drop_edges[state], stop_clock, low_seen, high_seen);
        check(dut.state == 3'(state), $sformatf("%s: state reached", name));

        // drop
        if (stop_clock)
            #(period);
        else
            after_fall();
        if (use_test_en)
            test_en = 1'b0;
        else
            rst_n = 1'b0;
        #0.01;
        check({loop_en, level, pass, done} === 4'b0000, $sformatf("%s: outputs clear at once", name));
        if (stop_clock)
            #(5.0 * period);
        else
            repeat (4) @(posedge clk);
        #1;
        check({loop_en, level, pass, done} === 4'b0000, $sformatf("%s: outputs stay clear", name));

        // later run
        // After a stop the detector reads low at the high tone, so a pass left
        // over from FINISHED would show.
        set_dut(1'b0, later_good);
        if (stop_clock) begin
            raise_pins();
            #(2.0 * period);
            check({loop_en, level, pass, done} === 4'b0000,
                  $sformatf("%s: outputs stay clear until clk runs", name));
            clk_run = 1'b1;
        end else begin
            after_fall();
            raise_pins();
        end
        follow({name, ", later run"}, later_good, FULL_RUN, 0, low_seen, high_seen);
    endtask

    // Stops the clock after a test, takes test_en low and high again and
    // restarts the clock without rst_n. The outputs must clear at once and
    // the repeat must measure afresh.
    task automatic repeat_test(input string name, input logic low, input logic high);
        logic low_seen;
        logic high_seen;
        #(period);
        test_en = 1'b0;
        #0.01;
        check({loop_en, level, pass, done} === 4'b0000,
              $sformatf("%s: pass and done clear at once with clk stopped", name));
        set_dut(low, high);
        #(10.0 * period);
        test_en = 1'b1;
        #(3.0 * period);
        check({loop_en, level, pass, done} === 4'b0000,
              $sformatf("%s: outputs stay clear until clk runs", name));
        clk_run = 1'b1;
        follow(name, !low && high, FULL_RUN, 1, low_seen, high_seen);
        check(low_seen === low && high_seen === high,
              $sformatf("%s: samples %b %b, expected %b %b", name, low_seen, high_seen, low, high));
    endtask

    // Largest tester delay at which a good DUT still passes, to within 0.2 ns.
    // The upper start is off the period grid to avoid a tone that reaches the
    // comparator exactly on a sampling edge.
    task automatic late_tone_boundary(output real last_pass, output real first_fail);
        logic low_seen;
        logic high_seen;
        last_pass = 6.0 * period - DETECTOR_NS;
        first_fail = 8.0 * period + 0.37;
        while (first_fail - last_pass > 0.2) begin
            tester_ns = (last_pass + first_fail) / 2.0;
            park();
            raise_pins();
            follow($sformatf("boundary search, clk %0.1f ns, tester %0.2f ns", period, tester_ns),
                   1'bx, FULL_RUN, 0, low_seen, high_seen);
            if (pass)
                last_pass = tester_ns;
            else
                first_fail = tester_ns;
        end
    endtask

    real clock_periods[3] = '{20.0, 50.0, 190.0};

    // 15 ns is left out because 8 periods equal the detector time there
    real random_periods[3] = '{20.0, 25.0, 40.0};

    initial begin
        logic low_seen;
        logic high_seen;
        real budget;
        real last_pass;
        real first_fail;

        rst_n = 1'b0;
        test_en = 1'b0;
        clk_run = 1'b1;
        repeat (2) @(posedge clk);
        watching = 1'b1;

        // sample combinations
        begin_group("samples");
        for (int low = 0; low < 2; low++) begin
            for (int high = 0; high < 2; high++) begin
                set_dut(low[0], high[0]);
                park();
                raise_pins();
                follow($sformatf("low reads %0d, high reads %0d", low, high), low == 0 && high == 1,
                       FULL_RUN, 0, low_seen, high_seen);
                check(low_seen === low[0] && high_seen === high[0],
                      $sformatf("low reads %0d, high reads %0d: samples %b %b", low, high, low_seen, high_seen));
            end
        end
        end_group();

        // comparator moving during the waits
        begin_group("disturbed comparator");
        set_dut(1'b0, 1'b1);
        disturbed_test("pulse between edges in the low wait", 1'b1, 4, 8.0, 4.0);
        disturbed_test("high across two edges of the low wait", 1'b1, 4, 10.0, 25.0);
        disturbed_test("low across an edge of the high wait", 1'b1, 11, 15.0, 10.0);
        disturbed_test("pulse just after the low sample", 1'b1, 8, 1.0, 17.0);
        disturbed_test("pulse just after the high sample", 1'b1, 16, 1.0, 17.0);
        disturbed_test("high across the low sample", 1'b0, 7, 15.0, 10.0);
        disturbed_test("low across the high sample", 1'b0, 15, 15.0, 10.0);
        disturbed_test("inverted from the middle of the low wait on", 1'b0, 3, 10.0, 1000.0);
        set_dut(1'b1, 1'b1);
        disturbed_test("high low reading recovers over its sample", 1'b1, 7, 15.0, 10.0);
        set_dut(1'b0, 1'b0);
        disturbed_test("low high reading recovers over its sample", 1'b1, 15, 12.0, 20.0);
        set_dut(1'b1, 1'b0);
        disturbed_test("bad readings flip mid-wait and stay", 1'b0, 12, 9.0, 1000.0);
        for (int trial = 0; trial < 200; trial++) begin
            period = random_periods[trial % 3];
            set_dut($urandom_range(0, 1), $urandom_range(0, 1));
            park();
            raise_pins();
            fork
                disturb_randomly();
                follow($sformatf("random disturbance %0d, clk %0.0f ns", trial, period), 1'bx,
                       FULL_RUN, 0, low_seen, high_seen);
            join
        end
        period = 20.0;
        end_group();

        // repeat with clk stopped while test_en is low
        begin_group("repeat without rst_n");
        set_dut(1'b0, 1'b1);
        park();
        raise_pins();
        follow("first run", 1'b1, FULL_RUN, 1, low_seen, high_seen);
        repeat_test("repeat, high tone now reads low", 1'b0, 1'b0);
        repeat_test("repeat, good again", 1'b0, 1'b1);
        repeat_test("repeat, low tone now reads high", 1'b1, 1'b1);
        repeat_test("repeat, good once more", 1'b0, 1'b1);
        clk_run = 1'b1;
        end_group();

        // a reset pin dropped in every state
        begin_group("drops");
        for (int state = 0; state < STATES; state++)
            for (int pin = 0; pin < 2; pin++)
                for (int stopped = 0; stopped < 2; stopped++)
                    drop_case(state, pin[0], stopped[0]);
        end_group();

        // late tone
        // The budget is six periods less the detector time, with 2 ns to spare.
        // At 20 ns there is none, so the tester there has no delay.
        begin_group("late tone");
        set_dut(1'b0, 1'b1);
        foreach (clock_periods[i]) begin
            period = clock_periods[i];
            budget = 6.0 * period - DETECTOR_NS;
            for (int step = 0; step <= 4; step++) begin
                if (budget <= 2.0 && step > 0)
                    break;
                tester_ns = (budget - 2.0 > 0.0) ? (budget - 2.0) * step / 4.0 : 0.0;
                run_test($sformatf("clk %0.0f ns, tester %0.1f ns", period, tester_ns), 1'b1);
            end
            tester_ns = 8.0 * period;
            run_test($sformatf("clk %0.0f ns, tester 8 periods", period), 1'b0);
        end

        // a 1 us generator at 5.26 MHz, repeated at once after done
        period = 190.0;
        tester_ns = 1000.0;
        run_test("clk 190 ns, tester 1 us", 1'b1);
        after_fall();
        test_en = 1'b0;
        after_fall();
        test_en = 1'b1;
        follow("clk 190 ns, tester 1 us, repeated at once", 1'b1, FULL_RUN, 0, low_seen, high_seen);

        foreach (clock_periods[i]) begin
            period = clock_periods[i];
            late_tone_boundary(last_pass, first_fail);
            $display("late tone boundary, clk %0.1f ns: passes at %0.2f ns, fails at %0.2f ns; 6 periods less 120 ns is %0.1f ns, 8 periods less 120 ns is %0.1f ns",
                     period, last_pass, first_fail, 6.0 * period - DETECTOR_NS, 8.0 * period - DETECTOR_NS);
        end
        tester_ns = 0.0;
        period = 20.0;
        end_group();

        park();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #10_000_000;
        $display("FAIL: testbench stalled at %0.3f ns", $realtime);
        $fatal(1);
    end

endmodule
