// Behavioural divide-by-two, ripple counter and read-out register for the settling run of the loop bench.
`timescale 1ps/1ps

module behavioural_dividers #(
    parameter integer Q_DELAY = 12,      // rising t0 to q
    parameter integer RIPPLE_DELAY = 10, // per ripple stage
    parameter integer FLOP_DELAY = 15,   // ckr to the read-out register
    parameter integer PARITY_DELAY = 15, // ref to the parity flop
    parameter integer SHOT_DELAY = 15    // falling t0 through the one-shot to the ripple bits
) (
    input  wire        t0,
    input  wire        ref_clk,
    input  wire        ckr,
    input  wire [4:0]  s,
    output reg  [10:0] o,
    output wire        wdclk
);
    reg       q = 1'b0;
    reg [3:0] r = 4'd0;
    reg       p = 1'b0;
    reg       armed = 1'b0;

    initial o = 11'd0;
    assign wdclk = r[3];

    // DIVIDE BY TWO AND RIPPLE
    always @(posedge t0) q <= #(Q_DELAY) ~q;
    always @(negedge q) r[0] <= #(RIPPLE_DELAY) ~r[0];
    always @(negedge r[0]) r[1] <= #(RIPPLE_DELAY) ~r[1];
    always @(negedge r[1]) r[2] <= #(RIPPLE_DELAY) ~r[2];
    always @(negedge r[2]) r[3] <= #(RIPPLE_DELAY) ~r[3];

    // PARITY
    always @(posedge ref_clk) p <= #(PARITY_DELAY) q;

    // READ-OUT REGISTER
    always @(posedge ckr) begin
        o[6:0] <= #(FLOP_DELAY) {p, s, q};
        armed <= 1'b1;
    end

    // One-shot capture of the ripple bits, on the first falling t0 after ckr with q high.
    always @(negedge t0) begin
        if (armed && q) begin
            o[10:7] <= #(SHOT_DELAY) r;
            armed <= 1'b0;
        end
    end
endmodule
