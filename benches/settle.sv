// Settling-run top for d_cosim: behavioural dividers in front of the loop logic.
`timescale 1ps/1ps

// The delays and the band line count come from a file of defines written by the bench, with no
// defaults, so a run without measured delays does not compile.

module loop_settle (
  input  logic [0:8]  inputs,    // ckr, rst_n, ref, t0, s0 ... s4
  output logic [0:`BAND_LINES-1] b_lines,
  output logic [0:11] f_lines
);
  logic [10:0] o;
  logic        wdclk;

  behavioural_dividers #(
    .Q_DELAY      (`Q_DELAY),
    .RIPPLE_DELAY (`RIPPLE_DELAY),
    .FLOP_DELAY   (`FLOP_DELAY),
    .PARITY_DELAY (`PARITY_DELAY),
    .SHOT_DELAY   (`SHOT_DELAY)
  ) dividers (
    .t0      (inputs[3]),
    .ref_clk (inputs[2]),
    .ckr     (inputs[0]),
    .s       ({inputs[8], inputs[7], inputs[6], inputs[5], inputs[4]}),
    .o       (o),
    .wdclk   (wdclk)
  );

  kayra_cosim loop (
    .inputs  ({inputs[0], inputs[1], o[0], o[1], o[2], o[3], o[4], o[5], o[6], o[7], o[8], o[9], o[10],
               wdclk}),
    .b_lines (b_lines),
    .f_lines (f_lines)
  );
endmodule
