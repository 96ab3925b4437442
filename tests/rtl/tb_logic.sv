`timescale 1ps/1ps
// Known answers for preset start, alignment, the PI filter, sigma-delta and the bank lines.
module tb_logic;

  `include "tb_common.svh"

  localparam int PERIOD = 4000;

  logic ckr = 1'b0;

  always #(PERIOD / 2) ckr = ~ckr;

  // Closed loop around the ring, normal gains normalised to the ring's K.
  tb_rig rig (.ckr(ckr));

  // KP 1.0 and KI 0.25, 10 MHz setting KP 0.5 and KI 0.125, for hand-checked filter steps.
  tb_rig #(.KP_NORMAL(32'h0100_0000), .KI_NORMAL(32'h0040_0000), .KP_FAST(32'h0080_0000),
           .KI_FAST(32'h0020_0000), .PRESET_FINE(8'd128)) rig_pi (.ckr(ckr));

  // Fastest band, for the integrator stop at saturation.
  tb_rig #(.PRESET_BAND(5'd0), .PRESET_FINE(8'd100)) rig_end (.ckr(ckr));

  // Preset phase of +0.2 UI, as the loop bench starts.
  tb_rig #(.PRESET_PHASE({8'sd0, 4'd2})) rig_preset (.ckr(ckr));

  task automatic edges(input int count);
    repeat (count) @(posedge ckr);
    #200;
  endtask

  // Aligning-edge error for preset 0: 12 - 8F, moved up one UI from F = 7.
  function automatic int aligned_e80(input int F);
    return 12 - 8 * F + (F >= 7 ? 80 : 0);
  endfunction

  function automatic logic [11:0] fine_lines(input int code);
    logic [11:0] lines;
    lines[4:0] = 5'(code);
    for (int i = 0; i < 7; i++)
      lines[5 + i] = i < (code >> 5);
    return lines;
  endfunction

  int plus, minus, other, wrong_F, sum;
  longint previous;

  initial begin
    // PRESET CODES IN RESET
    #10;
    check("band lines in reset", rig.b, 12);
    check("fine lines in reset", rig.f, fine_lines(75));
    check("state in reset", rig.dut.loop.state, 0);

    // PRESET START TIMING
    // Two edges release the reset, the third aligns R and enters RUN, the fourth is the first loop edge.
    @(negedge ckr);
    rig.rst_n = 1'b1;
    rig.phase = 1000.15;
    edges(2);
    check("state after two edges", rig.dut.loop.state, 0);
    edges(1);
    check("state on the aligning edge", rig.dut.loop.state, 6);
    check("e80 on the aligning edge, F = 1", rig.dut.loop.e80, 4);
    check("R80 on the F = 1|2 boundary", rig.dut.loop.r80 % 80, 16);
    check("fine on the aligning edge", rig.dut.loop.fine, 75);
    previous = rig.dut.loop.integ;
    edges(1);
    check("integrator moves on the first loop edge", rig.dut.loop.integ != previous, 1);

    // ALIGNMENT FROM EVERY F
    // Lock falls on the F = 1|2 boundary whatever F is on the aligning edge, and e80 is +-4 there.
    for (int F0 = 0; F0 < 10; F0++) begin
      rig.align_at(1000.0 + F0 / 10.0 + 0.05);
      check($sformatf("F on the aligning edge, F = %0d", F0), rig.dut.loop.F, F0);
      check($sformatf("e80 on the aligning edge, F = %0d", F0), rig.dut.loop.e80, aligned_e80(F0));
      check($sformatf("R80 mod 80 on the aligning edge, F = %0d", F0), rig.dut.loop.r80 % 80, 16);
      edges(400);
      plus = 0;
      minus = 0;
      other = 0;
      wrong_F = 0;
      for (int k = 0; k < 200; k++) begin
        edges(1);
        if (rig.dut.loop.e80 == 4)
          plus++;
        else if (rig.dut.loop.e80 == -4)
          minus++;
        else
          other++;
        if (rig.dut.loop.F != 1 && rig.dut.loop.F != 2)
          wrong_F++;
      end
      check($sformatf("e80 in lock other than +-4, from F = %0d", F0), other, 0);
      check($sformatf("e80 in lock never +4, from F = %0d", F0), plus > 0, 1);
      check($sformatf("e80 in lock never -4, from F = %0d", F0), minus > 0, 1);
      check($sformatf("F in lock other than 1 or 2, from F = %0d", F0), wrong_F, 0);
      check($sformatf("lock asserted, from F = %0d", F0), rig.lock, 1);
    end

    // LOCK POINT
    // With R on the boundary and the ring exactly at FCW the error reads +-0.05 UI, never 0.
    rig.closed = 1'b0;
    rig.open_step = 16.0;
    rig.align_at(1000.15);
    check("e80 at the lock point, F = 1", rig.dut.loop.e80, 4);
    rig.align_at(1000.25);
    check("e80 at the lock point, F = 2", rig.dut.loop.e80, -4);
    rig.closed = 1'b1;

    // PRESET PHASE
    // A +0.2 UI preset picks the boundary nearest to V + 0.25 UI.
    rig_preset.align_at(1000.05);
    check("e80 with a 0.2 UI preset, F = 0", rig_preset.dut.loop.e80, 12);
    rig_preset.align_at(1000.95);
    check("e80 with a 0.2 UI preset, F = 9", rig_preset.dut.loop.e80, 20);
    rig_preset.align_at(1000.55);
    check("e80 with a 0.2 UI preset, F = 5", rig_preset.dut.loop.e80, 52);

    // PI STEPS
    // KP 1.0 and KI 0.25 on e = 12 from fine 128: I = 128 - 3, fine = I - 12.
    rig_pi.closed = 1'b0;
    rig_pi.open_step = 16.0;
    rig_pi.align_at(1000.05);
    check("e80 aligned at F = 0", rig_pi.dut.loop.e80, 12);
    edges(1);
    check("e80 first loop edge", rig_pi.dut.loop.e80, 12);
    check("integrator first loop edge", rig_pi.dut.loop.integ, 40'(125) << 32);
    check("fine first loop edge", rig_pi.dut.loop.fine, 113);
    check("fine lines first loop edge", rig_pi.f, fine_lines(113));
    edges(1);
    check("integrator second loop edge", rig_pi.dut.loop.integ, 40'(122) << 32);
    check("fine second loop edge", rig_pi.dut.loop.fine, 110);

    // Negative error: F = 5 aligns at -28, I = 128 + 7, fine = I + 28.
    rig_pi.align_at(1000.55);
    check("e80 aligned at F = 5", rig_pi.dut.loop.e80, -28);
    edges(1);
    check("integrator for e = -28", rig_pi.dut.loop.integ, 40'(135) << 32);
    check("fine for e = -28", rig_pi.dut.loop.fine, 163);

    // 10 MHz setting through the mode register: KI 0.125 on e = 12 takes 1.5 a cycle.
    rig_pi.align_at(1000.05);
    rig_pi.write_register(6'd1, 32'd2);
    check("e80 held with the ring at FCW", rig_pi.dut.loop.e80, 12);
    previous = rig_pi.dut.loop.integ;
    edges(1);
    check("integrator step, 10 MHz setting", previous - rig_pi.dut.loop.integ, 40'd3 << 31);
    check("fine, 10 MHz setting", rig_pi.dut.loop.fine, (rig_pi.dut.loop.integ >> 32) - 6);

    // SATURATION
    rig_pi.write_register(6'd1, 32'd0);
    // Each run stays under the 256 saturated cycles that restart the search.
    rig_pi.open_step = 0.0;
    edges(60);
    check("e80 with the ring stopped", rig_pi.dut.loop.e80, 10160);
    check("integrator clamped at zero", rig_pi.dut.loop.integ, 0);
    check("fine at zero", rig_pi.dut.loop.fine, 0);
    rig_pi.open_step = 31.0;
    edges(150);
    check("e80 with the ring fast", rig_pi.dut.loop.e80, -10160);
    check("integrator clamped at the top", rig_pi.dut.loop.integ, 40'hFF_FFFF_FFFF);
    check("fine at the top", rig_pi.dut.loop.fine, 255);
    rig_pi.open_step = 16.0;

    // END-BAND STOP
    // The ring stops on band 0: the fine code saturates at 0 and the integrator stays where it was.
    rig_end.align_at(1000.15);
    rig_end.closed = 1'b0;
    rig_end.open_step = 0.0;
    edges(3);
    check("fine saturated on band 0", rig_end.dut.loop.fine, 0);
    check("band stays 0", rig_end.dut.loop.band, 0);
    previous = rig_end.dut.loop.integ;
    edges(50);
    check("integrator held while saturated on band 0", rig_end.dut.loop.integ, previous);
    check("integrator not wound down", rig_end.dut.loop.integ > (40'd90 << 32), 1);
    check("loss of lock at saturation", rig_end.loss_of_lock, 1);

    // SIGMA-DELTA
    // Gains zero, integrator written to 127.625 through KI for one edge: the code averages 127.625.
    // The probe is stopped, because the aligned loop is in lock and its pulses would land in the sum.
    rig_pi.align_at(1000.15);
    rig_pi.write_register(6'd32, 32'd0);
    rig_pi.write_register(6'd21, 32'd0);
    rig_pi.write_register(6'd22, 32'd0);
    rig_pi.dut.loop.integ = (40'd127 << 32) + (40'd5 << 29);
    rig_pi.dut.loop.sd_acc = '0;
    sum = 0;
    for (int k = 0; k < 64; k++) begin
      edges(1);
      if (rig_pi.dut.loop.fine != 127 && rig_pi.dut.loop.fine != 128)
        check("sigma-delta code", rig_pi.dut.loop.fine, 127);
      sum += rig_pi.dut.loop.fine;
    end
    check("sigma-delta sum over 64 cycles", sum, 64 * 127 + 40);

    finish_test("tb_logic");
  end

endmodule
