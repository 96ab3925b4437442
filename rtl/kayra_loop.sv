// Reference accumulator, phase error, PI filter and sigma-delta fine code.
module kayra_loop #(
  parameter int M0 = 1
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic [10:0]        o,
  input  logic [8:0]         fcw,            // FCW, 4 fractional bits
  input  logic               gain_select,    // 1 selects the 10 MHz setting
  input  logic [17:0]        kp_normal,      // 14 fractional bits, fine LSB per 1/80 UI
  input  logic [17:0]        ki_normal,
  input  logic [17:0]        kp_10mhz,
  input  logic [17:0]        ki_10mhz,
  input  logic [4:0]         preset_band,
  input  logic [7:0]         preset_fine,
  input  logic signed [15:0] preset_phase,   // 1/80 UI
  output logic [4:0]         band_next,
  output logic [7:0]         fine_next,
  output logic [4:0]         band,
  output logic [7:0]         fine,
  output logic signed [15:0] e80,
  output logic [3:0]         F,
  output logic [2:0]         m,
  output logic [4:0]         c_ref
);

  localparam int FRAC = 14;
  localparam logic signed [31:0] E_LIMIT = 32'sd10160;   // 127 UI
  localparam logic signed [31:0] LOCK_OFFSET = 32'sd4;   // 0.05 UI
  localparam logic signed [36:0] I_MAX = 37'sd4194303;   // 255 + 16383/16384

  typedef enum logic [1:0] {IDLE, ARMED, RUN} stage_t;

  stage_t       stage;
  logic [31:0]  n;                  // N
  logic [31:0]  r80;                // R, 1/80 UI
  logic [21:0]  integ;              // I, 14 fractional bits
  logic [13:0]  sd_acc;

  logic [3:0]   F_now;
  logic [2:0]   m_now;
  logic [4:0]   c_ref_now;
  logic [31:0]  n_unwrap, n_new, v80, r80_new, e_raw;
  logic signed [15:0] e_sat;
  logic [17:0]  kp, ki;
  logic signed [36:0] p_term, i_term, integ_sum, integ_new, fine_real;
  logic [14:0]  sd_sum;
  logic signed [23:0] fine_sum;
  logic [7:0]   fine_pi;

  // READ-OUT
  kayra_readout #(.M0(M0)) readout (
    .o       (o),
    .n_last  (n),
    .fcw_int (fcw[8:4]),
    .F       (F_now),
    .m       (m_now),
    .c_ref   (c_ref_now),
    .n_next  (n_unwrap)
  );

  // PHASE ERROR
  // On the aligning edge N restarts from the count and R is set so that e equals the preset phase.
  assign n_new   = (stage == RUN) ? n_unwrap : 32'(c_ref_now);
  assign v80     = n_new * 32'd80 + 32'(F_now) * 32'd8;
  assign r80_new = (stage == RUN) ? r80 + 32'(fcw) * 32'd5
                                  : v80 + LOCK_OFFSET + 32'(preset_phase);
  assign e_raw   = r80_new - v80 - LOCK_OFFSET;

  always_comb begin
    if ($signed(e_raw) > E_LIMIT)
      e_sat = 16'(E_LIMIT);
    else if ($signed(e_raw) < -E_LIMIT)
      e_sat = 16'(-E_LIMIT);
    else
      e_sat = 16'(e_raw);
  end

  // PI FILTER
  // A positive error must raise the frequency, which is a lower fine code.
  assign kp        = gain_select ? kp_10mhz : kp_normal;
  assign ki        = gain_select ? ki_10mhz : ki_normal;
  assign p_term    = 37'($signed({1'b0, kp}) * e_sat);
  assign i_term    = 37'($signed({1'b0, ki}) * e_sat);
  assign integ_sum = $signed({15'b0, integ}) - i_term;

  always_comb begin
    if (integ_sum < 0)
      integ_new = '0;
    else if (integ_sum > I_MAX)
      integ_new = I_MAX;
    else
      integ_new = integ_sum;
  end

  assign fine_real = integ_new - p_term;

  // SIGMA-DELTA ON THE LEAST BIT
  assign sd_sum   = {1'b0, sd_acc} + {1'b0, fine_real[FRAC-1:0]};
  assign fine_sum = 24'(fine_real >>> FRAC) + 24'(sd_sum[FRAC]);

  assign fine_pi = (fine_sum < 0) ? 8'd0 : (fine_sum > 24'sd255) ? 8'd255 : fine_sum[7:0];

  assign fine_next = (stage == RUN) ? fine_pi : fine;
  // Band follows its preset until drift tracking is added.
  assign band_next = preset_band;

  // REGISTERS
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      stage  <= IDLE;
      n      <= '0;
      r80    <= '0;
      sd_acc <= '0;
      e80    <= '0;
      F      <= '0;
      m      <= '0;
      c_ref  <= '0;
    end else begin
      F     <= F_now;
      m     <= m_now;
      c_ref <= c_ref_now;
      case (stage)
        IDLE:
          stage <= ARMED;
        ARMED: begin
          stage <= RUN;
          n     <= n_new;
          r80   <= r80_new;
          e80   <= e_sat;
        end
        default: begin
          n      <= n_new;
          r80    <= r80_new;
          e80    <= e_sat;
          sd_acc <= sd_sum[FRAC-1:0];
        end
      endcase
    end
  end

  // Reset loads the preset codes, which come from quasi-static registers.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      band  <= preset_band;
      fine  <= preset_fine;
      integ <= {preset_fine, 14'b0};
    end else begin
      band <= band_next;
      fine <= fine_next;
      if (stage == RUN)
        integ <= integ_new[21:0];
    end
  end

endmodule
