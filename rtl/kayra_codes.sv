// Fine line decoder and the output registers of both banks.
module kayra_codes #(
  parameter logic [4:0] START_BAND = 5'd16,
  parameter logic [7:0] START_FINE = 8'd128
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [4:0]  band_next,
  input  logic [7:0]  fine_next,
  output logic [4:0]  b,           // binary band cells of 1 to 16 units
  output logic [11:0] f
);

  function automatic logic [11:0] fine_lines(input logic [7:0] code);
    fine_lines[4:0] = code[4:0];
    for (int i = 0; i < 7; i++)
      fine_lines[5 + i] = 3'(i) < code[7:5];
  endfunction

  // Reset loads the start codes so the banks hold known codes while the ring starts.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      b <= START_BAND;
      f <= fine_lines(START_FINE);
    end else begin
      b <= band_next;
      f <= fine_lines(fine_next);
    end
  end

endmodule
