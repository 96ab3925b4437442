// Loop logic of the Kayra ADPLL, clocked by CKR.
module kayra_logic #(
  parameter int          M0 = 2,
  parameter logic [8:0]  FCW = 9'd256,
  parameter logic [1:0]  MODE = 2'd0,
  parameter logic        START = 1'b0,
  parameter logic [21:0] ALPHA_NORMAL = 22'd65648,
  parameter logic [21:0] RHO_NORMAL = 22'd1027,
  parameter logic [21:0] ALPHA_FAST = 22'd152322,
  parameter logic [21:0] RHO_FAST = 22'd5532,
  parameter logic [27:0] RHO_ADAPTIVE = 28'd10737,
  parameter logic [7:0]  LOCK_THRESHOLD = 8'd20,
  parameter logic [7:0]  LOCK_COUNT = 8'd64,
  parameter logic [11:0] LOSS_THRESHOLD = 12'd120,
  parameter logic [3:0]  LOSS_COUNT = 4'd4,
  parameter logic [7:0]  HOLD_RATIO = 8'd41,
  parameter logic [11:0] HOLD_CYCLES = 12'd500,
  parameter logic [7:0]  ADAPTIVE_LOSS_RATIO = 8'd82,
  parameter logic [11:0] ADAPTIVE_LOSS_CYCLES = 12'd1000,
  parameter logic [4:0]  PRESET_BAND = 5'd16,
  parameter logic [7:0]  PRESET_FINE = 8'd128,
  parameter logic [11:0] PRESET_PHASE = 12'd0,
  parameter logic [15:0] PROBE_AMPLITUDE = 16'd2097,
  parameter logic [7:0]  PROBE_PERIOD = 8'd64,
  parameter logic [7:0]  LMS_LENGTH = 8'd16,
  parameter logic [3:0]  LMS_STEP = 4'd5,
  parameter logic [3:0]  LMS_FIRST_STEP = 4'd2,
  parameter logic [11:0] LMS_TARGET = 12'd901,
  parameter logic [15:0] LOCK_SCALE = 16'd2048,
  parameter logic [15:0] K = 16'd2425,
  parameter logic [11:0] H = 12'd2400,
  parameter logic [31:0] KP_NORMAL = 32'((48'(ALPHA_NORMAL) << 16) / 48'(K)),
  parameter logic [31:0] KI_NORMAL = 32'((48'(RHO_NORMAL) << 16) / 48'(K)),
  parameter logic [31:0] KP_FAST = 32'((48'(ALPHA_FAST) << 16) / 48'(K)),
  parameter logic [31:0] KI_FAST = 32'((48'(RHO_FAST) << 16) / 48'(K)),
  parameter logic [31:0] KA = 32'((48'(RHO_ADAPTIVE) << 13) / 48'(K))
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [10:0] o,
  input  logic        wdclk,
  input  logic        write_toggle,
  input  logic [5:0]  write_address,
  input  logic [31:0] write_data,
  input  logic [5:0]  read_address,
  output logic [31:0] read_data,
  output logic [4:0]  b,
  output logic [11:0] f,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail,
  output logic        fcw_error
);

  // Reset holds the calibration start codes, or the preset codes for a preset start.
  localparam logic [4:0] START_BAND = START ? PRESET_BAND : 5'd16;
  localparam logic [7:0] START_FINE = START ? PRESET_FINE : 8'd128;

  logic [1:0]  reset_sync;
  logic        core_rst_n;
  logic [8:0]  fcw;
  logic [1:0]  mode;
  logic        start;
  logic [21:0] alpha_normal, rho_normal, alpha_fast, rho_fast;
  logic [27:0] rho_adaptive;
  logic [7:0]  lock_threshold, lock_count, hold_ratio, adaptive_loss_ratio, preset_fine;
  logic [11:0] loss_threshold, hold_cycles, adaptive_loss_cycles, preset_phase;
  logic [3:0]  loss_count;
  logic [4:0]  preset_band;
  logic [15:0] probe_amplitude, lock_scale;
  logic [7:0]  probe_period, lms_length;
  logic [3:0]  lms_step, lms_first_step;
  logic [11:0] lms_target;
  logic        write_now, restart, clear_status;
  logic [4:0]  band_next, band;
  logic [7:0]  fine_next, fine;
  logic [3:0]  state;
  logic signed [15:0] e80;
  logic [3:0]  F;
  logic [2:0]  m;
  logic [4:0]  c_ref;
  logic        loop_lock, loop_loss;
  logic [15:0] k;
  logic [11:0] h;
  logic [31:0] kp_normal, ki_normal, kp_fast, ki_fast, ka;
  logic [39:0] integ;
  logic [2:0]  ckr_count, ckr_gray;
  logic        ref_lost;
  logic [1:0]  lost_sync;

  // RESET RELEASE ON CKR
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // REGISTERS
  kayra_registers #(
    .FCW(FCW), .MODE(MODE), .START(START), .ALPHA_NORMAL(ALPHA_NORMAL), .RHO_NORMAL(RHO_NORMAL),
    .ALPHA_FAST(ALPHA_FAST), .RHO_FAST(RHO_FAST), .RHO_ADAPTIVE(RHO_ADAPTIVE),
    .LOCK_THRESHOLD(LOCK_THRESHOLD), .LOCK_COUNT(LOCK_COUNT), .LOSS_THRESHOLD(LOSS_THRESHOLD),
    .LOSS_COUNT(LOSS_COUNT), .HOLD_RATIO(HOLD_RATIO), .HOLD_CYCLES(HOLD_CYCLES),
    .ADAPTIVE_LOSS_RATIO(ADAPTIVE_LOSS_RATIO), .ADAPTIVE_LOSS_CYCLES(ADAPTIVE_LOSS_CYCLES),
    .PRESET_BAND(PRESET_BAND), .PRESET_FINE(PRESET_FINE), .PRESET_PHASE(PRESET_PHASE),
    .PROBE_AMPLITUDE(PROBE_AMPLITUDE), .PROBE_PERIOD(PROBE_PERIOD), .LMS_LENGTH(LMS_LENGTH),
    .LMS_STEP(LMS_STEP), .LMS_FIRST_STEP(LMS_FIRST_STEP), .LMS_TARGET(LMS_TARGET)
  ) registers (
    .ckr(ckr), .rst_n(core_rst_n),
    .write_toggle(write_toggle), .write_address(write_address), .write_data(write_data),
    .read_address(read_address), .read_data(read_data),
    .fcw(fcw), .mode(mode), .start(start),
    .alpha_normal(alpha_normal), .rho_normal(rho_normal), .alpha_fast(alpha_fast), .rho_fast(rho_fast),
    .rho_adaptive(rho_adaptive), .lock_threshold(lock_threshold), .lock_count(lock_count),
    .loss_threshold(loss_threshold), .loss_count(loss_count), .hold_ratio(hold_ratio),
    .hold_cycles(hold_cycles), .adaptive_loss_ratio(adaptive_loss_ratio),
    .adaptive_loss_cycles(adaptive_loss_cycles), .preset_band(preset_band), .preset_fine(preset_fine),
    .preset_phase(preset_phase), .probe_amplitude(probe_amplitude), .probe_period(probe_period),
    .lms_length(lms_length), .lms_step(lms_step), .lms_first_step(lms_first_step), .lms_target(lms_target),
    .fcw_error(fcw_error),
    .write_now(write_now), .restart(restart), .clear_status(clear_status),
    .k(k), .h(h), .kp_normal(kp_normal), .ki_normal(ki_normal), .kp_fast(kp_fast), .ki_fast(ki_fast),
    .ka(ka), .lock_scale(lock_scale), .integ(integ), .state(state), .band(band), .fine(fine),
    .e80(e80), .F(F), .m(m), .c_ref(c_ref),
    .lock(lock), .loss_of_lock(loss_of_lock), .cal_fail(cal_fail)
  );

  // LOOP
  kayra_loop #(
    .M0(M0), .K_RESET(K), .H_RESET(H), .KP_NORMAL_RESET(KP_NORMAL), .KI_NORMAL_RESET(KI_NORMAL),
    .KP_FAST_RESET(KP_FAST), .KI_FAST_RESET(KI_FAST), .KA_RESET(KA), .LOCK_SCALE_RESET(LOCK_SCALE),
    .START_BAND(START_BAND), .START_FINE(START_FINE)
  ) loop (
    .ckr(ckr), .rst_n(core_rst_n), .o(o),
    .fcw(fcw), .adaptive(mode[0]), .gain_select(mode[1]), .preset_start(start),
    .alpha_normal(alpha_normal), .rho_normal(rho_normal), .alpha_fast(alpha_fast), .rho_fast(rho_fast),
    .rho_adaptive(rho_adaptive), .lock_threshold(lock_threshold), .lock_count(lock_count),
    .loss_threshold(loss_threshold), .loss_count(loss_count), .hold_ratio(hold_ratio),
    .hold_cycles(hold_cycles), .adaptive_loss_ratio(adaptive_loss_ratio),
    .adaptive_loss_cycles(adaptive_loss_cycles), .preset_phase(preset_phase),
    .probe_amplitude(probe_amplitude), .probe_period(probe_period), .lms_length(lms_length),
    .lms_step(lms_step), .lms_first_step(lms_first_step), .lms_target(lms_target),
    .write_now(write_now), .write_address(write_address), .write_data(write_data),
    .restart(restart), .clear_status(clear_status), .ref_lost_sync(lost_sync[1]),
    .ref_lost(ref_lost),
    .band_next(band_next), .fine_next(fine_next), .band(band), .fine(fine), .state(state),
    .e80(e80), .F(F), .m(m), .c_ref(c_ref), .preset_band(preset_band), .preset_fine(preset_fine),
    .lock(loop_lock), .loss_of_lock(loop_loss), .cal_fail(cal_fail),
    .k(k), .h(h), .kp_normal(kp_normal), .ki_normal(ki_normal), .kp_fast(kp_fast), .ki_fast(ki_fast),
    .ka(ka), .lock_scale(lock_scale), .integ(integ)
  );

  // BANK LINES
  kayra_codes #(.START_BAND(START_BAND), .START_FINE(START_FINE)) codes (
    .ckr(ckr), .rst_n(core_rst_n), .band_next(band_next), .fine_next(fine_next), .b(b), .f(f)
  );

  // REFERENCE-LOSS WATCHDOG
  // A stopped CKR cannot clock a synchroniser, so the wdclk flag drops lock and raises loss of
  // lock directly. Only its release is brought into CKR, through two flops.
  always_ff @(posedge ckr or negedge core_rst_n) begin
    if (!core_rst_n) begin
      ckr_count <= '0;
      ckr_gray  <= '0;
      lost_sync <= '0;
    end else begin
      ckr_count <= ckr_count + 3'd1;
      ckr_gray  <= (ckr_count + 3'd1) ^ ((ckr_count + 3'd1) >> 1);
      lost_sync <= {lost_sync[0], ref_lost};
    end
  end

  kayra_watchdog watchdog (.wdclk(wdclk), .rst_n(rst_n), .ckr_gray(ckr_gray), .ref_lost(ref_lost));

  assign lock         = loop_lock && !ref_lost;
  assign loss_of_lock = loop_loss || ref_lost;

endmodule
