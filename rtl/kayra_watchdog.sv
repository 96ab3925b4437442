// Reference-loss watchdog clocked by wdclk, the ring divided by 32.
module kayra_watchdog #(
  parameter logic [2:0] STALL_EDGES = 3'd4
) (
  input  logic       wdclk,
  input  logic       rst_n,
  input  logic [2:0] ckr_gray,     // Gray count of CKR edges
  output logic       ref_lost
);

  logic [1:0] reset_sync;
  logic [2:0] gray_meta, gray_sync, gray_last;
  logic [2:0] stalled;

  // RESET RELEASE ON WDCLK
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge wdclk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  /* verilator lint_on SYNCASYNCNET */

  // CKR ACTIVITY
  // wdclk runs at FCW/32 of the reference, so a running CKR moves the Gray count by 1.6 to 3.2
  // edges between samples and never by a multiple of 8.
  always_ff @(posedge wdclk or negedge reset_sync[1]) begin
    if (!reset_sync[1]) begin
      gray_meta <= '0;
      gray_sync <= '0;
      gray_last <= '0;
      stalled   <= '0;
      ref_lost  <= 1'b0;
    end else begin
      gray_meta <= ckr_gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      if (gray_sync != gray_last) begin
        stalled  <= '0;
        ref_lost <= 1'b0;
      end else if (stalled != STALL_EDGES) begin
        stalled <= stalled + 3'd1;
      end else begin
        ref_lost <= 1'b1;
      end
    end
  end

endmodule
