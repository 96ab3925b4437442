// Loop logic of the Kayra ADPLL, clocked by CKR.
module kayra_logic #(
  parameter int M0 = 1
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic [10:0]        o,
  input  logic [8:0]         fcw,
  input  logic               gain_select,
  input  logic [17:0]        kp_normal,
  input  logic [17:0]        ki_normal,
  input  logic [17:0]        kp_10mhz,
  input  logic [17:0]        ki_10mhz,
  input  logic [4:0]         preset_band,
  input  logic [7:0]         preset_fine,
  input  logic signed [15:0] preset_phase,
  output logic [30:0]        b,
  output logic [11:0]        f,
  output logic [7:0]         fine,
  output logic [4:0]         band,
  output logic signed [15:0] e80,
  output logic [3:0]         F,
  output logic [2:0]         m,
  output logic [4:0]         c_ref
);

  logic [1:0] reset_sync;
  logic       core_rst_n;
  logic [4:0] band_next;
  logic [7:0] fine_next;

  // RESET RELEASE ON CKR
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign core_rst_n = reset_sync[1];

  // LOOP
  kayra_loop #(.M0(M0)) loop (
    .ckr          (ckr),
    .rst_n        (core_rst_n),
    .o            (o),
    .fcw          (fcw),
    .gain_select  (gain_select),
    .kp_normal    (kp_normal),
    .ki_normal    (ki_normal),
    .kp_10mhz     (kp_10mhz),
    .ki_10mhz     (ki_10mhz),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .preset_phase (preset_phase),
    .band_next    (band_next),
    .fine_next    (fine_next),
    .band         (band),
    .fine         (fine),
    .e80          (e80),
    .F            (F),
    .m            (m),
    .c_ref        (c_ref)
  );

  // BANK LINES
  kayra_codes codes (
    .ckr         (ckr),
    .rst_n       (core_rst_n),
    .band_next   (band_next),
    .fine_next   (fine_next),
    .preset_band (preset_band),
    .preset_fine (preset_fine),
    .b           (b),
    .f           (f)
  );

endmodule
