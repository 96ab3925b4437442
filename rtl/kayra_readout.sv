// Phase read-out decode: fraction, count at CKR, retimer delay and unwrapped count.
module kayra_readout #(
  parameter int M0 = 2
) (
  input  logic [10:0] o,        // {r[3:0], P, s[4:0], q}
  input  logic [31:0] n_last,
  input  logic [4:0]  fcw_int,
  output logic [3:0]  F,
  output logic [2:0]  m,
  output logic [4:0]  c_ref,
  output logic [31:0] n_next
);

  localparam logic [2:0] M_EARLY = 3'(M0);
  localparam logic [2:0] M_LATE  = 3'(M0 + 1);

  logic       q, parity;
  logic [4:0] s, x;
  logic [3:0] r;
  logic [2:0] ones;
  logic [3:0] slot;
  logic [4:0] count;              // C
  logic       c_odd;
  logic [4:0] offset;

  assign q      = o[0];
  assign s      = o[5:1];
  assign parity = o[6];
  assign r      = o[10:7];

  // FRACTION
  // Odd nodes are inverted so that the word reads as a Johnson count.
  assign x    = s ^ 5'b01010;
  assign ones = 3'(x[0]) + 3'(x[1]) + 3'(x[2]) + 3'(x[3]) + 3'(x[4]);
  assign slot = x[0] ? 4'(ones) - 4'd1 : 4'd9 - 4'(ones);
  assign F    = slot < 4'd5 ? slot + 4'd5 : slot - 4'd5;

  // COUNT AT CKR
  assign count = {r, 1'b0} - {4'b0, q};

  // RETIMER DELAY
  // Near the retimer decision (F = 4 to 8) the parity sample picks m; elsewhere P may sit on its own toggle.
  assign c_odd = count[0];
  assign m = (F >= 4'd4 && F <= 4'd8) ? ((c_odd ^ M_EARLY[0]) == parity ? M_EARLY : M_LATE)
                                      : (F <= 4'd4 ? M_EARLY : M_LATE);

  assign c_ref = count - 5'(m);

  // UNWRAP
  // The step is taken inside FCW - 16 to FCW + 15.
  assign offset = c_ref - n_last[4:0] - fcw_int + 5'd16;
  assign n_next = n_last + 32'(fcw_int) + 32'(offset) - 32'd16;

endmodule
