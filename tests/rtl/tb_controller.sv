`timescale 1ps/1ps
// Replays a file of words, register writes, resets and wdclk edges, and dumps the state after every CKR edge.
module tb_controller;

  `ifndef START
  `define START 0
  `endif
  `ifndef FCW
  `define FCW 256
  `endif
  `ifndef PRESET_BAND
  `define PRESET_BAND 16
  `endif
  `ifndef PRESET_FINE
  `define PRESET_FINE 128
  `endif
  `ifndef PRESET_PHASE
  `define PRESET_PHASE 0
  `endif
  `ifndef K
  `define K 2425
  `endif

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic [10:0] o = '0;
  logic        wdclk = 1'b0;
  logic        write_toggle = 1'b0;
  logic [5:0]  write_address = '0;
  logic [31:0] write_data = '0;
  logic [5:0]  read_address = 6'd26;
  logic [31:0] read_data;
  logic [4:0]  b;
  logic [11:0] f;
  logic        lock, loss_of_lock, cal_fail, fcw_error;

  kayra_logic #(
    .START(1'(`START)), .FCW(9'(`FCW)), .PRESET_BAND(5'(`PRESET_BAND)), .PRESET_FINE(8'(`PRESET_FINE)),
    .PRESET_PHASE(12'(`PRESET_PHASE)), .K(16'(`K))
  ) dut (
    .ckr(ckr), .rst_n(rst_n), .o(o), .wdclk(wdclk), .write_toggle(write_toggle),
    .write_address(write_address), .write_data(write_data), .read_address(read_address),
    .read_data(read_data), .b(b), .f(f), .lock(lock), .loss_of_lock(loss_of_lock),
    .cal_fail(cal_fail), .fcw_error(fcw_error)
  );

  // Stimulus lines: 0 word wdclk_edges (a CKR edge), 1 address data (a write), 2 wdclk_edges (CKR stopped), 3 (reset)
  localparam int EDGE = 0;
  localparam int WRITE = 1;
  localparam int STOP = 2;
  localparam int RESET = 3;

  int    input_file, output_file, count, edge_number;
  string input_path, output_path;
  int    kind, value, second;

  task automatic wdclk_edges(input int edges);
    repeat (edges) begin
      #100 wdclk = 1'b1;
      #100 wdclk = 1'b0;
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", input_path) || !$value$plusargs("dump=%s", output_path)) begin
      $display("FAIL tb_controller: +stimulus and +dump are needed");
      $finish;
    end
    input_file = $fopen(input_path, "r");
    output_file = $fopen(output_path, "w");
    if (input_file == 0) begin
      $display("FAIL tb_controller: cannot open %s", input_path);
      $finish;
    end
    edge_number = 0;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    while ($fscanf(input_file, "%d", kind) == 1) begin
      case (kind)
        RESET: begin
          #10 rst_n = 1'b0;
          #10 rst_n = 1'b1;
        end
        WRITE: begin
          count = $fscanf(input_file, "%d %d", value, second);
          write_address = 6'(value);
          write_data = 32'(second);
          #10 write_toggle = ~write_toggle;
        end
        STOP: begin
          count = $fscanf(input_file, "%d", value);
          wdclk_edges(value);
        end
        EDGE: begin
          count = $fscanf(input_file, "%d %d", value, second);
          o = 11'(value);
          wdclk_edges(second);
          #100 ckr = 1'b1;
          #1;
          $fwrite(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                  edge_number, dut.loop.band, dut.loop.fine, b, f, dut.loop.e80, dut.loop.F, dut.loop.m,
                  dut.loop.c_ref, dut.loop.n, dut.loop.r80, lock, loss_of_lock, cal_fail, fcw_error,
                  dut.loop.state, dut.loop.k, dut.loop.h, dut.loop.integ, dut.loop.kp_normal,
                  dut.loop.ki_normal, dut.loop.kp_fast, dut.loop.ki_fast, dut.loop.ka, dut.loop.lock_scale,
                  dut.loop.probe_pulse, dut.loop.correlation, read_data);
          edge_number++;
          #1899 ckr = 1'b0;
          #100;
        end
        default: begin
          $display("FAIL tb_controller: unknown stimulus %0d", kind);
          $finish;
        end
      endcase
    end
    $fclose(output_file);
    $display("PASS tb_controller %0d edges", edge_number);
    $finish;
  end

endmodule
