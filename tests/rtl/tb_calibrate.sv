`timescale 1ps/1ps
// Cold start, FCW writes, drift tracking, adaptive mode, the watchdog and a calibration failure,
// closed around a behavioural ring.
module tb_calibrate;

  `include "tb_common.svh"

  localparam int PERIOD = 4000;

  logic ckr = 1'b0;
  bit   ckr_run = 1'b1;

  // A stopped CKR finishes its high phase and stays low.
  always #(PERIOD / 2) if (ckr_run || ckr) ckr = ~ckr;

  tb_rig #(.START(1'b0), .FCW(9'd256)) rig (.ckr(ckr));

  localparam int S_SEARCH = 1;
  localparam int S_PLL = 6;
  localparam int S_ADAPTIVE = 7;
  localparam int S_FAIL = 8;

  int     state_edges [9];
  int     edge_count, worst, hops, start_band, held;
  longint saved, integ_before;
  real    slip_before;

  task automatic edges(input int count);
    repeat (count) @(posedge ckr);
    #200;
  endtask

  // Run until lock or a limit, counting the edges spent in each state.
  task automatic run_to_lock(input int limit);
    for (int i = 0; i < 9; i++)
      state_edges[i] = 0;
    edge_count = 0;
    while (!rig.lock && edge_count < limit) begin
      edges(1);
      edge_count++;
      state_edges[rig.dut.loop.state]++;
    end
  endtask

  // K at FCW and H of the ring stand-in, in the register formats.
  function automatic int true_k(input real fcw);
    return int'(fcw * fcw * rig.ring_a_fine / 4000.0 * 327680.0 + 0.5);
  endfunction

  function automatic int true_h();
    return int'(rig.ring_a_band / rig.ring_a_fine * 16.0 + 0.5);
  endfunction

  task automatic check_calibration(input string what, input real fcw);
    int k, h;
    k = rig.dut.loop.k;
    h = rig.dut.loop.h;
    check({what, ": locked"}, rig.lock, 1);
    check({what, ": K within 1%"}, 100 * (k - true_k(fcw)) / true_k(fcw), 0);
    check({what, ": H within one code"}, (h - true_h()) / 16, 0);
    check({what, ": KP normal = alpha / K"}, rig.dut.loop.kp_normal, (48'(22'd65648) << 16) / 48'(k));
    check({what, ": KI normal = rho / K"}, rig.dut.loop.ki_normal, (48'(22'd1027) << 16) / 48'(k));
    check({what, ": KP fast = alpha / K"}, rig.dut.loop.kp_fast, (48'(22'd152322) << 16) / 48'(k));
    check({what, ": KI fast = rho / K"}, rig.dut.loop.ki_fast, (48'(22'd5532) << 16) / 48'(k));
    check({what, ": adaptive gain = rho / K"}, rig.dut.loop.ka, (48'(28'd10737) << 13) / 48'(k));
    check({what, ": fine code near its centre"}, rig.dut.loop.fine > 40 && rig.dut.loop.fine < 216, 1);
  endtask

  task automatic report(input string what);
    $display("%s: %0d edges to lock; init %0d search %0d measure %0d divide %0d align %0d acquire %0d pll %0d; band %0d fine %0d k %0d h %0d",
             what, edge_count, state_edges[0], state_edges[1], state_edges[2], state_edges[3],
             state_edges[4], state_edges[5], state_edges[6], rig.dut.loop.band, rig.dut.loop.fine,
             rig.dut.loop.k, rig.dut.loop.h);
  endtask

  // e80 in lock must be +-4 and F must be 1 or 2.
  task automatic check_lock_point(input string what, input int count);
    int bad;
    bad = 0;
    for (int i = 0; i < count; i++) begin
      edges(1);
      if ((rig.dut.loop.e80 != 4 && rig.dut.loop.e80 != -4) || (rig.dut.loop.F != 1 && rig.dut.loop.F != 2))
        bad++;
    end
    check({what, ": cycles off the F = 1|2 boundary"}, bad, 0);
  endtask

  initial begin
    // COLD START
    @(negedge ckr);
    rig.rst_n = 1'b1;
    run_to_lock(4000);
    report("cold start, FCW 16");
    check("edges in search", state_edges[1], 90);
    check("edges measuring K and H", state_edges[2], 1728);
    check("edges normalising", state_edges[3], 865);
    check_calibration("FCW 16", 16.0);
    check_lock_point("FCW 16", 300);

    // ILLEGAL FCW
    rig.write_register(6'd0, 32'd144);
    check("FCW 9 refused", rig.fcw_error, 1);
    check("FCW kept after FCW 9", rig.dut.registers.fcw, 256);
    check("state kept after FCW 9", rig.dut.loop.state, S_PLL);
    check("lock kept after FCW 9", rig.lock, 1);
    rig.write_register(6'd0, 32'd336);
    check("FCW 21 refused", rig.fcw_error, 1);
    check("state kept after FCW 21", rig.dut.loop.state, S_PLL);
    rig.write_register(6'd26, 32'd0);
    check("FCW error cleared", rig.fcw_error, 0);

    // FCW CHANGES
    // A new integer part reruns the search, K and H, the gains and the alignment.
    rig.write_register(6'd0, 32'd320);
    check("FCW 20 restarts the search", rig.dut.loop.state, S_SEARCH);
    check("lock dropped by FCW 20", rig.lock, 0);
    run_to_lock(4000);
    report("FCW 16 to 20");
    check_calibration("FCW 20", 20.0);
    check_lock_point("FCW 20", 200);
    rig.write_register(6'd0, 32'd160);
    run_to_lock(4000);
    report("FCW 20 to 10");
    check_calibration("FCW 10", 10.0);
    check_lock_point("FCW 10", 200);

    // A new fraction acts at once, with no restart.
    rig.write_register(6'd0, 32'd161);
    check("FCW 10.0625 keeps the state", rig.dut.loop.state, S_PLL);
    edges(300);
    check("FCW 10.0625 keeps lock", rig.lock, 1);
    rig.write_register(6'd0, 32'd160);
    edges(300);
    check("no loss of lock in fraction steps", rig.loss_of_lock, 0);

    // DRIFT TRACKING
    // The ring slows by 1.5 band units over 6000 cycles; the band hops down and lock holds.
    start_band = rig.dut.loop.band;
    worst = 0;
    hops = 0;
    for (int i = 0; i < 6000; i++) begin
      rig.ring_t0 = 150.0 + 12.0 * i / 6000.0;
      edges(1);
      if ((rig.dut.loop.e80 < 0 ? -rig.dut.loop.e80 : rig.dut.loop.e80) > worst)
        worst = rig.dut.loop.e80 < 0 ? -rig.dut.loop.e80 : rig.dut.loop.e80;
      if (rig.dut.loop.band != start_band - hops)
        hops++;
    end
    $display("drift of 1.5 band units: %0d hops, worst |e80| %0d", hops, worst);
    check("band hops during the drift", hops > 0, 1);
    check("band moved down", rig.dut.loop.band < start_band, 1);
    check("lock held through the drift", rig.lock, 1);
    check("no loss of lock in the drift", rig.loss_of_lock, 0);
    check("phase error within 0.25 UI through the hops", worst < 20, 1);

    // ADAPTIVE MODE
    rig.write_register(6'd26, 32'd0);
    rig.write_register(6'd1, 32'd1);
    edges(2);
    check("adaptive mode entered from lock", rig.dut.loop.state, S_ADAPTIVE);
    edges(200);
    // A 10 mV droop stretches the period 1.3% for 1 us.
    integ_before = rig.dut.loop.integ;
    slip_before = rig.phase;
    rig.supply_stretch = 1.013;
    edges(17);
    check("hold within 17 cycles of a 10 mV droop", rig.dut.loop.holding, 1);
    saved = rig.dut.loop.integ_saved;
    edges(233);
    rig.supply_stretch = 1.0;
    for (int i = 0; i < 20 && rig.dut.loop.holding; i++)
      edges(1);
    check("hold released on recovery", rig.dut.loop.holding, 0);
    check("integrator restored on release", rig.dut.loop.integ, saved);
    check("integrator within 1/16 code of its value before the droop",
          (saved - integ_before) / (longint'(1) << 28), 0);
    check("lock held in a 10 mV droop", rig.lock, 1);
    check("no loss of lock in a 10 mV droop", rig.loss_of_lock, 0);
    edges(200);
    check("lost cycles stay lost", rig.dut.loop.e80 > 80, 1);

    // A lasting 35 mV droop times the hold out after hold_cycles edges, and 4 us above 2% flags loss
    // of lock.
    rig.supply_stretch = 1.045;
    held = 0;
    for (int i = 0; i < 17 && !rig.dut.loop.holding; i++)
      edges(1);
    check("hold in a 35 mV droop", rig.dut.loop.holding, 1);
    saved = rig.dut.loop.integ_saved;
    while (rig.dut.loop.holding && held < 520) begin
      edges(1);
      held++;
    end
    check("hold timed out after hold_cycles edges", held, rig.dut.hold_cycles);
    edges(600);
    check("loss of lock after 4 us above 2%", rig.loss_of_lock, 1);
    rig.supply_stretch = 1.0;
    for (int i = 0; i < 20 && rig.dut.loop.saved_valid; i++)
      edges(1);
    check("saved integrator taken on recovery", rig.dut.loop.saved_valid, 0);
    check("integrator restored when the supply recovers", rig.dut.loop.integ, saved);

    // An FCW write re-locks in PLL mode and returns to adaptive mode.
    rig.write_register(6'd0, 32'd256);
    run_to_lock(4000);
    report("FCW 10 to 16 in adaptive mode");
    check("locked after the write in adaptive mode", rig.lock, 1);
    edges(2);
    check("adaptive mode restored", rig.dut.loop.state, S_ADAPTIVE);
    rig.write_register(6'd1, 32'd0);
    edges(2);
    check("back to PLL mode", rig.dut.loop.state, S_PLL);

    // LOST REFERENCE
    edges(300);
    check("locked before REF stops", rig.lock, 1);
    rig.write_register(6'd26, 32'd0);
    ckr_run = 1'b0;
    #(40 * PERIOD);
    check("lock dropped with CKR stopped", rig.lock, 0);
    check("loss of lock with CKR stopped", rig.loss_of_lock, 1);
    rig.phase = rig.phase + 123.37;
    ckr_run = 1'b1;
    run_to_lock(1000);
    report("REF back");
    check("lock returns after REF comes back", rig.lock, 1);
    check("loss of lock holds after REF comes back", rig.loss_of_lock, 1);
    check_lock_point("after REF comes back", 100);

    // CALIBRATION FAILURE
    // A ring that tops out at FCW 13.3 cannot reach FCW 20.
    rig.ring_t0 = 300.0;
    rig.write_register(6'd0, 32'd320);
    edges(2000);
    check("cal_fail for an unreachable FCW", rig.cal_fail, 1);
    check("state holds on failure", rig.dut.loop.state, S_FAIL);
    check("no lock on failure", rig.lock, 0);
    rig.ring_t0 = 150.0;
    rig.write_register(6'd0, 32'd256);
    run_to_lock(4000);
    check("cal_fail cleared by a new FCW", rig.cal_fail, 0);
    check_calibration("FCW 16 after a failure", 16.0);

    finish_test("tb_calibrate");
  end

endmodule
