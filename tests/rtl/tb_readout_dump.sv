`timescale 1ps/1ps
// Read-out answers of the RTL for every word, and a random word stream through the whole logic.
module tb_readout_dump;

  // EXHAUSTIVE DECODE
  logic [10:0] o;
  logic [31:0] n_last;
  logic [4:0]  fcw_int;
  logic [3:0]  F1, F2;
  logic [2:0]  m1, m2;
  logic [4:0]  c_ref1, c_ref2;
  logic [31:0] n_next1, n_next2;

  kayra_readout #(.M0(1)) readout_m1 (
    .o(o), .n_last(n_last), .fcw_int(fcw_int), .F(F1), .m(m1), .c_ref(c_ref1), .n_next(n_next1)
  );
  kayra_readout #(.M0(2)) readout_m2 (
    .o(o), .n_last(n_last), .fcw_int(fcw_int), .F(F2), .m(m2), .c_ref(c_ref2), .n_next(n_next2)
  );

  // STREAM THROUGH THE LOGIC
  logic               ckr = 1'b0;
  logic               rst_n = 1'b1;
  logic [10:0]        word = '0;
  logic [8:0]         fcw = 9'd256;
  logic signed [15:0] preset_phase = 16'sd100;
  logic [30:0]        b;
  logic [11:0]        f;
  logic [7:0]         fine;
  logic [4:0]         band;
  logic signed [15:0] e80;
  logic [3:0]         F;
  logic [2:0]         m;
  logic [4:0]         c_ref;

  kayra_logic logic_core (
    .ckr(ckr), .rst_n(rst_n), .o(word), .fcw(fcw), .gain_select(1'b0),
    .kp_normal(18'd7209), .ki_normal(18'd159), .kp_10mhz(18'd0), .ki_10mhz(18'd0),
    .preset_band(5'd16), .preset_fine(8'd128), .preset_phase(preset_phase),
    .b(b), .f(f), .fine(fine), .band(band), .e80(e80), .F(F), .m(m), .c_ref(c_ref)
  );

  int           out;
  string        path;
  int           seed = 11;
  int           fcw16;
  logic [10:0]  consumed;
  logic [31:0]  lasts [4] = '{32'd0, 32'd100, 32'hFFFF_FFF0, 32'h7FFF_FFFF};
  int           fcws [3] = '{10, 16, 20};

  initial begin
    if (!$value$plusargs("out=%s", path))
      path = "readout_dump.txt";
    if (!$value$plusargs("fcw16=%d", fcw16))
      fcw16 = 256;
    fcw = 9'(fcw16);
    out = $fopen(path, "w");

    foreach (lasts[i])
      foreach (fcws[j])
        for (int w = 0; w < 2048; w++) begin
          o = 11'(w);
          n_last = lasts[i];
          fcw_int = 5'(fcws[j]);
          #1;
          $fwrite(out, "word %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", w, n_last, fcw_int,
                  F1, m1, c_ref1, n_next1, F2, m2, c_ref2, n_next2);
        end

    // Reset, then two edges through the synchroniser before the logged edges start.
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (2) begin
      #2000 ckr = 1'b1;
      #2000 ckr = 1'b0;
    end
    for (int k = 0; k < 400; k++) begin
      word = 11'($random(seed));
      consumed = word;
      #2000 ckr = 1'b1;
      #100;
      $fwrite(out, "edge %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", k, consumed, fcw, preset_phase,
              F, m, c_ref, logic_core.loop.n, logic_core.loop.r80, e80);
      #1900 ckr = 1'b0;
    end
    $fclose(out);
    $display("PASS tb_readout_dump");
    $finish;
  end

endmodule
