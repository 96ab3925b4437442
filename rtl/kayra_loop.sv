// Start-up sequencer, phase error, loop filter, drift tracking and lock detection, clocked by CKR.
module kayra_loop #(
  parameter int          M0 = 2,
  parameter logic [15:0] K_RESET = 16'd2425,
  parameter logic [11:0] H_RESET = 12'd2400,
  parameter logic [31:0] KP_NORMAL_RESET = 32'd0,
  parameter logic [31:0] KI_NORMAL_RESET = 32'd0,
  parameter logic [31:0] KP_FAST_RESET = 32'd0,
  parameter logic [31:0] KI_FAST_RESET = 32'd0,
  parameter logic [31:0] KA_RESET = 32'd0,
  parameter logic [15:0] LOCK_SCALE_RESET = 16'd2048,
  parameter logic [4:0]  START_BAND = 5'd16,
  parameter logic [7:0]  START_FINE = 8'd128
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [10:0] o,

  // settings
  input  logic [8:0]  fcw,                  // u5.4
  input  logic        adaptive,
  input  logic        gain_select,          // 1 selects the fast setting
  input  logic        preset_start,
  input  logic [21:0] alpha_normal,         // u2.20
  input  logic [21:0] rho_normal,
  input  logic [21:0] alpha_fast,
  input  logic [21:0] rho_fast,
  input  logic [27:0] rho_adaptive,         // u0.28
  input  logic [7:0]  lock_threshold,       // 1/80 UI
  input  logic [7:0]  lock_count,
  input  logic [11:0] loss_threshold,       // 1/80 UI
  input  logic [3:0]  loss_count,
  input  logic [7:0]  hold_ratio,           // u0.12 of the 8-cycle phase advance
  input  logic [11:0] hold_cycles,
  input  logic [7:0]  adaptive_loss_ratio,  // u0.12 of the 8-cycle phase advance
  input  logic [11:0] adaptive_loss_cycles,
  input  logic [11:0] preset_phase,         // signed whole UI and tenths
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [15:0] probe_amplitude,      // u0.20 UI
  input  logic [7:0]  probe_period,
  input  logic [7:0]  lms_length,
  input  logic [3:0]  lms_step,
  input  logic [3:0]  lms_first_step,
  input  logic [11:0] lms_target,           // u2.10

  // register writes and events
  input  logic        write_now,
  input  logic [5:0]  write_address,
  input  logic [31:0] write_data,
  input  logic        restart,
  input  logic        clear_status,
  input  logic        ref_lost_sync,
  input  logic        ref_lost,             // watchdog flag, asynchronous to CKR

  output logic [4:0]  band_next,
  output logic [7:0]  fine_next,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  state,
  output logic signed [15:0] e80,
  output logic [3:0]  F,
  output logic [2:0]  m,
  output logic [4:0]  c_ref,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail,
  output logic [15:0] k,                    // tenths of UI per 256 cycles per 128 fine codes
  output logic [11:0] h,                    // u8.4 fine codes, boundary above the band
  output logic [31:0] kp_normal,            // u8.24 fine LSB per 1/80 UI
  output logic [31:0] ki_normal,
  output logic [31:0] kp_fast,
  output logic [31:0] ki_fast,
  output logic [31:0] ka,                   // u0.32 fine LSB per 1/80 UI of 8-cycle slip
  output logic [15:0] lock_scale,           // u2.14
  output logic [39:0] integ                 // u8.32 fine code
);

  localparam logic [3:0] S_INIT = 4'd0;
  localparam logic [3:0] S_SEARCH = 4'd1;
  localparam logic [3:0] S_MEASURE = 4'd2;
  localparam logic [3:0] S_DIVIDE = 4'd3;
  localparam logic [3:0] S_ALIGN = 4'd4;
  localparam logic [3:0] S_ACQUIRE = 4'd5;
  localparam logic [3:0] S_PLL = 4'd6;
  localparam logic [3:0] S_ADAPTIVE = 4'd7;
  localparam logic [3:0] S_FAIL = 4'd8;

  localparam logic [5:0] A_K = 6'd19;
  localparam logic [5:0] A_H = 6'd20;
  localparam logic [5:0] A_KP_NORMAL = 6'd21;
  localparam logic [5:0] A_KI_NORMAL = 6'd22;
  localparam logic [5:0] A_KP_FAST = 6'd23;
  localparam logic [5:0] A_KI_FAST = 6'd24;
  localparam logic [5:0] A_KA = 6'd25;

  localparam logic signed [31:0] E_LIMIT = 32'sd10160;   // 127 UI
  localparam logic signed [31:0] LOCK_OFFSET = 32'sd4;   // 0.05 UI
  localparam logic [39:0] I_MAX = 40'hFF_FFFF_FFFF;
  localparam logic signed [31:0] DF_LIMIT = 32'sd511;
  localparam logic [7:0] HOP_LOW = 8'd16;
  localparam logic [7:0] HOP_HIGH = 8'd239;
  localparam logic [8:0] SEARCH_WINDOW = 9'd16;
  localparam logic [8:0] SUB_WINDOW = 9'd16;
  localparam logic [8:0] SETTLE = 9'd2;
  localparam logic [3:0] ROUND_LAST = 4'd15;       // 16 sub-windows, 256 cycles, of each code
  localparam logic [9:0] CORRECT_WINDOW = 10'd513;
  localparam logic [9:0] CORRECT_MID = 10'd257;
  localparam logic [5:0] HOP_SPACING = 6'd63;
  localparam logic [11:0] H_MAX = 12'hFFF;
  localparam logic [12:0] G_MAX = 13'h1FFF;
  localparam logic [6:0] ACQUIRE_CYCLES = 7'd64;
  localparam logic [5:0] DIVIDE_STEPS = 6'd48;
  localparam logic [5:0] DIVIDE_DONE = 6'd49;
  localparam logic [4:0] PRODUCT_STEPS = 5'd20;

  // REGISTERS
  logic [31:0]        n;                // N
  logic [31:0]        r80;              // R, 1/80 UI
  logic [15:0]        sd_acc;
  logic               acquired;
  logic [8:0]         timer;
  logic [31:0]        mark;
  logic [4:0]         band_search;
  logic [2:0]         search_bit;
  logic [2:0]         window;           // code measured: fine 64, 192, then bands c-1, c-2, c+1, c+2
  logic [3:0]         sub;              // round
  logic [19:0]        code_sum [6];
  logic [15:0]        code_base [6];
  logic [15:0]        round_advance [6];
  logic               pausing;
  logic [12:0]        pause_edges;
  logic [17:0]        d64, d192;
  logic [17:0]        d_slot [4];
  logic [2:0]         slot;
  logic [12:0]        g_last;
  logic [4:0]         band_chosen;
  logic [2:0]         divide_index;
  logic [5:0]         divide_step;
  logic [47:0]        quotient;
  logic [35:0]        remainder;
  logic [35:0]        divisor;
  logic [1:0]         product_index;
  logic [4:0]         product_count;
  logic [47:0]        accumulator, multiplicand;
  logic [19:0]        multiplier_bits;
  logic [31:0]        target_squared;
  logic [35:0]        product_cross, product_mixed, product_denominator;
  logic [47:0]        product_numerator;
  logic [7:0]         lock_run;
  logic [3:0]         loss_run;
  logic [11:0]        adaptive_run;
  logic signed [9:0]  df_history [16];
  logic signed [13:0] slip8, slip8_before;
  logic               holding, saved_valid;
  logic [11:0]        hold_timer;
  logic signed [13:0] hold_base;
  logic [39:0]        integ_saved;
  logic signed [19:0] e_average;        // 1/80 UI with 4 fraction bits
  logic               lost_seen;
  logic               frozen, lock_at_stop;
  logic [8:0]         stuck_run;
  logic [11:0]        h_bank [31];      // H of each boundary, u8.4
  logic [30:0]        h_valid;
  logic [5:0]         hop_wait;
  logic               correcting, correct_up;
  logic [9:0]         correct_timer;
  logic [4:0]         correct_boundary;
  logic [15:0]        correct_mark;     // integrator u8.8 after the hop
  logic [15:0]        correct_mid;      // and 256 edges later

  // READ-OUT
  logic [3:0]  F_now;
  logic [2:0]  m_now;
  logic [4:0]  c_ref_now;
  logic [31:0] n_unwrap;

  kayra_readout #(.M0(M0)) readout (
    .o       (o),
    .n_last  (n),
    .fcw_int (fcw[8:4]),
    .F       (F_now),
    .m       (m_now),
    .c_ref   (c_ref_now),
    .n_next  (n_unwrap)
  );

  // ALIGNMENT AT THE LOCK POINT
  // R is placed on the F = 1|2 boundary nearest to V + 0.05 UI + preset, so e in lock alternates
  // between +0.05 and -0.05 UI whatever F is on the aligning edge.
  logic               aligning, use_preset;
  logic signed [7:0]  preset_ui;
  logic [4:0]         tenths_sum;
  logic signed [31:0] align_steps;
  logic [31:0]        r80_aligned;

  assign use_preset  = state == S_INIT && preset_start;
  assign preset_ui   = use_preset ? preset_phase[11:4] : 8'sd0;
  assign tenths_sum  = 5'(F_now) + (use_preset ? 5'(preset_phase[3:0]) : 5'd0);
  assign align_steps = 32'(preset_ui) + (tenths_sum >= 5'd17 ? 32'sd2 : tenths_sum >= 5'd7 ? 32'sd1 : 32'sd0);
  assign r80_aligned = (32'(c_ref_now) + 32'(align_steps)) * 32'd80 + 32'd16;

  // PHASE ERROR
  logic [31:0]        n_new, v80, r80_new, e_raw;
  logic signed [15:0] e_sat;

  assign aligning = state == S_ALIGN || (state == S_INIT && preset_start);
  assign n_new    = (aligning || state == S_INIT) ? 32'(c_ref_now) : n_unwrap;
  assign v80      = n_new * 32'd80 + 32'(F_now) * 32'd8;
  assign r80_new  = aligning ? r80_aligned : r80 + 32'(fcw) * 32'd5;
  assign e_raw    = r80_new - v80 - LOCK_OFFSET;

  always_comb begin
    if ($signed(e_raw) > E_LIMIT)
      e_sat = 16'(E_LIMIT);
    else if ($signed(e_raw) < -E_LIMIT)
      e_sat = 16'(-E_LIMIT);
    else
      e_sat = 16'(e_raw);
  end

  // FREQUENCY ERROR OVER 8 CYCLES
  logic [31:0]        v80_last, advance;
  logic signed [31:0] df_raw;
  logic signed [9:0]  df;
  logic signed [13:0] slip8_new, slip8_before_new, step8;

  assign v80_last = n * 32'd80 + 32'(F) * 32'd8;
  assign advance  = v80 - v80_last;
  assign df_raw   = $signed(32'(fcw) * 32'd5 - advance);
  assign df = df_raw > DF_LIMIT ? 10'(DF_LIMIT) : df_raw < -DF_LIMIT ? 10'(-DF_LIMIT) : 10'(df_raw);
  assign slip8_new        = slip8 + 14'(df) - 14'(df_history[7]);
  assign slip8_before_new = slip8_before + 14'(df_history[7]) - 14'(df_history[15]);
  assign step8            = slip8_new - slip8_before_new;

  // Thresholds scale with the 8-cycle phase advance at FCW, 40 FCW16 in 1/80 UI.
  logic signed [13:0] hold_limit, adaptive_limit, slip8_size;

  assign hold_limit     = 14'((32'(fcw) * 32'd40 * 32'(hold_ratio)) >> 12);
  assign adaptive_limit = 14'((32'(fcw) * 32'd40 * 32'(adaptive_loss_ratio)) >> 12);
  assign slip8_size     = slip8_new < 0 ? -slip8_new : slip8_new;

  // ADAPTIVE HOLD
  logic hold_start, fell_back, timed_out, recovered, restore;

  assign hold_start = state == S_ADAPTIVE && !holding && step8 > hold_limit;
  assign fell_back  = holding && slip8_new - hold_base <= hold_limit;
  assign timed_out  = holding && !fell_back && hold_timer <= 12'd1;
  assign recovered  = state == S_ADAPTIVE && !holding && saved_valid
                      && step8 < -hold_limit;
  assign restore    = fell_back || recovered;

  // RESTARTS
  // A release with lock asserted at the stop aligns R again; any other release, and a loop stuck at a
  // saturated fine code or e for 256 cycles outside lock, starts the search again.
  logic released, realign, stuck_now, search_again;

  assign released     = lost_seen && !ref_lost_sync;
  assign realign      = released && lock_at_stop && state >= S_ALIGN && state != S_FAIL;
  assign search_again = restart || stuck_run[8]
                        || (released && !realign && state != S_FAIL && state != S_INIT);

  // LOOP-GAIN CONTROL
  // A square wave of +-A is added to the ring's phase ahead of the quantiser as a one-edge pulse of
  // 2A/K at each of its edges, and its sign is correlated with the PI output. A sign-sign LMS moves
  // lock_scale until the correlation, normalised to 4A a period, meets lms_target.
  localparam logic [15:0] SCALE_MIN = 16'd256;
  localparam logic [5:0]  PULSE_STEPS = 6'd40;

  logic [7:0]         probe_count;
  logic               probe_high;
  logic [31:0]        probe_pulse;          // 2A/K, u8.24 fine LSB
  logic [5:0]         pulse_step;
  logic [39:0]        pulse_quotient;
  logic [15:0]        pulse_remainder, pulse_divisor;
  logic signed [47:0] correlation;          // u8.24 fine LSB
  logic [7:0]         lms_periods;
  logic               lms_spoiled, lms_moved, lms_down, lms_pending, lms_above;
  logic [3:0]         lms_shift;
  logic [31:0]        kp_locked, ki_locked;

  logic               control, probe_next_high, period_end, deciding, spoiled_now, reversal;
  logic [6:0]         probe_half;
  logic [5:0]         probe_quarter;
  logic signed [63:0] probe_term;
  logic signed [39:0] correction;
  logic signed [47:0] correlation_sum, correlation_end;
  logic [43:0]        threshold;
  logic [8:0]         periods_next;
  logic [3:0]         shift_next;
  logic [16:0]        scale_moved;
  logic [16:0]        pulse_shifted;
  logic [33:0]        kp_product, ki_product;

  assign control         = state == S_PLL && lock && !frozen && !adaptive && !gain_select && probe_amplitude != 16'd0
                           && probe_half != 7'd0 && lms_length != 8'd0;
  assign probe_half      = probe_period[7:1];
  assign probe_quarter   = probe_half[6:1];
  assign probe_next_high = probe_count < 8'(probe_half);
  assign probe_term      = !control || probe_next_high == probe_high ? 64'sd0
                         : probe_next_high ? -($signed({32'b0, probe_pulse}) <<< 8) : $signed({32'b0, probe_pulse}) <<< 8;

  // LOOP FILTER
  // A positive error must raise the frequency, which is a lower fine code.
  logic               pi_active, adaptive_active, entering, scaled;
  logic [31:0]        kp, ki, kp_near, ki_near;
  logic signed [63:0] p_term, p_fold, p_out, i_term, integ_sum, fine_real, fine_probed;
  logic [39:0]        integ_new;
  logic [39:0]        integ_filtered;
  logic signed [19:0] p_operand, e_average_new;
  logic signed [20:0] e_average_step;
  logic signed [15:0] e_near, e_far;
  logic signed [41:0] p_near;
  logic signed [36:0] i_near;
  logic signed [19:0] average_near;

  assign pi_active       = state == S_ACQUIRE || state == S_PLL;
  assign adaptive_active = state == S_ADAPTIVE;
  assign entering        = state == S_PLL && lock && adaptive && !released && !search_again;

  // In PLL-mode lock on the normal setting the two quantiser levels around the lock point take the
  // in-lock scale, and an error beyond them loses 0.05 UI (1 - scale), so a real error sees the design
  // gain. The edge that enters adaptive mode folds half of P's average, mapped the same way.
  assign scaled  = state == S_PLL && lock && !gain_select && !entering;
  assign kp      = gain_select ? kp_fast : kp_normal;
  assign ki      = gain_select ? ki_fast : ki_normal;
  assign kp_near = scaled ? kp_locked : kp;
  assign ki_near = scaled ? ki_locked : ki;
  assign e_near  = e_sat < -16'(LOCK_OFFSET) ? -16'(LOCK_OFFSET) : e_sat > 16'(LOCK_OFFSET) ? 16'(LOCK_OFFSET) : e_sat;
  assign e_far   = e_sat - e_near;
  assign average_near = gain_select ? 20'sd0
                      : e_average < -20'(LOCK_OFFSET << 4) ? -20'(LOCK_OFFSET << 4)
                      : e_average > 20'(LOCK_OFFSET << 4) ? 20'(LOCK_OFFSET << 4) : e_average;
  assign p_near  = entering ? $signed({1'b0, kp_locked}) * 42'(average_near >>> 1)
                            : $signed({1'b0, kp_near}) * 42'($signed({e_near, 4'b0}));
  assign i_near  = $signed({1'b0, ki_near}) * 37'(e_near);

  // The edge that enters adaptive mode moves half of P's 16-cycle average into I and drops P. In the
  // tail of a critically damped loop the other half is the frequency that returns the phase error.
  assign p_operand      = entering ? (e_average - average_near) >>> 1 : $signed({e_far, 4'b0});
  assign p_term         = !pi_active ? 64'sd0
                        : (($signed({32'b0, kp}) * 64'(p_operand)) <<< 4) + (64'(p_near) <<< 4);
  assign p_fold         = entering ? p_term : 64'sd0;
  assign p_out          = entering ? 64'sd0 : p_term;
  assign e_average_step = (21'($signed({e_sat, 4'b0})) - 21'(e_average)) >>> 4;
  assign e_average_new  = 20'(21'(e_average) + e_average_step);

  // PI mode and adaptive mode share one multiplier for the integrator input.
  logic signed [15:0] i_operand;
  logic [31:0]        i_gain;
  logic signed [48:0] i_product;

  assign i_gain    = pi_active ? ki : ka;
  assign i_operand = pi_active ? e_far : 16'(slip8_new);
  assign i_product = 49'($signed({1'b0, i_gain})) * 49'(i_operand);
  assign i_term    = pi_active ? (64'(i_product) + 64'(i_near)) <<< 8
                   : (adaptive_active && !holding && !hold_start) ? 64'(i_product) : 64'sd0;
  assign integ_sum = $signed({24'b0, integ}) - i_term - p_fold;

  // On an end band with the fine code at its stop, the integrator may not move further that way.
  logic stop_low, stop_high;

  assign stop_low  = band == 5'd0 && fine == 8'd0;
  assign stop_high = band == 5'd31 && fine == 8'd255;

  always_comb begin
    if (integ_sum < 0)
      integ_new = '0;
    else if (integ_sum > $signed({24'b0, I_MAX}))
      integ_new = I_MAX;
    else
      integ_new = integ_sum[39:0];
    if ((stop_low && integ_new < integ) || (stop_high && integ_new > integ))
      integ_new = integ;
  end

  assign integ_filtered = restore ? integ_saved : integ_new;
  assign fine_real      = $signed({24'b0, integ_filtered}) - p_out;
  assign fine_probed    = fine_real + probe_term;

  // SIGMA-DELTA ON THE LEAST BIT
  logic [16:0]        sd_sum;
  logic signed [31:0] fine_sum;
  logic [7:0]         fine_loop;
  logic               saturated;

  assign sd_sum    = {1'b0, sd_acc} + {1'b0, fine_probed[31:16]};
  assign fine_sum  = 32'(fine_probed >>> 32) + 32'(sd_sum[16]);
  assign saturated = fine_sum < 0 || fine_sum > 32'sd255;
  assign fine_loop = fine_sum < 0 ? 8'd0 : fine_sum > 32'sd255 ? 8'd255 : fine_sum[7:0];

  // DRIFT TRACKING
  // The band hops by one when the integrator's own code leaves 16 to 239, at most once in 64 edges,
  // and the fine code and integrator move by the H of the boundary crossed on the same edge. A
  // boundary met for the first time takes the H of the one beside it on the side the band came from.
  logic               loop_running, hop_up, hop_down;
  logic [7:0]         integ_code, h_codes;
  logic [4:0]         hop_boundary, hop_neighbour;
  logic [11:0]        h_hop;
  logic signed [9:0]  fine_hopped;
  logic [7:0]         fine_tracked;
  logic [39:0]        integ_tracked, saved_tracked;

  assign loop_running  = (pi_active || adaptive_active) && !frozen;
  // Adaptive mode keeps no phase, so there e may sit at its limit after a droop; only the fine code counts.
  assign stuck_now     = loop_running && !lock
                         && (saturated || (pi_active && (e_sat == 16'(E_LIMIT) || e_sat == 16'(-E_LIMIT))));
  assign integ_code    = integ_filtered[39:32];
  assign hop_up        = loop_running && hop_wait == 6'd0 && integ_code > HOP_HIGH && band < 5'd31;
  assign hop_down      = loop_running && hop_wait == 6'd0 && integ_code < HOP_LOW && band > 5'd0;
  assign hop_boundary  = hop_up || band == 5'd0 ? band : band - 5'd1;
  assign hop_neighbour = hop_up ? (band == 5'd0 ? 5'd1 : band - 5'd1) : (band == 5'd31 ? 5'd29 : band);
  assign h_hop         = h_valid[hop_boundary] ? h_bank[hop_boundary] : h_bank[hop_neighbour];
  assign h_codes       = 8'((13'(h_hop) + 13'd8) >> 4);
  assign fine_hopped  = hop_up ? $signed({2'b0, fine_loop}) - $signed({2'b0, h_codes})
                      : $signed({2'b0, fine_loop}) + $signed({2'b0, h_codes});
  assign fine_tracked = !(hop_up || hop_down) ? fine_loop
                      : fine_hopped < 0 ? 8'd0 : fine_hopped > 10'sd255 ? 8'd255 : fine_hopped[7:0];
  assign integ_tracked = shift_h(integ_filtered, h_hop, hop_up, hop_down);
  assign saved_tracked = shift_h(integ_saved, h_hop, hop_up, hop_down);

  function automatic logic [39:0] shift_h(input logic [39:0] value, input logic [11:0] step,
                                          input logic up, input logic down);
    logic signed [41:0] moved;
    moved = $signed({2'b0, value}) + (up ? -($signed({2'b0, 40'(step)}) <<< 28)
                                     : down ? $signed({2'b0, 40'(step)}) <<< 28 : 42'sd0);
    return moved < 0 ? 40'd0 : moved > $signed({2'b0, I_MAX}) ? I_MAX : moved[39:0];
  endfunction

  // LOOP-GAIN DECISIONS
  // A window runs from a quarter period to the next, so a linear drift of the code cancels in it.
  assign correction      = fine_real[47:8];
  assign correlation_sum = correlation + (probe_next_high ? 48'(correction) : -48'(correction));
  assign threshold       = 44'(probe_pulse) * 44'(lms_target);
  assign correlation_end = correlation_sum - 48'(threshold >> 9);
  assign period_end      = probe_count == (probe_quarter != 6'd0 ? 8'(probe_quarter) - 8'd1 : probe_period - 8'd1);
  assign periods_next    = 9'(lms_periods) + 9'd1;
  assign deciding        = period_end && periods_next >= 9'(lms_length);
  assign spoiled_now     = lms_spoiled || band_next != band;

  // A decision steps the scale on the next edge, which keeps the step off the loop path. The step
  // starts at lms_first_step after lock and halves at each reversal, down to lms_step.
  assign reversal    = lms_moved && lms_above != lms_down && lms_shift < lms_step;
  assign shift_next  = reversal ? lms_shift + 4'd1 : lms_shift;
  assign scale_moved = lms_above ? 17'(lock_scale) - 17'(lock_scale >> shift_next)
                                 : 17'(lock_scale) + 17'(lock_scale >> shift_next);

  assign kp_product    = 34'((48'(kp_normal) * 48'(lock_scale)) >> 14);
  assign ki_product    = 34'((48'(ki_normal) * 48'(lock_scale)) >> 14);
  assign pulse_shifted = {pulse_remainder, pulse_quotient[39]};

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      probe_count     <= '0;
      probe_high      <= 1'b0;
      probe_pulse     <= '0;
      pulse_step      <= '0;
      pulse_quotient  <= '0;
      pulse_remainder <= '0;
      pulse_divisor   <= '0;
      correlation     <= '0;
      lms_periods     <= '0;
      lms_spoiled     <= 1'b1;
      lms_shift       <= '0;
      lms_moved       <= 1'b0;
      lms_down        <= 1'b0;
      lms_pending     <= 1'b0;
      lms_above       <= 1'b0;
      lock_scale      <= LOCK_SCALE_RESET;
      kp_locked       <= '0;
      ki_locked       <= '0;
    end else begin
      // scaled gains, registered to keep the multiplier off the loop path
      kp_locked <= |kp_product[33:32] ? 32'hFFFF_FFFF : kp_product[31:0];
      ki_locked <= |ki_product[33:32] ? 32'hFFFF_FFFF : ki_product[31:0];

      // 2A/K = A 5 2^21 / k in u8.24, from a restoring divider of its own that reruns every 42 edges
      if (pulse_step == 6'd0) begin
        pulse_quotient  <= 40'(probe_amplitude) * 40'd5 << 21;
        pulse_remainder <= '0;
        pulse_divisor   <= k;
        pulse_step      <= 6'd1;
      end else if (pulse_step <= PULSE_STEPS) begin
        pulse_quotient  <= {pulse_quotient[38:0], pulse_shifted >= {1'b0, pulse_divisor}};
        pulse_remainder <= pulse_shifted >= {1'b0, pulse_divisor} ? 16'(pulse_shifted - {1'b0, pulse_divisor})
                                                                 : pulse_shifted[15:0];
        pulse_step      <= pulse_step + 6'd1;
      end else begin
        probe_pulse <= |pulse_quotient[39:32] ? 32'hFFFF_FFFF : pulse_quotient[31:0];
        pulse_step  <= '0;
      end

      // probe, correlation and LMS
      if (!control) begin
        probe_count <= '0;
        correlation <= '0;
        lms_periods <= '0;
        lms_moved   <= 1'b0;
        lms_spoiled <= 1'b1;
        lms_shift   <= lms_first_step;
        lms_pending <= 1'b0;
      end else begin
        probe_high  <= probe_next_high;
        probe_count <= probe_count >= probe_period - 8'd1 ? 8'd0 : probe_count + 8'd1;
        correlation <= deciding ? 48'sd0 : period_end ? correlation_end : correlation_sum;
        lms_periods <= deciding ? 8'd0 : period_end ? periods_next[7:0] : lms_periods;
        lms_spoiled <= deciding ? 1'b0 : spoiled_now;
        lms_pending <= deciding && !spoiled_now;
        if (deciding)
          lms_above <= correlation_end > 0;
        if (lms_pending) begin
          lock_scale <= scale_moved < 17'(SCALE_MIN) ? SCALE_MIN : scale_moved > 17'hFFFF ? 16'hFFFF : scale_moved[15:0];
          lms_shift  <= shift_next;
          lms_moved  <= 1'b1;
          lms_down   <= lms_above;
        end
      end
    end
  end

  // After a hop in PLL mode with lock asserted, the integrator takes up the re-centre error within
  // 256 edges, and its move corrects the H of the boundary crossed. The move over the next 256 edges
  // is taken off, so a steady thermal drift does not enter H. A hop, a state change or a freeze ends
  // the window with no correction.
  logic               correct_start, correct_stop, correct_end;
  logic signed [17:0] correct_move;
  logic signed [13:0] correct_codes;
  logic signed [14:0] h_corrected;

  assign correct_start = (hop_up || hop_down) && state == S_PLL && lock;
  assign correct_stop  = hop_up || hop_down || state != S_PLL || frozen || search_again;
  assign correct_end   = correcting && !correct_stop && correct_timer == 10'd1;
  assign correct_move  = $signed({2'b0, correct_mid}) * 18'sd2 - $signed({2'b0, correct_mark})
                         - $signed({2'b0, integ[39:24]});
  assign correct_codes = 14'((correct_move + 18'sd8) >>> 4);
  assign h_corrected   = $signed({3'b0, h_bank[correct_boundary]})
                         + 15'(correct_up ? -correct_codes : correct_codes);

  assign h = h_bank[band == 5'd31 ? 5'd30 : band];

  // WINDOW MEASUREMENTS
  // Calibration measures six codes in one window: fine 64 and 192 on the chosen band c, and fine 128
  // on each of the bands c-1, c-2, c+1 and c+2 that exist. The window runs 16 rounds, each giving
  // every code one 16-cycle sub-window after two settling edges, so a slow supply or temperature
  // move falls on every code alike and H sees the supply that K sees. A round is added to the sums
  // only when it ends. A sub-window slower than the first of its code by more than the droop
  // detector's threshold drops the round, and fine 64 is measured until the supply returns, so a
  // droop costs only its own length. The first sub-window back may hold the droop's end and is
  // dropped too. One faster than the first of its code means the first round ran in a droop, and
  // a step that lasts twice hold_cycles edges is a new supply, so both restart the whole window.
  logic [31:0]        window_advance;
  logic               window_start, window_end;
  logic [4:0]         probe;
  logic               probe_fast;
  logic               first_round, last_code, step_seen, pause, pause_over;
  logic [15:0]        sub_advance;
  logic signed [16:0] sub_change;
  logic [13:0]        step_limit;
  logic [2:0]         code_next;

  assign window_start   = timer == SUB_WINDOW + 9'd1 && !frozen;
  assign window_end     = timer == 9'd1 && !frozen;
  assign window_advance = v80 - mark;
  assign probe          = band_search | (5'd1 << search_bit);
  assign probe_fast     = window_advance >= 32'(fcw) * 32'd80;

  assign sub_advance  = 16'(window_advance);
  assign first_round  = sub == 4'd0;
  assign sub_change   = $signed({1'b0, sub_advance}) - $signed({1'b0, code_base[window]});
  assign step_limit   = 14'((32'(fcw) * 32'd80 * 32'(hold_ratio)) >> 12);
  assign step_seen    = !first_round && (sub_change > $signed({3'b0, step_limit})
                                         || sub_change < -$signed({3'b0, step_limit}));
  assign pause_over   = pausing && pause_edges >= {hold_cycles, 1'b0};
  assign pause        = step_seen && !pause_over && (pausing || sub_change < 0);
  assign code_next    = code_after(window, band_chosen);
  assign last_code    = code_next == 3'd0;

  // Codes of the window: 0 is fine 64 and 1 fine 192 on band c, 2 to 5 are the slots 1 to 4.
  function automatic logic [2:0] code_after(input logic [2:0] from, input logic [4:0] chosen);
    logic [2:0] found;
    found = 3'd0;
    for (int index = 5; index >= 1; index--)
      if (3'(index) > from && (index == 1 || slot_valid(3'(index - 1), chosen)))
        found = 3'(index);
    return found;
  endfunction

  function automatic logic [4:0] code_band(input logic [2:0] code, input logic [4:0] chosen);
    return code < 3'd2 ? chosen : slot_band(code - 3'd1, chosen);
  endfunction

  // A code's sum with the round that ends now
  function automatic logic [19:0] code_total(input logic [2:0] code, input logic [2:0] current,
                                             input logic [19:0] stored, input logic [15:0] in_round,
                                             input logic [15:0] latest);
    return stored + 20'(code == current ? latest : in_round);
  endfunction

  // Neighbouring bands: slot 1 is band c-1, 2 is c-2, 3 is c+1 and 4 is c+2 around the chosen band c.
  function automatic logic slot_valid(input logic [2:0] slot_index, input logic [4:0] chosen);
    case (slot_index)
      3'd1: return chosen >= 5'd1;
      3'd2: return chosen >= 5'd2;
      3'd3: return chosen <= 5'd30;
      3'd4: return chosen <= 5'd29;
      default: return 1'b0;
    endcase
  endfunction

  function automatic logic [2:0] slot_after(input logic [2:0] from, input logic [4:0] chosen);
    logic [2:0] found;
    found = 3'd0;
    for (int index = 4; index >= 1; index--)
      if (3'(index) > from && slot_valid(3'(index), chosen))
        found = 3'(index);
    return found;
  endfunction

  function automatic logic [4:0] slot_band(input logic [2:0] slot_index, input logic [4:0] chosen);
    case (slot_index)
      3'd1: return chosen - 5'd1;
      3'd2: return chosen - 5'd2;
      3'd3: return chosen + 5'd1;
      default: return chosen + 5'd2;
    endcase
  endfunction

  // The boundary between a slot's band and the next band toward c
  function automatic logic [4:0] slot_boundary(input logic [2:0] slot_index, input logic [4:0] chosen);
    case (slot_index)
      3'd1: return chosen - 5'd1;
      3'd2: return chosen - 5'd2;
      3'd3: return chosen;
      default: return chosen + 5'd1;
    endcase
  endfunction

  // NORMALISATION
  // The products for K and H come from a shift-and-add multiplier, 20 edges a product, and one
  // restoring divider serves every quotient, one bit per edge.
  logic [17:0] target;       // tenths over 256 cycles at FCW
  logic [47:0] numerator, divide_result, multiplicand_start, accumulated;
  logic [19:0] multiplier_start;
  logic [35:0] denominator;
  logic [36:0] remainder_shifted;
  logic signed [37:0] h_balance, fine_balance;
  logic [17:0] d_now;
  logic        g_wrong;
  logic [12:0] g_size;
  logic signed [13:0] h_measured;
  logic [37:0] h_size, fine_size;
  logic        products_needed;

  assign target         = 18'(32'(fcw) * 32'd160);
  assign d_now          = d_slot[2'(slot - 3'd1)];
  assign h_balance      = $signed({2'b0, product_cross}) * 38'sd2 - $signed({2'b0, product_mixed});
  assign fine_balance   = $signed({20'b0, d64}) + $signed({20'b0, d192}) - 38'sd2 * $signed({20'b0, target});
  assign h_size         = h_balance < 0 ? 38'(-h_balance) : 38'(h_balance);
  assign fine_size      = fine_balance < 0 ? 38'(-fine_balance) : 38'(fine_balance);

  // Each slot's quotient is the distance G of its band from band c in fine codes. The H of a boundary
  // is the step in G between its two bands, and a G of the wrong sign counts as 0.
  assign g_wrong    = slot <= 3'd2 ? h_balance > 0 : h_balance < 0;
  assign g_size     = g_wrong ? 13'd0 : divide_result > 48'(G_MAX) ? G_MAX : divide_result[12:0];
  assign h_measured = $signed({1'b0, g_size}) - ((slot == 3'd1 || slot == 3'd3) ? 14'sd0 : $signed({1'b0, g_last}));

  // Products: K needs T^2 (D64 - D192) and D64 D192, H needs D64 D192, Dn (D64 + D192) and Dn (D64 - D192).
  assign products_needed = divide_step == 6'd0 && divide_index <= 3'd1 && product_index != 2'd3;
  assign accumulated     = accumulator + (multiplier_bits[0] ? multiplicand : 48'd0);

  always_comb begin
    multiplicand_start = 48'(d64);
    multiplier_start   = 20'(d192);
    case ({divide_index[0], product_index})
      3'b000: begin
        multiplicand_start = 48'(target);
        multiplier_start   = 20'(target);
      end
      3'b001: begin
        multiplicand_start = 48'(target_squared);
        multiplier_start   = 20'(16'(d64 - d192));
      end
      3'b101: begin
        multiplicand_start = 48'(d_now);
        multiplier_start   = 20'(19'(d64) + 19'(d192));
      end
      3'b110: begin
        multiplicand_start = 48'(d_now);
        multiplier_start   = 20'(18'(d64 - d192));
      end
      default: ;
    endcase
  end

  always_comb begin
    numerator   = '0;
    denominator = 36'(k);
    case (divide_index)
      3'd0: begin
        numerator   = product_numerator;
        denominator = product_denominator;
      end
      3'd1: begin
        numerator   = 48'(h_size) << 10;
        denominator = product_denominator;
      end
      3'd2: begin
        numerator   = 48'(fine_size) << 6;
        denominator = 36'(d64 - d192);
      end
      3'd3: numerator = 48'(alpha_normal) << 16;
      3'd4: numerator = 48'(rho_normal) << 16;
      3'd5: numerator = 48'(alpha_fast) << 16;
      3'd6: numerator = 48'(rho_fast) << 16;
      default: numerator = 48'(rho_adaptive) << 13;
    endcase
  end

  assign remainder_shifted = {remainder, quotient[47]};
  assign divide_result     = quotient;

  // Saturating narrow copies of the quotient
  function automatic logic [31:0] clip32(input logic [47:0] value);
    return value > 48'hFFFF_FFFF ? 32'hFFFF_FFFF : value[31:0];
  endfunction

  // Start codes from the measured windows, moved to the neighbouring band when that puts the
  // fine code nearer to its centre
  logic signed [9:0] fine_offset, fine_start;
  logic [7:0]        h_up_codes, h_down_codes;
  logic              fine_low, fine_high, start_fail;

  assign fine_offset   = divide_result > 48'd383 ? 10'sd383 : $signed(10'(divide_result));
  assign fine_start    = fine_balance < 0 ? 10'sd128 - fine_offset : 10'sd128 + fine_offset;
  assign h_up_codes    = 8'((13'(h_bank[band_chosen == 5'd31 ? 5'd30 : band_chosen]) + 13'd8) >> 4);
  assign h_down_codes  = 8'((13'(h_bank[band_chosen == 5'd0 ? 5'd0 : band_chosen - 5'd1]) + 13'd8) >> 4);
  assign fine_low      = fine_start < 10'sd128 - $signed({3'b0, h_down_codes[7:1]});
  assign fine_high     = fine_start > 10'sd128 + $signed({3'b0, h_up_codes[7:1]});
  assign start_fail    = (fine_start < 0 && band_chosen == 5'd0) || (fine_start > 10'sd255 && band_chosen == 5'd31);

  // LOCK DETECTION
  logic [15:0] e_size;
  logic        in_band, out_of_band, adaptive_inside, adaptive_outside;

  assign e_size           = e_sat < 0 ? 16'(-e_sat) : 16'(e_sat);
  assign in_band           = e_size < 16'(lock_threshold);
  assign out_of_band          = e_size > 16'(loss_threshold);
  assign adaptive_inside  = slip8_size <= adaptive_limit;
  assign adaptive_outside = !adaptive_inside;

  // NEXT CODES
  always_comb begin
    band_next = band;
    fine_next = fine;
    // The search starts from band 16, fine 128 whatever codes a preset start held.
    if (search_again) begin
      band_next = 5'd16;
      fine_next = 8'd128;
    end else if (state == S_INIT && preset_start) begin
      band_next = preset_band;
      fine_next = preset_fine;
    end else if (loop_running) begin
      band_next = hop_up ? band + 5'd1 : hop_down ? band - 5'd1 : band;
      fine_next = fine_tracked;
    end else if (state == S_SEARCH && window_end) begin
      band_next = search_bit == 3'd0 ? (probe_fast ? probe : band_search)
                                     : (probe_fast ? probe : band_search) | (5'd1 << (search_bit - 3'd1));
      fine_next = search_bit == 3'd0 ? 8'd64 : 8'd128;
    end else if (state == S_MEASURE && window_end) begin
      band_next = band_chosen;
      if (step_seen || pausing || (last_code && sub != ROUND_LAST)) begin
        fine_next = 8'd64;
      end else if (!last_code) begin
        band_next = code_band(code_next, band_chosen);
        fine_next = code_next == 3'd1 ? 8'd192 : 8'd128;
      end else begin
        fine_next = 8'd128;
      end
    end else if (state == S_DIVIDE && divide_index == 3'd2 && divide_step == DIVIDE_DONE && !frozen) begin
      band_next = (fine_high && band_chosen < 5'd31) ? band_chosen + 5'd1
                : (fine_low && band_chosen > 5'd0) ? band_chosen - 5'd1 : band_chosen;
      fine_next = start_code(fine_start, fine_high && band_chosen < 5'd31 ? h_up_codes : h_down_codes,
                             fine_high && band_chosen < 5'd31,
                             fine_low && band_chosen > 5'd0);
    end
  end

  function automatic logic [7:0] start_code(input logic signed [9:0] code, input logic [7:0] step,
                                            input logic up, input logic down);
    logic signed [10:0] moved;
    moved = 11'(code) - (up ? $signed({3'b0, step}) : 11'sd0) + (down ? $signed({3'b0, step}) : 11'sd0);
    return moved < 0 ? 8'd0 : moved > 11'sd255 ? 8'd255 : moved[7:0];
  endfunction

  // FREEZE
  // The watchdog's flag sets frozen asynchronously, so the first CKR edge after REF returns is already
  // frozen, and only the release synchronised into CKR clears it. The flag has been high for several
  // wdclk edges when CKR returns, so that edge sees a settled value.
  // Reset and the flag share one asynchronous load, since the flow maps a single one.
  /* verilator lint_off SYNCASYNCNET */
  logic freeze_load;

  assign freeze_load = ref_lost || !rst_n;

  always_ff @(posedge ckr or posedge freeze_load) begin
    if (freeze_load)
      frozen <= rst_n;
    else if (released)
      frozen <= 1'b0;
  end

  /* verilator lint_on SYNCASYNCNET */

  // SEQUENCER AND LOOP REGISTERS
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_INIT;
      n            <= '0;
      r80          <= '0;
      sd_acc       <= '0;
      e80          <= '0;
      F            <= '0;
      m            <= '0;
      c_ref        <= '0;
      band         <= START_BAND;
      fine         <= START_FINE;
      integ        <= {START_FINE, 32'b0};
      acquired     <= 1'b0;
      timer        <= '0;
      mark         <= '0;
      band_search  <= '0;
      search_bit   <= 3'd4;
      window       <= '0;
      sub          <= '0;
      for (int i = 0; i < 6; i++) begin
        code_sum[i]      <= '0;
        code_base[i]     <= '0;
        round_advance[i] <= '0;
      end
      pausing      <= 1'b0;
      pause_edges  <= '0;
      d64          <= '0;
      d192         <= '0;
      for (int i = 0; i < 4; i++)
        d_slot[i] <= '0;
      slot         <= '0;
      g_last       <= '0;
      band_chosen  <= '0;
      divide_index <= '0;
      divide_step  <= '0;
      quotient     <= '0;
      remainder    <= '0;
      divisor      <= '0;
      product_index   <= '0;
      product_count   <= '0;
      accumulator     <= '0;
      multiplicand    <= '0;
      multiplier_bits <= '0;
      target_squared  <= '0;
      product_cross           <= '0;
      product_mixed           <= '0;
      product_denominator <= '0;
      product_numerator   <= '0;
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
      cal_fail     <= 1'b0;
      lock_run     <= '0;
      loss_run     <= '0;
      adaptive_run <= '0;
      for (int i = 0; i < 16; i++)
        df_history[i] <= '0;
      slip8        <= '0;
      slip8_before <= '0;
      holding      <= 1'b0;
      saved_valid  <= 1'b0;
      hold_timer   <= '0;
      hold_base    <= '0;
      integ_saved  <= '0;
      e_average    <= '0;
      lost_seen    <= '0;
      lock_at_stop <= 1'b0;
      stuck_run    <= '0;
      for (int i = 0; i < 31; i++)
        h_bank[i] <= H_RESET;
      h_valid      <= '1;
      hop_wait     <= '0;
      correcting   <= 1'b0;
      correct_up   <= 1'b0;
      correct_timer    <= '0;
      correct_boundary <= '0;
      correct_mark     <= '0;
      correct_mid      <= '0;
      k            <= K_RESET;
      kp_normal    <= KP_NORMAL_RESET;
      ki_normal    <= KI_NORMAL_RESET;
      kp_fast      <= KP_FAST_RESET;
      ki_fast      <= KI_FAST_RESET;
      ka           <= KA_RESET;
    end else begin
      // read-out and phase, every edge
      F     <= F_now;
      m     <= m_now;
      c_ref <= c_ref_now;
      n     <= n_new;
      r80   <= r80_new;
      e80   <= e_sat;
      band  <= band_next;
      fine  <= fine_next;

      df_history[0] <= df;
      for (int i = 1; i < 16; i++)
        df_history[i] <= df_history[i - 1];
      slip8        <= slip8_new;
      slip8_before <= slip8_before_new;
      lost_seen    <= ref_lost_sync;

      if (timer != 9'd0 && !frozen)
        timer <= timer - 9'd1;
      if (window_start)
        mark <= v80;

      // loop state
      if (loop_running) begin
        integ  <= integ_tracked;
        sd_acc <= sd_sum[15:0];
        if (saved_valid)
          integ_saved <= saved_tracked;
      end
      if (pi_active && !frozen)
        e_average <= e_average_new;

      // H OF EACH BOUNDARY
      if (!frozen)
        lock_at_stop <= lock;
      stuck_run <= stuck_now ? (stuck_run[8] ? stuck_run : stuck_run + 9'd1) : 9'd0;
      if (hop_up || hop_down) begin
        hop_wait                <= HOP_SPACING;
        h_bank[hop_boundary]    <= h_hop;
        h_valid[hop_boundary]   <= 1'b1;
      end else if (hop_wait != 6'd0) begin
        hop_wait <= hop_wait - 6'd1;
      end
      if (correct_start) begin
        correcting       <= 1'b1;
        correct_timer    <= CORRECT_WINDOW;
        correct_boundary <= hop_boundary;
        correct_up       <= hop_up;
        correct_mark     <= integ_tracked[39:24];
      end else if (correct_stop || correct_end) begin
        correcting <= 1'b0;
      end else if (correcting) begin
        correct_timer <= correct_timer - 10'd1;
        if (correct_timer == CORRECT_MID)
          correct_mid <= integ[39:24];
      end
      if (correct_end)
        h_bank[correct_boundary] <= h_corrected < 0 ? 12'd0 : h_corrected > $signed({3'b0, H_MAX}) ? H_MAX
                                    : h_corrected[11:0];

      if (!pausing || state != S_MEASURE)
        pause_edges <= '0;
      else if (!frozen && pause_edges != 13'h1FFF)
        pause_edges <= pause_edges + 13'd1;

      // SEQUENCE
      if (!frozen)
      case (state)
        S_INIT: begin
          acquired <= preset_start;
          if (preset_start) begin
            state <= S_PLL;
          end else begin
            state       <= S_SEARCH;
            band_search <= '0;
            search_bit  <= 3'd4;
            timer       <= SEARCH_WINDOW + SETTLE;
          end
        end

        S_SEARCH:
          if (window_end) begin
            if (probe_fast)
              band_search <= probe;
            if (search_bit == 3'd0) begin
              state       <= S_MEASURE;
              band_chosen <= probe_fast ? probe : band_search;
              window      <= '0;
              sub         <= '0;
              pausing     <= 1'b0;
              for (int i = 0; i < 6; i++) begin
                code_sum[i]      <= '0;
                round_advance[i] <= '0;
              end
              timer       <= SUB_WINDOW + SETTLE;
            end else begin
              search_bit <= search_bit - 3'd1;
              timer      <= SEARCH_WINDOW + SETTLE;
            end
          end

        S_MEASURE:
          if (window_end) begin
            timer  <= SUB_WINDOW + SETTLE;
            window <= '0;
            if (pause || step_seen || pausing) begin
              pausing <= pause;
              for (int i = 0; i < 6; i++)
                round_advance[i] <= '0;
              if (step_seen && !pause) begin
                sub <= '0;
                for (int i = 0; i < 6; i++)
                  code_sum[i] <= '0;
              end
            end else begin
              round_advance[window] <= sub_advance;
              if (first_round)
                code_base[window] <= sub_advance;
              if (!last_code) begin
                window <= code_next;
              end else begin
                for (int i = 0; i < 6; i++) begin
                  code_sum[i]      <= code_total(3'(i), window, code_sum[i], round_advance[i], sub_advance);
                  round_advance[i] <= '0;
                end
                if (sub != ROUND_LAST) begin
                  sub <= sub + 4'd1;
                end else begin
                  d64  <= 18'(code_total(3'd0, window, code_sum[0], round_advance[0], sub_advance) >> 3);
                  d192 <= 18'(code_total(3'd1, window, code_sum[1], round_advance[1], sub_advance) >> 3);
                  for (int i = 0; i < 4; i++)
                    d_slot[i] <= 18'(code_total(3'(i + 2), window, code_sum[i + 2], round_advance[i + 2],
                                                sub_advance) >> 3);
                  state         <= S_DIVIDE;
                  divide_index  <= '0;
                  divide_step   <= '0;
                  product_index <= '0;
                  product_count <= '0;
                  slot          <= slot_after(3'd0, band_chosen);
                  h_valid       <= '0;
                end
              end
            end
          end

        S_DIVIDE:
          if (products_needed) begin
            if (product_count == 5'd0) begin
              accumulator     <= '0;
              multiplicand    <= multiplicand_start;
              multiplier_bits <= multiplier_start;
              product_count   <= PRODUCT_STEPS;
            end else begin
              accumulator     <= accumulated;
              multiplicand    <= multiplicand << 1;
              multiplier_bits <= multiplier_bits >> 1;
              product_count   <= product_count - 5'd1;
              if (product_count == 5'd1) begin
                product_index <= product_index + 2'd1;
                case ({divide_index[0], product_index})
                  3'b000: target_squared <= accumulated[31:0];
                  3'b001: product_numerator <= accumulated;
                  3'b100: product_cross <= accumulated[35:0];
                  3'b101: product_mixed <= accumulated[35:0];
                  default: product_denominator <= accumulated[35:0];
                endcase
              end
            end
          end else if (divide_step == 6'd0) begin
            quotient      <= numerator;
            remainder     <= '0;
            divisor       <= denominator;
            divide_step   <= 6'd1;
            product_index <= '0;
            if (divide_index == 3'd0 && d64 <= d192) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end
          end else if (divide_step <= DIVIDE_STEPS) begin
            quotient    <= {quotient[46:0], remainder_shifted >= {1'b0, divisor}};
            remainder   <= remainder_shifted >= {1'b0, divisor} ? 36'(remainder_shifted - {1'b0, divisor})
                                                              : 36'(remainder_shifted);
            divide_step <= divide_step + 6'd1;
          end else begin
            divide_step  <= '0;
            divide_index <= divide_index + 3'd1;
            case (divide_index)
              3'd0: k <= divide_result > 48'hFFFF ? 16'hFFFF : divide_result[15:0];
              3'd1: begin
                h_bank[slot_boundary(slot, band_chosen)]  <= h_measured < 0 ? 12'd0
                                                           : h_measured > $signed({2'b0, H_MAX}) ? H_MAX
                                                           : h_measured[11:0];
                h_valid[slot_boundary(slot, band_chosen)] <= 1'b1;
                g_last <= g_size;
                if (slot_after(slot, band_chosen) != 3'd0) begin
                  slot         <= slot_after(slot, band_chosen);
                  divide_index <= 3'd1;
                end
              end
              3'd2:
                if (start_fail) begin
                  state    <= S_FAIL;
                  cal_fail <= 1'b1;
                end else begin
                  integ <= {fine_next, 32'b0};
                end
              3'd3: kp_normal <= clip32(divide_result);
              3'd4: ki_normal <= clip32(divide_result);
              3'd5: kp_fast <= clip32(divide_result);
              3'd6: ki_fast <= clip32(divide_result);
              default: begin
                ka    <= clip32(divide_result);
                state <= S_ALIGN;
              end
            endcase
          end

        S_ALIGN: begin
          state <= acquired ? S_PLL : S_ACQUIRE;
          timer <= 9'(ACQUIRE_CYCLES);
        end

        S_ACQUIRE:
          if (timer == 9'd1) begin
            state    <= S_ALIGN;
            acquired <= 1'b1;
          end

        S_PLL:
          if (lock && adaptive)
            state <= S_ADAPTIVE;

        S_ADAPTIVE:
          if (!adaptive)
            state <= S_ALIGN;

        default: ;
      endcase

      // LOCK AND LOSS OF LOCK
      if (state == S_PLL) begin
        lock_run <= in_band ? (lock_run == 8'hFF ? lock_run : lock_run + 8'd1) : 8'd0;
        loss_run <= out_of_band ? (loss_run == 4'hF ? loss_run : loss_run + 4'd1) : 4'd0;
        if (in_band && lock_run + 8'd1 >= lock_count)
          lock <= 1'b1;
        if ((out_of_band && loss_run + 4'd1 >= loss_count) || saturated) begin
          lock         <= 1'b0;
          loss_of_lock <= 1'b1;
          lock_run     <= '0;
        end
      end else if (state == S_ADAPTIVE) begin
        lock_run     <= adaptive_inside ? (lock_run == 8'hFF ? lock_run : lock_run + 8'd1) : 8'd0;
        adaptive_run <= adaptive_outside ? (adaptive_run == 12'hFFF ? adaptive_run : adaptive_run + 12'd1) : 12'd0;
        if (adaptive_inside && lock_run + 8'd1 >= lock_count)
          lock <= 1'b1;
        if ((adaptive_outside && adaptive_run + 12'd1 >= adaptive_loss_cycles) || saturated) begin
          lock         <= 1'b0;
          loss_of_lock <= 1'b1;
        end
      end else begin
        lock_run     <= '0;
        loss_run     <= '0;
        adaptive_run <= '0;
      end

      // ADAPTIVE HOLD
      if (state != S_ADAPTIVE) begin
        holding     <= 1'b0;
        saved_valid <= 1'b0;
      end else if (hold_start) begin
        holding     <= 1'b1;
        saved_valid <= 1'b1;
        integ_saved <= integ;
        hold_base   <= slip8_before_new;
        hold_timer  <= hold_cycles;
      end else if (fell_back || recovered) begin
        holding     <= 1'b0;
        saved_valid <= 1'b0;
      end else if (timed_out) begin
        holding <= 1'b0;
      end else if (holding) begin
        hold_timer <= hold_timer - 12'd1;
      end

      // REFERENCE LOSS
      // The watchdog has already dropped lock at the outputs. While frozen the codes, the integrator
      // and the sequencer hold what they had when CKR stopped, and the release aligns R again or
      // starts the search again.
      if (ref_lost_sync || frozen) begin
        lock         <= 1'b0;
        loss_of_lock <= 1'b1;
        lock_run     <= '0;
      end
      if (realign)
        state <= S_ALIGN;

      // REGISTER WRITES
      if (clear_status)
        loss_of_lock <= 1'b0;
      if (write_now)
        case (write_address)
          A_K:         k <= write_data[15:0];
          A_H: begin
            for (int i = 0; i < 31; i++)
              h_bank[i] <= write_data[11:0];
            h_valid <= '1;
          end
          A_KP_NORMAL: kp_normal <= write_data;
          A_KI_NORMAL: ki_normal <= write_data;
          A_KP_FAST:   kp_fast <= write_data;
          A_KI_FAST:   ki_fast <= write_data;
          A_KA:        ka <= write_data;
          default: ;
        endcase

      // An accepted FCW write, a stuck loop, or a lost reference outside lock starts the search again.
      if (search_again) begin
        state       <= S_SEARCH;
        band_search <= '0;
        search_bit  <= 3'd4;
        timer       <= SEARCH_WINDOW + SETTLE;
        acquired    <= 1'b0;
      end
      if (restart) begin
        integ        <= {START_FINE, 32'b0};
        sd_acc       <= '0;
        lock         <= 1'b0;
        loss_of_lock <= 1'b0;
        cal_fail     <= 1'b0;
      end
    end
  end

endmodule
