`timescale 1ps/1ps
// Reset test: every output and every register read must be known from reset on.
module tb_reset;

  `include "tb_common.svh"

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic [10:0] o = '0;
  logic        wdclk = 1'b0;
  logic        write_toggle = 1'b0;
  logic [5:0]  write_address = '0;
  logic [31:0] write_data = '0;
  logic [5:0]  read_address = '0;
  logic [31:0] read_data;
  logic [4:0]  b;
  logic [11:0] f;
  logic        lock, loss_of_lock, cal_fail, fcw_error;
  int          seed = 7;
  int          checked = 0;

  kayra_logic dut (`KAYRA_PORTS);

  // Every register read, then the outputs, at one point in time.
  task automatic known(input string when);
    logic [31:0] reads [64];
    logic [46:0] outputs;
    for (int address = 0; address < 64; address++) begin
      read_address = 6'(address);
      #1;
      reads[address] = read_data;
      if (^read_data === 1'bx) begin
        failures++;
        $display("FAIL unknown register read %0d %s at %0t: %b", address, when, $time, read_data);
      end
    end
    outputs = {b, f, lock, loss_of_lock, cal_fail, fcw_error};
    checked++;
    if (^outputs === 1'bx) begin
      failures++;
      $display("FAIL unknown output %s at %0t: b %b f %b lock %b loss %b cal_fail %b fcw_error %b",
               when, $time, b, f, lock, loss_of_lock, cal_fail, fcw_error);
    end
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #10 known("in reset before any edge");

    for (int k = 0; k < 4; k++) begin
      #1990 ckr = 1'b1;
      #100 o = 11'($random(seed));
      wdclk = ~wdclk;
      known("in reset");
      #1910 ckr = 1'b0;
    end

    rst_n = 1'b1;
    for (int k = 0; k < 200; k++) begin
      #2000 ckr = 1'b1;
      #100 o = 11'($random(seed));
      if (k % 2 == 0)
        wdclk = ~wdclk;
      if (k == 50) begin
        write_address = 6'd0;
        write_data = 32'd320;
        write_toggle = 1'b1;
      end
      known("after reset");
      #1900 ckr = 1'b0;
      known("after reset, low phase");
    end

    check("checks made", checked, 1 + 4 + 400);
    finish_test("tb_reset");
  end

endmodule
