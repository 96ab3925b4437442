`timescale 1ps/1ps
// Known answers for the phase error, PI filter, sigma-delta, codes and start sequence.
module tb_logic;

  `include "tb_common.svh"

  localparam int PERIOD = 4000;

  logic               ckr = 1'b0;
  logic               rst_n;
  logic [10:0]        o = '0;
  logic [8:0]         fcw = 9'd256;
  logic               gain_select = 1'b0;
  logic [17:0]        kp_normal = 18'd16384;     // 1.0
  logic [17:0]        ki_normal = 18'd4096;      // 0.25
  logic [17:0]        kp_10mhz = 18'd8192;       // 0.5
  logic [17:0]        ki_10mhz = 18'd2048;       // 0.125
  logic [4:0]         preset_band = 5'd16;
  logic [7:0]         preset_fine = 8'd128;
  logic signed [15:0] preset_phase = '0;
  logic [30:0]        b;
  logic [11:0]        f;
  logic [7:0]         fine;
  logic [4:0]         band;
  logic signed [15:0] e80;
  logic [3:0]         F;
  logic [2:0]         m;
  logic [4:0]         c_ref;

  longint             tenths = 7;      // oscillator phase at the reference edge, in tenths
  int                 step_tenths = 160;

  kayra_logic dut (.*);

  always #(PERIOD / 2) ckr = ~ckr;

  // OSCILLATOR STAND-IN
  // The read-out register loads the word for the next reference edge shortly after CKR.
  always @(posedge ckr) begin
    #100;
    tenths = tenths + step_tenths;
    o = word_for(int'((tenths / 10) % 32), int'(tenths % 10), (tenths % 10) < 5 ? 1 : 2);
  end

  task automatic edges(input int count);
    repeat (count) @(posedge ckr);
    #200;
  endtask

  // Reset, release after an edge, and run up to the aligning edge.
  // Two edges pass the reset synchroniser, the third arms and the fourth aligns.
  task automatic start(input int phase, input int osc_step);
    preset_phase = 16'(phase);
    step_tenths = osc_step;
    @(negedge ckr);
    rst_n = 1'b0;
    edges(2);
    rst_n = 1'b1;
    edges(4);
  endtask

  function automatic logic [11:0] fine_lines(input int code);
    logic [11:0] lines;
    lines[4:0] = 5'(code);
    for (int i = 0; i < 7; i++)
      lines[5 + i] = i < (code >> 5);
    return lines;
  endfunction

  int sum;
  int previous;

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;

    // PRESET BEFORE ANY EDGE
    #10;
    check("band lines in reset", b, 31'h0000_FFFF);
    check("fine lines in reset", f, 12'b000_1111_00000);
    check("fine in reset", fine, 128);
    check("band in reset", band, 16);
    check("e80 in reset", e80, 0);

    // START SEQUENCE
    preset_phase = 16'sd40;
    step_tenths = 160;
    @(negedge ckr);
    edges(1);
    rst_n = 1'b1;
    edges(2);
    check("R80 before arming", dut.loop.r80, 0);
    edges(1);
    check("stage after arming edge", dut.loop.stage, 1);
    check("R80 after arming edge", dut.loop.r80, 0);
    check("fine after arming edge", fine, 128);
    edges(1);
    check("e80 on aligning edge", e80, 40);
    check("R80 on aligning edge", dut.loop.r80, dut.loop.n * 80 + F * 8 + 4 + 40);
    check("fine on aligning edge", fine, 128);

    // PI STEP, POSITIVE ERROR
    // KP 1.0 and KI 0.25 on e = 40: I = 128 - 10, fine = I - 40.
    edges(1);
    check("e80 first loop edge", e80, 40);
    check("integrator first loop edge", dut.loop.integ, 118 * 16384);
    check("fine first loop edge", fine, 78);
    check("fine lines first loop edge", f, fine_lines(78));
    edges(1);
    check("integrator second loop edge", dut.loop.integ, 108 * 16384);
    check("fine second loop edge", fine, 68);

    // PI STEP, NEGATIVE ERROR
    start(-40, 160);
    check("e80 aligned at -40", e80, -40);
    edges(1);
    check("integrator for e = -40", dut.loop.integ, 138 * 16384);
    check("fine for e = -40", fine, 178);

    // PI STEP, 10 MHZ SETTING
    gain_select = 1'b1;
    start(40, 160);
    edges(1);
    check("integrator, 10 MHz setting", dut.loop.integ, 123 * 16384);
    check("fine, 10 MHz setting", fine, 103);
    gain_select = 1'b0;

    // LOCK OFFSET
    // With R equal to V the error reads -0.05 UI.
    kp_normal = 0;
    ki_normal = 0;
    start(-4, 160);
    for (int k = 0; k < 5; k++) begin
      check("R80 - V80 with R on V", dut.loop.r80 - (dut.loop.n * 80 + F * 8), 0);
      check("e80 with R on V", e80, -4);
      edges(1);
    end
    start(0, 160);
    edges(3);
    check("e80 at the lock point", e80, 0);

    // FRACTIONAL FCW
    fcw = 9'd260;
    start(0, 160);
    previous = dut.loop.r80;
    edges(1);
    check("R80 step at FCW 16.25", dut.loop.r80 - previous, 1300);
    check("e80 one cycle at FCW 16.25 with the ring at 16", e80, 20);
    fcw = 9'd256;

    // SATURATION
    start(20000, 160);
    check("e80 preset above 127 UI", e80, 10160);
    start(-20000, 160);
    check("e80 preset below -127 UI", e80, -10160);
    start(0, 0);
    for (int k = 0; k < 12; k++)
      edges(1);
    check("e80 with the ring stopped", e80, 10160);
    check("R80 - V80 beyond the limit", dut.loop.r80 - (dut.loop.n * 80 + F * 8) - 4, 12 * 1280);
    start(0, 310);
    for (int k = 0; k < 12; k++)
      edges(1);
    check("e80 with the ring fast", e80, -10160);

    // INTEGRATOR CLAMP
    ki_normal = 18'd16384;
    start(0, 0);
    edges(3);
    check("integrator clamped at zero", dut.loop.integ, 0);
    check("fine at zero", fine, 0);
    start(0, 300);
    edges(3);
    check("integrator clamped at the top", dut.loop.integ, 22'h3F_FFFF);
    check("fine at the top", fine, 255);

    // SIGMA-DELTA
    // One cycle with KI 0.375 on e = 1 leaves I at 127.625; the 10 MHz gains are zero to hold it.
    kp_normal = 0;
    ki_normal = 18'd6144;
    kp_10mhz = 0;
    ki_10mhz = 0;
    start(1, 160);
    edges(1);
    gain_select = 1'b1;
    check("integrator with a fraction", dut.loop.integ, 127 * 16384 + 10240);
    sum = 0;
    for (int k = 0; k < 64; k++) begin
      edges(1);
      if (fine != 127 && fine != 128)
        check("sigma-delta code", fine, 127);
      sum += fine;
    end
    check("sigma-delta sum over 64 cycles", sum, 64 * 127 + 40);
    gain_select = 1'b0;

    // BAND AND FINE LINES
    for (int n = 0; n < 32; n++) begin
      preset_band = 5'(n);
      edges(1);
      check($sformatf("band lines for band %0d", n), b, (64'd1 << n) - 1);
      check($sformatf("band for band %0d", n), band, n);
    end
    // Reset reloads the preset on every CKR edge.
    rst_n = 1'b0;
    for (int code = 0; code < 256; code++) begin
      preset_fine = 8'(code);
      edges(1);
      check($sformatf("fine lines for fine %0d", code), f, fine_lines(code));
    end

    finish_test("tb_logic");
  end

endmodule
