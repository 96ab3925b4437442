// Register block written through a synchronised strobe, with the read multiplexer.
module kayra_registers #(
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
  parameter logic [11:0] LMS_TARGET = 12'd901
) (
  input  logic        ckr,
  input  logic        rst_n,

  // register interface
  input  logic        write_toggle,
  input  logic [5:0]  write_address,
  input  logic [31:0] write_data,
  input  logic [5:0]  read_address,
  output logic [31:0] read_data,

  // settings
  output logic [8:0]  fcw,
  output logic [1:0]  mode,
  output logic        start,
  output logic [21:0] alpha_normal,
  output logic [21:0] rho_normal,
  output logic [21:0] alpha_fast,
  output logic [21:0] rho_fast,
  output logic [27:0] rho_adaptive,
  output logic [7:0]  lock_threshold,
  output logic [7:0]  lock_count,
  output logic [11:0] loss_threshold,
  output logic [3:0]  loss_count,
  output logic [7:0]  hold_ratio,
  output logic [11:0] hold_cycles,
  output logic [7:0]  adaptive_loss_ratio,
  output logic [11:0] adaptive_loss_cycles,
  output logic [4:0]  preset_band,
  output logic [7:0]  preset_fine,
  output logic [11:0] preset_phase,
  output logic [15:0] probe_amplitude,      // u0.20 UI
  output logic [7:0]  probe_period,
  output logic [7:0]  lms_length,
  output logic [3:0]  lms_step,
  output logic [3:0]  lms_first_step,
  output logic [11:0] lms_target,           // u2.10
  output logic        fcw_error,

  // strobes to the loop
  output logic        write_now,
  output logic        restart,
  output logic        clear_status,

  // loop status for reads
  input  logic [15:0] k,
  input  logic [11:0] h,
  input  logic [31:0] kp_normal,
  input  logic [31:0] ki_normal,
  input  logic [31:0] kp_fast,
  input  logic [31:0] ki_fast,
  input  logic [31:0] ka,
  input  logic [15:0] lock_scale,
  input  logic [39:0] integ,
  input  logic [3:0]  state,
  input  logic signed [15:0] e80,
  input  logic [3:0]  F,
  input  logic [2:0]  m,
  input  logic [4:0]  c_ref,
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic        cal_fail
);

  localparam logic [5:0] A_FCW = 6'd0;
  localparam logic [5:0] A_MODE = 6'd1;
  localparam logic [5:0] A_START = 6'd2;
  localparam logic [5:0] A_ALPHA_NORMAL = 6'd3;
  localparam logic [5:0] A_RHO_NORMAL = 6'd4;
  localparam logic [5:0] A_ALPHA_FAST = 6'd5;
  localparam logic [5:0] A_RHO_FAST = 6'd6;
  localparam logic [5:0] A_RHO_ADAPTIVE = 6'd7;
  localparam logic [5:0] A_LOCK_THRESHOLD = 6'd8;
  localparam logic [5:0] A_LOCK_COUNT = 6'd9;
  localparam logic [5:0] A_LOSS_THRESHOLD = 6'd10;
  localparam logic [5:0] A_LOSS_COUNT = 6'd11;
  localparam logic [5:0] A_HOLD_RATIO = 6'd12;
  localparam logic [5:0] A_HOLD_CYCLES = 6'd13;
  localparam logic [5:0] A_ADAPTIVE_LOSS_RATIO = 6'd14;
  localparam logic [5:0] A_ADAPTIVE_LOSS_CYCLES = 6'd15;
  localparam logic [5:0] A_PRESET_BAND = 6'd16;
  localparam logic [5:0] A_PRESET_FINE = 6'd17;
  localparam logic [5:0] A_PRESET_PHASE = 6'd18;
  localparam logic [5:0] A_K = 6'd19;
  localparam logic [5:0] A_H = 6'd20;
  localparam logic [5:0] A_KP_NORMAL = 6'd21;
  localparam logic [5:0] A_KI_NORMAL = 6'd22;
  localparam logic [5:0] A_KP_FAST = 6'd23;
  localparam logic [5:0] A_KI_FAST = 6'd24;
  localparam logic [5:0] A_KA = 6'd25;
  localparam logic [5:0] A_STATUS = 6'd26;
  localparam logic [5:0] A_CODES = 6'd27;
  localparam logic [5:0] A_INTEGRATOR = 6'd28;
  localparam logic [5:0] A_PHASE = 6'd29;
  localparam logic [5:0] A_INTEGRATOR_LOW = 6'd30;
  localparam logic [5:0] A_PROBE_AMPLITUDE = 6'd32;
  localparam logic [5:0] A_PROBE_PERIOD = 6'd33;
  localparam logic [5:0] A_LMS_LENGTH = 6'd34;
  localparam logic [5:0] A_LMS_STEP = 6'd35;
  localparam logic [5:0] A_LMS_FIRST_STEP = 6'd36;
  localparam logic [5:0] A_LMS_TARGET = 6'd37;
  localparam logic [5:0] A_LOCK_SCALE = 6'd38;

  // WRITE STROBE SYNCHRONISER
  // The interface toggles write_toggle once a write and holds address and data until it is taken.
  logic [1:0] toggle_sync;
  logic       toggle_seen;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync <= '0;
      toggle_seen <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[0], write_toggle};
      toggle_seen <= toggle_sync[1];
    end
  end

  assign write_now = toggle_sync[1] != toggle_seen;

  // FCW CHECK
  // A write outside 10 to 20 is refused; a change of the integer part restarts calibration.
  logic fcw_write, fcw_legal;

  assign fcw_write    = write_now && write_address == A_FCW;
  assign fcw_legal    = write_data[31:9] == '0 && write_data[8:4] >= 5'd10 && write_data[8:4] <= 5'd20;
  assign restart      = fcw_write && fcw_legal && write_data[8:4] != fcw[8:4];
  assign clear_status = write_now && write_address == A_STATUS;

  // SETTINGS
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      fcw                  <= FCW;
      mode                 <= MODE;
      start                <= START;
      alpha_normal         <= ALPHA_NORMAL;
      rho_normal           <= RHO_NORMAL;
      alpha_fast           <= ALPHA_FAST;
      rho_fast             <= RHO_FAST;
      rho_adaptive         <= RHO_ADAPTIVE;
      lock_threshold       <= LOCK_THRESHOLD;
      lock_count           <= LOCK_COUNT;
      loss_threshold       <= LOSS_THRESHOLD;
      loss_count           <= LOSS_COUNT;
      hold_ratio           <= HOLD_RATIO;
      hold_cycles          <= HOLD_CYCLES;
      adaptive_loss_ratio  <= ADAPTIVE_LOSS_RATIO;
      adaptive_loss_cycles <= ADAPTIVE_LOSS_CYCLES;
      preset_band          <= PRESET_BAND;
      preset_fine          <= PRESET_FINE;
      preset_phase         <= PRESET_PHASE;
      probe_amplitude      <= PROBE_AMPLITUDE;
      probe_period         <= PROBE_PERIOD;
      lms_length           <= LMS_LENGTH;
      lms_step             <= LMS_STEP;
      lms_first_step       <= LMS_FIRST_STEP;
      lms_target           <= LMS_TARGET;
      fcw_error            <= 1'b0;
    end else begin
      if (clear_status)
        fcw_error <= 1'b0;
      if (fcw_write) begin
        fcw_error <= !fcw_legal;
        if (fcw_legal)
          fcw <= write_data[8:0];
      end
      if (write_now)
        case (write_address)
          A_MODE:                 mode <= write_data[1:0];
          A_START:                start <= write_data[0];
          A_ALPHA_NORMAL:         alpha_normal <= write_data[21:0];
          A_RHO_NORMAL:           rho_normal <= write_data[21:0];
          A_ALPHA_FAST:           alpha_fast <= write_data[21:0];
          A_RHO_FAST:             rho_fast <= write_data[21:0];
          A_RHO_ADAPTIVE:         rho_adaptive <= write_data[27:0];
          A_LOCK_THRESHOLD:       lock_threshold <= write_data[7:0];
          A_LOCK_COUNT:           lock_count <= write_data[7:0];
          A_LOSS_THRESHOLD:       loss_threshold <= write_data[11:0];
          A_LOSS_COUNT:           loss_count <= write_data[3:0];
          A_HOLD_RATIO:           hold_ratio <= write_data[7:0];
          A_HOLD_CYCLES:          hold_cycles <= write_data[11:0];
          A_ADAPTIVE_LOSS_RATIO:  adaptive_loss_ratio <= write_data[7:0];
          A_ADAPTIVE_LOSS_CYCLES: adaptive_loss_cycles <= write_data[11:0];
          A_PRESET_BAND:          preset_band <= write_data[4:0];
          A_PRESET_FINE:          preset_fine <= write_data[7:0];
          A_PRESET_PHASE:         preset_phase <= write_data[11:0];
          A_PROBE_AMPLITUDE:      probe_amplitude <= write_data[15:0];
          A_PROBE_PERIOD:         probe_period <= write_data[7:0];
          A_LMS_LENGTH:           lms_length <= write_data[7:0];
          A_LMS_STEP:             lms_step <= write_data[3:0];
          A_LMS_FIRST_STEP:       lms_first_step <= write_data[3:0];
          A_LMS_TARGET:           lms_target <= write_data[11:0];
          default: ;
        endcase
    end
  end

  // READ MULTIPLEXER
  always_comb begin
    case (read_address)
      A_FCW:                  read_data = 32'(fcw);
      A_MODE:                 read_data = 32'(mode);
      A_START:                read_data = 32'(start);
      A_ALPHA_NORMAL:         read_data = 32'(alpha_normal);
      A_RHO_NORMAL:           read_data = 32'(rho_normal);
      A_ALPHA_FAST:           read_data = 32'(alpha_fast);
      A_RHO_FAST:             read_data = 32'(rho_fast);
      A_RHO_ADAPTIVE:         read_data = 32'(rho_adaptive);
      A_LOCK_THRESHOLD:       read_data = 32'(lock_threshold);
      A_LOCK_COUNT:           read_data = 32'(lock_count);
      A_LOSS_THRESHOLD:       read_data = 32'(loss_threshold);
      A_LOSS_COUNT:           read_data = 32'(loss_count);
      A_HOLD_RATIO:           read_data = 32'(hold_ratio);
      A_HOLD_CYCLES:          read_data = 32'(hold_cycles);
      A_ADAPTIVE_LOSS_RATIO:  read_data = 32'(adaptive_loss_ratio);
      A_ADAPTIVE_LOSS_CYCLES: read_data = 32'(adaptive_loss_cycles);
      A_PRESET_BAND:          read_data = 32'(preset_band);
      A_PRESET_FINE:          read_data = 32'(preset_fine);
      A_PRESET_PHASE:         read_data = 32'(preset_phase);
      A_K:                    read_data = 32'(k);
      A_H:                    read_data = 32'(h);
      A_KP_NORMAL:            read_data = kp_normal;
      A_KI_NORMAL:            read_data = ki_normal;
      A_KP_FAST:              read_data = kp_fast;
      A_KI_FAST:              read_data = ki_fast;
      A_KA:                   read_data = ka;
      A_STATUS:               read_data = {24'b0, state, fcw_error, cal_fail, loss_of_lock, lock};
      A_CODES:                read_data = {19'b0, band, fine};
      A_INTEGRATOR:           read_data = integ[39:8];
      A_INTEGRATOR_LOW:       read_data = 32'(integ[7:0]);
      A_PROBE_AMPLITUDE:      read_data = 32'(probe_amplitude);
      A_PROBE_PERIOD:         read_data = 32'(probe_period);
      A_LMS_LENGTH:           read_data = 32'(lms_length);
      A_LMS_STEP:             read_data = 32'(lms_step);
      A_LMS_FIRST_STEP:       read_data = 32'(lms_first_step);
      A_LMS_TARGET:           read_data = 32'(lms_target);
      A_LOCK_SCALE:           read_data = 32'(lock_scale);
      A_PHASE:                read_data = {4'b0, c_ref, m, F, e80};
      default:                read_data = '0;
    endcase
  end

endmodule
