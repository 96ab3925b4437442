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
  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic [10:0] word = '0;
  logic [4:0]  b;
  logic [11:0] f;
  logic [31:0] read_data;
  logic        lock, loss_of_lock, cal_fail, fcw_error;
  logic [8:0]  fcw;

  // Preset start with a preset phase of 1.3 UI
  kayra_logic #(.START(1'b1), .FCW(9'd256), .PRESET_PHASE({8'sd1, 4'd3})) logic_core (
    .ckr(ckr), .rst_n(rst_n), .o(word), .wdclk(1'b0), .write_toggle(1'b0), .write_address(6'd0),
    .write_data(32'd0), .read_address(6'd0), .read_data(read_data), .b(b), .f(f), .lock(lock),
    .loss_of_lock(loss_of_lock), .cal_fail(cal_fail), .fcw_error(fcw_error)
  );

  // FCW is forced into the register, since a write of a new integer part restarts calibration.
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
    force logic_core.registers.fcw = fcw;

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
      $fwrite(out, "edge %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", k, consumed, fcw, 13,
              logic_core.loop.F, logic_core.loop.m, logic_core.loop.c_ref, logic_core.loop.n,
              logic_core.loop.r80, logic_core.loop.e80);
      #1900 ckr = 1'b0;
    end
    $fclose(out);
    $display("PASS tb_readout_dump");
    $finish;
  end

endmodule
