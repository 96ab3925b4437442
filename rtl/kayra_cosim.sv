// Loop logic wrapped for ngspice d_cosim, with register values from compile-time defines.
`timescale 1ps/1ps

`ifndef FCW_START
`define FCW_START 16.0
`endif
`ifndef FCW_STEP
`define FCW_STEP `FCW_START
`endif
`ifndef STEP_CYCLE
`define STEP_CYCLE 1000000
`endif
`ifndef START_MODE
`define START_MODE 1
`endif
`ifndef GAIN_SELECT
`define GAIN_SELECT 1
`endif
`ifndef ALPHA_NORMAL
`define ALPHA_NORMAL 0.0626
`endif
`ifndef RHO_NORMAL
`define RHO_NORMAL 0.00098
`endif
`ifndef ALPHA_10MHZ
`define ALPHA_10MHZ 0.1453
`endif
`ifndef RHO_10MHZ
`define RHO_10MHZ 0.00528
`endif
`ifndef KP_NORMAL
`define KP_NORMAL 0.106
`endif
`ifndef KI_NORMAL
`define KI_NORMAL 0.00166
`endif
`ifndef KP_10MHZ
`define KP_10MHZ 0.245
`endif
`ifndef KI_10MHZ
`define KI_10MHZ 0.0089
`endif
`ifndef K_PRESET
`define K_PRESET 0.0074
`endif
`ifndef H_PRESET
`define H_PRESET 150.0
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
`ifndef M0
`define M0 2
`endif
`ifndef LOG_FILE
`define LOG_FILE "cycles.log"
`endif

// The ivlng shim maps the first node of a port to its left bit and carries at most 32 bits a port,
// so the ports are ascending and each bank has its own.
module kayra_cosim (
  input  logic [0:13] inputs,    // ckr, rst_n, o0 ... o10, wdclk
  output logic [0:4]  b_lines,   // b0 ... b4
  output logic [0:11] f_lines    // f0 ... f11
);

  // REGISTER VALUES
  localparam logic [8:0]  FCW_START    = 9'($rtoi(`FCW_START * 16.0 + 0.5));
  localparam logic [8:0]  FCW_STEP     = 9'($rtoi(`FCW_STEP * 16.0 + 0.5));
  localparam logic [21:0] ALPHA_NORMAL = 22'($rtoi(`ALPHA_NORMAL * 1048576.0 + 0.5));
  localparam logic [21:0] RHO_NORMAL   = 22'($rtoi(`RHO_NORMAL * 1048576.0 + 0.5));
  localparam logic [21:0] ALPHA_FAST   = 22'($rtoi(`ALPHA_10MHZ * 1048576.0 + 0.5));
  localparam logic [21:0] RHO_FAST     = 22'($rtoi(`RHO_10MHZ * 1048576.0 + 0.5));
  localparam logic [31:0] KP_NORMAL    = 32'($rtoi(`KP_NORMAL * 16777216.0 + 0.5));
  localparam logic [31:0] KI_NORMAL    = 32'($rtoi(`KI_NORMAL * 16777216.0 + 0.5));
  localparam logic [31:0] KP_FAST      = 32'($rtoi(`KP_10MHZ * 16777216.0 + 0.5));
  localparam logic [31:0] KI_FAST      = 32'($rtoi(`KI_10MHZ * 16777216.0 + 0.5));
  localparam logic [15:0] K            = 16'($rtoi(`K_PRESET * 327680.0 + 0.5));
  localparam logic [11:0] H            = 12'($rtoi(`H_PRESET * 16.0 + 0.5));

  // The preset phase arrives in 1/80 UI and is held as whole UI and tenths.
  localparam int PHASE_UI = `PRESET_PHASE >= 0 ? `PRESET_PHASE / 80 : -((79 - `PRESET_PHASE) / 80);
  localparam int PHASE_TENTHS = (`PRESET_PHASE - 80 * PHASE_UI) / 8;
  localparam logic [11:0] PRESET_PHASE = {8'(PHASE_UI), 4'(PHASE_TENTHS)};

  logic         ckr, rst_n, wdclk;
  logic [10:0]  o;
  logic [4:0]   b;
  logic [11:0]  f;
  logic [31:0]  read_data;
  logic         lock, loss_of_lock, cal_fail, fcw_error;
  logic         write_toggle = 1'b0;
  integer       cycle = 0;
  integer       log_file;
  logic [10:0]  o_used;
  realtime      edge_time;

  assign ckr   = inputs[0];
  assign rst_n = inputs[1];
  assign wdclk = inputs[13];

  for (genvar i = 0; i < 11; i++) begin : gen_o
    assign o[i] = inputs[2 + i];
  end
  for (genvar i = 0; i < 5; i++) begin : gen_b
    assign b_lines[i] = b[i];
  end
  for (genvar i = 0; i < 12; i++) begin : gen_f
    assign f_lines[i] = f[i];
  end

  kayra_logic #(
    .M0(`M0), .FCW(FCW_START), .MODE({1'(`GAIN_SELECT), 1'b0}), .START(1'(`START_MODE)),
    .ALPHA_NORMAL(ALPHA_NORMAL), .RHO_NORMAL(RHO_NORMAL), .ALPHA_FAST(ALPHA_FAST), .RHO_FAST(RHO_FAST),
    .PRESET_BAND(5'(`PRESET_BAND)), .PRESET_FINE(8'(`PRESET_FINE)), .PRESET_PHASE(PRESET_PHASE),
    .K(K), .H(H), .KP_NORMAL(KP_NORMAL), .KI_NORMAL(KI_NORMAL), .KP_FAST(KP_FAST), .KI_FAST(KI_FAST)
  ) logic_core (
    .ckr(ckr), .rst_n(rst_n), .o(o), .wdclk(wdclk),
    .write_toggle(write_toggle), .write_address(6'd0), .write_data(32'(FCW_STEP)),
    .read_address(6'd0), .read_data(read_data),
    .b(b), .f(f), .lock(lock), .loss_of_lock(loss_of_lock), .cal_fail(cal_fail), .fcw_error(fcw_error)
  );

  // FCW STEP
  // The write strobe toggles three edges ahead, so FCW_STEP is in the register from edge STEP_CYCLE on.
  always @(posedge ckr)
    if (rst_n && cycle == `STEP_CYCLE - 4)
      write_toggle <= 1'b1;

  // CYCLE LOG
  initial begin
    log_file = $fopen(`LOG_FILE, "w");
    $fwrite(log_file, "time_ps cycle o F m c_ref N R80 e80 fine band state lock loss\n");
  end

  always @(posedge ckr) begin
    if (rst_n)
      cycle <= cycle + 1;
    o_used <= o;
  end

  // The line is written 1 ps after the edge, once the registers hold the answer to o_used.
  always @(posedge ckr) begin
    edge_time = $realtime;
    #1;
    $fwrite(log_file, "%0.0f %0d %03x %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", edge_time, cycle,
            o_used, logic_core.loop.F, logic_core.loop.m, logic_core.loop.c_ref, logic_core.loop.n,
            logic_core.loop.r80, logic_core.loop.e80, logic_core.loop.fine, logic_core.loop.band,
            logic_core.loop.state, lock, loss_of_lock);
    $fflush(log_file);
  end

endmodule
