// Loop logic wrapped for ngspice d_cosim, with settings from compile-time defines.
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
`ifndef GAIN_SELECT
`define GAIN_SELECT 1
`endif
`ifndef KP_NORMAL
`define KP_NORMAL 0.44
`endif
`ifndef KI_NORMAL
`define KI_NORMAL 0.0097
`endif
`ifndef KP_10MHZ
`define KP_10MHZ 1.25
`endif
`ifndef KI_10MHZ
`define KI_10MHZ 0.08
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
`define M0 1
`endif
`ifndef LOG_FILE
`define LOG_FILE "cycles.log"
`endif

// The ivlng shim maps the first node of a port to its left bit and carries at most 32 bits a port,
// so the ports are ascending and the bank lines are split in two.
module kayra_cosim (
  input  logic [0:12] inputs,    // ckr, rst_n, o0 ... o10
  output logic [0:30] b_lines,   // b0 ... b30
  output logic [0:11] f_lines    // f0 ... f11
);

  // FCW in sixteenths and gains with 14 fractional bits
  localparam logic [8:0]  FCW_START  = 9'($rtoi(`FCW_START * 16.0 + 0.5));
  localparam logic [8:0]  FCW_STEP   = 9'($rtoi(`FCW_STEP * 16.0 + 0.5));
  localparam logic [17:0] KP_NORMAL  = 18'($rtoi(`KP_NORMAL * 16384.0 + 0.5));
  localparam logic [17:0] KI_NORMAL  = 18'($rtoi(`KI_NORMAL * 16384.0 + 0.5));
  localparam logic [17:0] KP_10MHZ   = 18'($rtoi(`KP_10MHZ * 16384.0 + 0.5));
  localparam logic [17:0] KI_10MHZ   = 18'($rtoi(`KI_10MHZ * 16384.0 + 0.5));

  logic               ckr, rst_n;
  logic [10:0]        o;
  logic [30:0]        b;
  logic [11:0]        f;
  logic [7:0]         fine;
  logic [4:0]         band;
  logic signed [15:0] e80;
  logic [3:0]         F;
  logic [2:0]         m;
  logic [4:0]         c_ref;
  integer             cycle = 0;
  integer             log_file;
  logic [10:0]        o_used;
  realtime            edge_time;

  assign ckr   = inputs[0];
  assign rst_n = inputs[1];

  for (genvar i = 0; i < 11; i++) begin : gen_o
    assign o[i] = inputs[2 + i];
  end
  for (genvar i = 0; i < 31; i++) begin : gen_b
    assign b_lines[i] = b[i];
  end
  for (genvar i = 0; i < 12; i++) begin : gen_f
    assign f_lines[i] = f[i];
  end

  kayra_logic #(.M0(`M0)) logic_core (
    .ckr          (ckr),
    .rst_n        (rst_n),
    .o            (o),
    .fcw          (cycle >= `STEP_CYCLE ? FCW_STEP : FCW_START),
    .gain_select  (1'(`GAIN_SELECT)),
    .kp_normal    (KP_NORMAL),
    .ki_normal    (KI_NORMAL),
    .kp_10mhz     (KP_10MHZ),
    .ki_10mhz     (KI_10MHZ),
    .preset_band  (5'(`PRESET_BAND)),
    .preset_fine  (8'(`PRESET_FINE)),
    .preset_phase (16'(`PRESET_PHASE)),
    .b            (b),
    .f            (f),
    .fine         (fine),
    .band         (band),
    .e80          (e80),
    .F            (F),
    .m            (m),
    .c_ref        (c_ref)
  );

  // CYCLE LOG
  initial begin
    log_file = $fopen(`LOG_FILE, "w");
    $fwrite(log_file, "time_ps cycle o F m c_ref N R80 e80 fine band\n");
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
    $fwrite(log_file, "%0.0f %0d %03x %0d %0d %0d %0d %0d %0d %0d %0d\n", edge_time, cycle, o_used,
            F, m, c_ref, logic_core.loop.n[15:0], logic_core.loop.r80, e80, fine, band);
    $fflush(log_file);
  end

endmodule
