// Self-checking testbench of the LO sequencer, for Icarus (iverilog -g2012)
`timescale 1ps / 1ps

module tb_lo_sequencer;

    localparam int PERIOD  = 680;
    localparam int HALF    = PERIOD / 2;
    localparam int QUARTER = PERIOD / 4;

    // Rising edges from a release to the first step: two in the synchroniser, then the ring
    localparam int START_RISES = 3;

    // Reset release points after a rising edge, in ps, spread over the period
    localparam int RELEASES = 14;
    int release_at [RELEASES] = '{5, 60, 120, 170, 230, 290, 335, 345, 400, 460, 520, 580, 640, 675};

    typedef enum {IDLE, RESET, WAIT_START, RUN, OUT_OF_STEP} mode_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] lo_p, lo_n;

    lo_sequencer dut (.clk(clk), .rst_n(rst_n), .lo_p(lo_p), .lo_n(lo_n));

    // Clock, which can be held at either level
    logic clock_stopped = 1'b0;

    always begin
        #(HALF);
        if (clock_stopped) begin
            wait (!clock_stopped);
            #(HALF);
        end
        clk = ~clk;
    end

    // Reference: the transistor counter, one step from the previous state (q3 q2 q1 q0)
    function automatic logic [3:0] johnson_step(input logic [3:0] q, input logic rising);
        if (rising) return {q[3], q[1], q[1], ~q[3]};
        else        return {q[2], q[2], q[0], q[0]};
    endfunction

    mode_t  mode = IDLE;
    int     failures = 0;
    int     unknown_outputs = 0;
    int     checks = 0;
    int     skew_steps = 0;
    int     rises_since_release = 0;
    time    release_time = 0;
    time    last_edge_time = 0;
    time    last_reset_time = 0;
    time    deposit_time = 0;
    logic [3:0] previous = 4'b0000;

    // Icarus gives $isunknown of a concatenation as 1, so the reduction is used
    function automatic logic unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ps: %s (lo_p %b, lo_n %b)", $time, message, lo_p, lo_n);
    endtask

    // Checks in the middle of each clock phase
    always @(clk) begin : phase_check
        logic rising;
        time  edge_time;
        logic [3:0] state;

        rising = clk;
        edge_time = $time;
        last_edge_time = $time;
        #(QUARTER);
        state = lo_p;

        if (mode != IDLE) begin
            checks++;
            if (unknown({lo_p, lo_n})) begin
                unknown_outputs++;
                fail("unknown output");
            end else if (lo_n !== ~lo_p) begin
                fail("an LO pair is not complementary");
            end
        end

        case (mode)
            // The gate's latch is closed while clk is high, so the ring clock may finish the
            // high phase in which reset was asserted
            RESET:
                if (state !== 4'b0000 || (dut.ring_clk !== 1'b0 && edge_time > last_reset_time))
                    fail("not held at 0000 with the ring clock low during reset");

            WAIT_START: begin
                if (rising && edge_time > release_time)
                    rises_since_release++;
                if (state === 4'b0000) begin
                    if (dut.ring_clk !== 1'b0)
                        fail("ring clock running before the start");
                    if (rises_since_release > START_RISES) begin
                        fail("no start after the reset release");
                        mode = IDLE;
                    end
                end else begin
                    if (!rising)
                        fail("first step on a falling edge");
                    else if (state !== 4'b0001)
                        fail("first step is not to 1000");
                    else if (rises_since_release != START_RISES)
                        fail($sformatf("first step on rising edge %0d after the release",
                                       rises_since_release));
                    mode = RUN;
                end
            end

            RUN:
                if (state !== johnson_step(previous, rising))
                    fail($sformatf("step from %b to %b on a %0s edge", previous, state,
                                   rising ? "rising" : "falling"));

            OUT_OF_STEP:
                if (state !== johnson_step(previous, rising))
                    skew_steps++;

            default: ;
        endcase

        previous = state;
    end

    // Outputs move only on a clock edge, when reset is asserted or on a deposit
    always @(lo_p or lo_n) begin
        if (mode != IDLE) begin
            if (unknown({lo_p, lo_n})) begin
                unknown_outputs++;
                fail("unknown output");
            end
            if ($time != last_edge_time && $time != last_reset_time && $time != deposit_time)
                fail("output changed without a clock edge");
        end
    end

    // Stimulus pieces

    task automatic assert_reset;
        rst_n = 1'b0;
        last_reset_time = $time;
        mode = RESET;
        repeat (3) @(posedge clk);
    endtask

    task automatic release_reset(input int offset);
        @(posedge clk);
        #(offset);
        rst_n = 1'b1;
        release_time = $time;
        rises_since_release = 0;
        mode = WAIT_START;
    endtask

    task automatic run_periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic stop_clock(input logic level, input int periods);
        logic [3:0] held;
        if (level) @(posedge clk);
        else       @(negedge clk);
        #1;
        clock_stopped = 1'b1;
        held = lo_p;
        repeat (periods) begin
            #(PERIOD);
            checks++;
            if (lo_p !== held || clk !== level)
                fail($sformatf("state not held with the clock stopped %s", level ? "high" : "low"));
        end
        clock_stopped = 1'b0;
    endtask

    initial begin : stimulus
        rst_n = 1'b0;
        #(PERIOD / 8);
        mode = RESET;
        last_reset_time = $time;
        run_periods(4);

        // Release at points over the period
        for (int index = 0; index < RELEASES; index++) begin
            release_reset(release_at[index]);
            run_periods(START_RISES + 20);
            if (mode != RUN)
                fail($sformatf("release at %0d ps did not start", release_at[index]));
            assert_reset;
        end

        // Clock held high, then low, while running
        release_reset(250);
        run_periods(START_RISES + 5);
        stop_clock(1'b1, 20);
        run_periods(6);
        stop_clock(1'b0, 20);
        run_periods(6);
        stop_clock(1'b1, 3);
        stop_clock(1'b0, 3);
        run_periods(6);

        // Falling ring put one step ahead, which must persist until reset
        @(posedge clk);
        #(QUARTER / 2);
        mode = OUT_OF_STEP;
        deposit_time = $time;
        dut.q1 = ~dut.q1;
        run_periods(12);
        skew_steps = 0;
        run_periods(4);
        checks++;
        if (skew_steps == 0)
            fail("out-of-step rings fell back into step without a reset");
        else
            $display("out of step: %0d wrong steps in the last 8 edges", skew_steps);

        assert_reset;
        release_reset(500);
        run_periods(START_RISES + 20);
        if (mode != RUN)
            fail("no start after the reset that follows the out-of-step state");

        // Summary away from the clock edges, with the checkers stopped
        #(QUARTER / 2);
        mode = IDLE;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Bound on simulated time
    initial begin
        #(2000 * PERIOD);
        $display("FAIL %0t ps: testbench did not finish", $time);
        $fatal(1);
    end

endmodule
