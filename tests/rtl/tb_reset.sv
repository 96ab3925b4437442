`timescale 1ps/1ps
// Reset test: every output must be known from reset on, with random read-out words.
module tb_reset;

  `include "tb_common.svh"

  logic               ckr = 1'b0;
  logic               rst_n;
  logic [10:0]        o = '0;
  logic [8:0]         fcw = 9'd320;
  logic               gain_select = 1'b1;
  logic [17:0]        kp_normal = 18'd7209;
  logic [17:0]        ki_normal = 18'd159;
  logic [17:0]        kp_10mhz = 18'd20480;
  logic [17:0]        ki_10mhz = 18'd1311;
  logic [4:0]         preset_band = 5'd16;
  logic [7:0]         preset_fine = 8'd128;
  logic signed [15:0] preset_phase = 16'sd32;
  logic [30:0]        b;
  logic [11:0]        f;
  logic [7:0]         fine;
  logic [4:0]         band;
  logic signed [15:0] e80;
  logic [3:0]         F;
  logic [2:0]         m;
  logic [4:0]         c_ref;
  int                 seed = 7;
  int                 checked = 0;

  kayra_logic dut (.*);

  task automatic known(input string when);
    logic [95:0] outputs;
    outputs = {b, f, fine, band, e80, F, m, c_ref};
    checked++;
    if (^outputs === 1'bx) begin
      failures++;
      $display("FAIL unknown output %s at %0t: b %b f %b fine %b band %b e80 %b F %b m %b c_ref %b",
               when, $time, b, f, fine, band, e80, F, m, c_ref);
    end
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #10 known("in reset before any edge");

    for (int k = 0; k < 4; k++) begin
      #1990 ckr = 1'b1;
      #100 o = 11'($random(seed));
      known("in reset");
      #1910 ckr = 1'b0;
    end

    rst_n = 1'b1;
    for (int k = 0; k < 200; k++) begin
      #2000 ckr = 1'b1;
      #100 o = 11'($random(seed));
      known("after reset");
      #1900 ckr = 1'b0;
      known("after reset, low phase");
    end

    check("checks made", checked, 1 + 4 + 400);
    finish_test("tb_reset");
  end

endmodule
