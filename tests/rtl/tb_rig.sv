`timescale 1ps/1ps
// Logic under test with a behavioural ring, a register writer and a wdclk source.
module tb_rig #(
  parameter logic        START = 1'b1,
  parameter logic [8:0]  FCW = 9'd256,
  parameter logic [1:0]  MODE = 2'd0,
  parameter logic [4:0]  PRESET_BAND = 5'd12,
  parameter logic [7:0]  PRESET_FINE = 8'd75,
  parameter logic [11:0] PRESET_PHASE = 12'd0,
  parameter logic [15:0] K = 16'd1118,
  parameter logic [11:0] H = 12'd2400,
  parameter logic [31:0] KP_NORMAL = 32'((48'(22'd65648) << 16) / 48'(K)),
  parameter logic [31:0] KI_NORMAL = 32'((48'(22'd1027) << 16) / 48'(K)),
  parameter logic [31:0] KP_FAST = 32'((48'(22'd152322) << 16) / 48'(K)),
  parameter logic [31:0] KI_FAST = 32'((48'(22'd5532) << 16) / 48'(K))
) (
  input logic ckr
);

  `include "tb_common.svh"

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

  kayra_logic #(
    .FCW(FCW), .MODE(MODE), .START(START), .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE),
    .PRESET_PHASE(PRESET_PHASE), .K(K), .H(H), .KP_NORMAL(KP_NORMAL), .KI_NORMAL(KI_NORMAL),
    .KP_FAST(KP_FAST), .KI_FAST(KI_FAST)
  ) dut (`KAYRA_PORTS);

  // RING
  // The word loaded at CKR edge k answers REF k; the codes set at edge k-1 ran the ring up to it.
  real phase = 1000.0;
  real open_step = 16.0;
  bit  closed = 1'b1;
  bit  frozen = 1'b0;
  real supply_stretch = 1.0;     // period factor of a droop
  int  band_used, fine_used;

  function automatic int band_of(input logic [4:0] lines);
    return int'(lines);
  endfunction

  function automatic int fine_of(input logic [11:0] lines);
    return int'(lines[4:0]) + 32 * $countones(lines[11:5]);
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    band_used = band_of(b);
    fine_used = fine_of(f);
  end

  always @(posedge ckr) begin
    #100;
    if (!frozen)
      phase = phase + (closed ? ring_advance(band_used, fine_used) / supply_stretch : open_step);
    band_used = band_of(b);
    fine_used = fine_of(f);
    o = word_at(phase);
  end

  // wdclk runs on whether CKR runs or not, one rising edge every two reference periods,
  // 1 ns away from any CKR edge.
  initial begin
    #1000;
    forever #4000 wdclk = ~wdclk;
  end

  // REGISTER WRITER
  task automatic write_register(input logic [5:0] address, input logic [31:0] data);
    @(negedge ckr);
    write_address = address;
    write_data = data;
    write_toggle = ~write_toggle;
    repeat (3) @(posedge ckr);
    #200;
  endtask

  // Reset with the ring held at a phase, release, and stop after the aligning edge of a preset start.
  // The word loaded on the second edge after release is the one the aligning edge takes.
  task automatic align_at(input real start_phase);
    @(negedge ckr);
    rst_n = 1'b0;
    frozen = 1'b1;
    phase = start_phase;
    repeat (2) @(posedge ckr);
    @(negedge ckr);
    rst_n = 1'b1;
    repeat (2) @(posedge ckr);
    #200;
    frozen = 1'b0;
    @(posedge ckr);
    #200;
  endtask

endmodule
