// The LO sequencer makes the four LO phases (0, 45, 90 and 135 degrees) from a clock at four
// times the IF, in the same Johnson sequence as the transistor counter. It is built as two
// twisted rings of two flip-flops, one ring on each clock edge, so every register path has a
// full period. Reset holds both rings at zero with their clock stopped low, and a synchroniser on
// the rising edge starts that clock through the kit's clock gate, so the rising ring moves first.

module lo_sequencer (
    input  logic       clk,    // high while clk_p is above clk_n
    input  logic       rst_n,
    output logic [3:0] lo_p,   // q3 q2 q1 q0
    output logic [3:0] lo_n
);

    logic [1:0] start_sync;
    logic       ring_clk;
    logic       q0, q1, q2, q3;

    // Reset release, retimed to the rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_sync <= 2'b00;
        else        start_sync <= {start_sync[0], 1'b1};

    // The latch closes while clk is high, so ring_clk starts with a whole high phase
    sg13g2_lgcp_1 ring_clock_gate (
        .CLK  (clk),
        .GATE (start_sync[1]),
        .GCLK (ring_clk)
    );

    // Rising ring (0 and 90 degrees)
    always_ff @(posedge ring_clk or negedge rst_n)
        if (!rst_n) begin
            q0 <= 1'b0;
            q2 <= 1'b0;
        end else begin
            q0 <= ~q2;
            q2 <= q0;
        end

    // Falling ring (45 and 135 degrees)
    always_ff @(negedge ring_clk or negedge rst_n)
        if (!rst_n) begin
            q1 <= 1'b0;
            q3 <= 1'b0;
        end else begin
            q1 <= ~q3;
            q3 <= q1;
        end

    assign lo_p = {q3, q2, q1, q0};
    assign lo_n = ~lo_p;

endmodule
