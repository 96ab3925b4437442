`timescale 1ps/1ps
// Known answers for the read-out decode.
module tb_readout;

  `include "tb_common.svh"

  logic [10:0] o;
  logic [31:0] n_last;
  logic [4:0]  fcw_int;
  logic [3:0]  F, F2;
  logic [2:0]  m, m2;
  logic [4:0]  c_ref, c_ref2;
  logic [31:0] n_next, n_next2;

  kayra_readout #(.M0(1)) dut (
    .o(o), .n_last(n_last), .fcw_int(fcw_int), .F(F), .m(m), .c_ref(c_ref), .n_next(n_next)
  );
  kayra_readout #(.M0(2)) dut_m2 (
    .o(o), .n_last(n_last), .fcw_int(fcw_int), .F(F2), .m(m2), .c_ref(c_ref2), .n_next(n_next2)
  );

  // s[4:0], P and {r, q} placed into a word
  function automatic logic [10:0] word(input logic [3:0] r, input logic P, input logic [4:0] s,
                                       input logic q);
    return {r, P, s, q};
  endfunction

  task automatic expect_f(input logic [4:0] s, input int expected, input string what);
    o = word(4'd5, 1'b0, s, 1'b0);
    #1;
    check(what, F, expected);
  endtask

  task automatic expect_m(input int F_value, input logic P, input int expected_m1,
                          input int expected_m2);
    o = word(4'd5, P, samples_for(F_value), 1'b0);   // C = 10
    #1;
    check($sformatf("m, F = %0d, P = %0d, M0 = 1", F_value, P), m, expected_m1);
    check($sformatf("c_ref, F = %0d, P = %0d, M0 = 1", F_value, P), c_ref, 10 - expected_m1);
    check($sformatf("m, F = %0d, P = %0d, M0 = 2", F_value, P), m2, expected_m2);
  endtask

  task automatic expect_unwrap(input logic [31:0] last, input int fcw, input int c,
                               input logic [31:0] expected, input string what);
    n_last = last;
    fcw_int = 5'(fcw);
    o = word_for(c, 0, 1);
    #1;
    check({what, " c_ref"}, c_ref, c);
    check(what, n_next, expected);
  endtask

  initial begin
    n_last = 0;
    fcw_int = 16;

    // FRACTION, JOHNSON WORDS
    expect_f(5'b01011, 5, "F slot 0 (x 10000)");
    expect_f(5'b01001, 6, "F slot 1 (x 11000)");
    expect_f(5'b01101, 7, "F slot 2 (x 11100)");
    expect_f(5'b00101, 8, "F slot 3 (x 11110)");
    expect_f(5'b10101, 9, "F slot 4 (x 11111)");
    expect_f(5'b10100, 0, "F slot 5 (x 01111)");
    expect_f(5'b10110, 1, "F slot 6 (x 00111)");
    expect_f(5'b10010, 2, "F slot 7 (x 00011)");
    expect_f(5'b11010, 3, "F slot 8 (x 00001)");
    expect_f(5'b01010, 4, "F slot 9 (x 00000)");

    // FRACTION, BUBBLE WORDS
    expect_f(5'b01111, 6, "F bubble x 10100");
    expect_f(5'b10000, 1, "F bubble x 01011");
    expect_f(5'b11101, 8, "F bubble x 11101");
    expect_f(5'b01110, 3, "F bubble x 00100");

    // COUNT, EVERY r AND q
    // F = 0 gives m = M0 = 1, so c_ref = C - 1.
    for (int r = 0; r < 16; r++)
      for (int q = 0; q < 2; q++) begin
        o = word(4'(r), 1'b0, samples_for(0), 1'(q));
        #1;
        check($sformatf("c_ref for r = %0d, q = %0d", r, q), c_ref, (2 * r - q - 1 + 64) % 32);
      end
    o = word(4'd0, 1'b0, samples_for(0), 1'b1);
    #1;
    check("c_ref for C = 31", c_ref, 30);
    o = word(4'd15, 1'b1, samples_for(0), 1'b0);
    #1;
    check("c_ref for C = 30", c_ref, 29);

    // RETIMER DELAY AROUND EACH BOUNDARY
    // C = 10 throughout; for F = 4 to 8, P = 1 makes C - 1 odd agree and P = 0 asks for m = 2.
    expect_m(3, 1'b0, 1, 2);
    expect_m(3, 1'b1, 1, 2);
    expect_m(4, 1'b1, 1, 3);
    expect_m(4, 1'b0, 2, 2);
    expect_m(3, 1'b1, 1, 2);
    expect_m(5, 1'b1, 1, 3);
    expect_m(5, 1'b0, 2, 2);
    expect_m(4, 1'b1, 1, 3);
    expect_m(4, 1'b0, 2, 2);
    expect_m(8, 1'b0, 2, 2);
    expect_m(8, 1'b1, 1, 3);
    expect_m(9, 1'b0, 2, 3);
    expect_m(9, 1'b1, 2, 3);
    expect_m(8, 1'b1, 1, 3);
    expect_m(0, 1'b1, 1, 2);
    expect_m(9, 1'b1, 2, 3);

    // UNWRAP WINDOW
    // FCW 16: window 0 to 31 from N = 100 (100 mod 32 = 4).
    expect_unwrap(100, 16, 4, 100, "unwrap d = FCW - 16");
    expect_unwrap(100, 16, 3, 131, "unwrap d = FCW + 15");
    expect_unwrap(100, 16, 20, 116, "unwrap d = FCW");
    // FCW 10: window -6 to 25 from N = 1000 (1000 mod 32 = 8).
    expect_unwrap(1000, 10, 2, 994, "unwrap d = FCW - 16 at FCW 10");
    expect_unwrap(1000, 10, 1, 1025, "unwrap d = FCW + 15 at FCW 10");
    expect_unwrap(1000, 10, 2, 994, "unwrap one beyond FCW + 15 falls to FCW - 16");
    expect_unwrap(1000, 10, 1, 1025, "unwrap one below FCW - 16 rises to FCW + 15");
    // FCW 20: window 4 to 35, across the 32-bit wrap.
    expect_unwrap(32'hFFFF_FFF0, 20, 4, 32'h0000_0004, "unwrap d = FCW across the wrap");
    expect_unwrap(32'hFFFF_FFF0, 20, 19, 32'h0000_0013, "unwrap d = FCW + 15 across the wrap");
    expect_unwrap(32'hFFFF_FFF0, 20, 20, 32'hFFFF_FFF4, "unwrap d = FCW - 16 at FCW 20");

    finish_test("tb_readout");
  end

endmodule
