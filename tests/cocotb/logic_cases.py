from kayra.model import figures, measures, zdomain
from kayra.model.cycle import CycleModel

from logic_harness import CASES, Loop, Record, case, cycles_in, integer, load_table, microseconds  # noqa: F401

FCW16 = 16                      # FCW carries four fractional bits
LOCK_BAND = 20                  # 0.25 UI in 1/80 UI
LOCK_RUN = 64
LOCK_LIMIT_US = 15.0
E80_PER_UI = 80
K_SCALE = 10 * 256 * 128        # k counts tenths of UI over 256 cycles for 128 fine codes
GAIN_SCALE = 2**24              # KP and KI in fine LSB per 1/80 UI
S_ALIGN, S_PLL, S_ADAPTIVE, S_FAIL = 4, 6, 7, 8
MODE_ADAPTIVE = 1
CORNER_TEMP = {"tt": 25.0, "ss": 105.0, "ff": 0.0}


# TRACE MEASURES

def first(history, test, start=0):
    for index in range(start, len(history)):
        if test(history[index]):
            return index
    return None


def lock_rises(history):
    return [i for i in range(len(history)) if history[i]["lock"] and (i == 0 or not history[i - 1]["lock"])]


def lock_rule_misses(history, run=LOCK_RUN, band=LOCK_BAND):
    """Rises of lock in PLL mode not preceded by run cycles of |e| inside the lock band."""
    misses = 0
    for rise in lock_rises(history):
        if history[rise]["state"] != S_PLL:
            continue
        window = history[max(0, rise - run + 1): rise + 1]
        if len(window) < run or any(abs(row["e80"]) >= band for row in window):
            misses += 1
    return misses


def frequency_error(history, start, stop, fcw):
    """Mean relative frequency error of the ring over history[start:stop]."""
    advance = history[stop - 1]["phase_ui"] - history[start - 1]["phase_ui"]
    return advance / ((stop - start) * fcw) - 1.0


def peak_e80(history, start, stop):
    return max(abs(row["e80"]) for row in history[start:stop])


def bandwidth_check(record, loop, table, fcw, row):
    """The locked loop as a z-domain loop: calibrated K and gains, the scale its LMS converges to, the wander there.

    The LMS takes tens of decisions of 1024 cycles, far more than a case runs after lock, so the
    bit-true copy runs on from the case's last edge, on the same plant, until the scale converges.
    """
    k_true = table.fine_step_ui(row["band"], row["fine"], loop.plant.temp, loop.plant.vdd, fcw)
    k_measured = row["k"] / K_SCALE
    record.at_most("k_error_pct", abs(k_measured / k_true - 1) * 100, 5.0, " %")
    found = figures.settle_scale(CycleModel.continuing(loop.controller, loop.plant, loop.held, loop.wd_phase, fcw))
    kp = E80_PER_UI * loop.dut.kp_normal.value.to_unsigned() / GAIN_SCALE
    ki = E80_PER_UI * loop.dut.ki_normal.value.to_unsigned() / GAIN_SCALE
    linear = measures.calibrated_loop(kp, ki, k_true, found["sigma"], found["scale"])
    bandwidth = linear.bandwidth() / 1e6
    where = (f"scale {found['scale']:.4f} and wander {found['sigma']:.4f} UI over {figures.WANDER_DECISIONS} "
             f"decisions after the copy's LMS converged {found['converged']} decisions on")
    record.check("bandwidth_mhz", 2.0 <= bandwidth <= 6.0, bandwidth, f"2 to 6 MHz ({where})")
    record.at_least("phase_margin_deg", linear.phase_margin(), 50.0, " deg")


# COLD START AND LOCK

async def cold_lock(dut, corner, fcw):
    record = Record(f"cold_lock_{corner}_{fcw}")
    table = load_table(corner)
    loop = Loop(dut, record, table, temp=CORNER_TEMP[corner], parameters={"FCW": fcw * FCW16})
    await loop.start()
    limit = cycles_in(LOCK_LIMIT_US)
    locked = await loop.run(limit, until=lambda state: state.lock)
    history = loop.history
    record.at_most("lock_time_us", None if locked is None else microseconds(locked), LOCK_LIMIT_US, " us")
    if locked is not None:
        await loop.run(500)
        after = loop.history[locked:]
        held = sum(row["lock"] and not row["loss_of_lock"] for row in after)
        record.equal("cycles_locked_of_500_after", held, 500)
        record.at_most("peak_e80_after_lock", peak_e80(loop.history, locked, len(loop.history)), LOCK_BAND - 1)
        error = frequency_error(loop.history, locked + 1, len(loop.history), fcw)
        record.at_most("frequency_error_ppm", abs(error) * 1e6, 100.0, " ppm")
        bandwidth_check(record, loop, table, fcw, loop.history[-1])
    record.equal("cal_fail_cycles", sum(row["cal_fail"] for row in history), 0)
    record.equal("fcw_error_cycles", sum(row["fcw_error"] for row in history), 0)
    record.equal("lock_rule_misses", lock_rule_misses(loop.history), 0)
    loop.finish()
    record.save()


for _corner in ("tt", "ss", "ff"):
    for _fcw in (10, 15, 20):
        _name = f"cold_lock_{_corner}_{_fcw}"
        globals()[_name] = case(
            _name,
            f"{_corner} table at {CORNER_TEMP[_corner]:g} C, FCW {_fcw}: lock within 15 us of reset release, "
            "64 cycles inside 0.25 UI before every rise of lock, then 500 cycles locked inside 0.25 UI and "
            "within 100 ppm, K within 5% of the table's, bandwidth 2 to 6 MHz with 50 deg margin, "
            "no cal_fail or FCW error",
            lambda dut, corner=_corner, fcw=_fcw: cold_lock(dut, corner, fcw),
            {"FCW": _fcw * FCW16})


# SHARED STEPS

async def locked_from_reset(loop, record):
    """Run a loop from reset to lock and record the lock time."""
    await loop.start()
    locked = await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock)
    record.at_most("lock_time_us", None if locked is None else microseconds(locked), LOCK_LIMIT_US, " us")
    if locked is None:
        raise AssertionError("no lock from reset, so the case cannot go on")


async def locked_loop(dut, record, corner, fcw, parameters=None, seed=1, metastable="nominal"):
    """A loop from reset to lock on the corner's table; records the lock time."""
    table = load_table(corner)
    loop = Loop(dut, record, table, temp=CORNER_TEMP[corner], parameters=parameters or {"FCW": fcw * FCW16},
                seed=seed, metastable=metastable)
    await locked_from_reset(loop, record)
    return loop


async def written(loop, name, value, settle=4):
    """Present a register write and run until the synchronised strobe has taken it."""
    loop.write(name, value)
    start = len(loop.history)
    await loop.run(settle)
    return start


def runs(history, test, start=0, stop=None):
    """Lengths of the runs of consecutive cycles that pass test."""
    lengths, length = [], 0
    for row in history[start:stop]:
        if test(row):
            length += 1
        elif length:
            lengths.append(length)
            length = 0
    if length:
        lengths.append(length)
    return lengths


def averaged_error(history, index, fcw, span=8):
    if index < span:
        return 0.0
    return frequency_error(history, index - span + 1, index + 1, fcw)


def stale_lock_cycles(history, fcw, start, limit=0.02):
    """Longest run of cycles with lock asserted in adaptive mode while the 8-cycle frequency error exceeds 2%."""
    flags = [row["lock"] and row["state"] == S_ADAPTIVE and abs(averaged_error(history, i, fcw)) > limit
             for i, row in enumerate(history)]
    return max(runs([{"flag": flag} for flag in flags], lambda row: row["flag"], start) or [0])


def hold_checks(record, history, start, stop=None):
    episodes = runs(history, lambda row: row["holding"], start, stop)
    record.at_most("longest_hold_us", microseconds(max(episodes or [0])), 2.0, " us")
    return episodes


# CALIBRATION THAT CANNOT SUCCEED

async def cal_fail_short(dut):
    record = Record("cal_fail_short_table")
    table = load_table("tt_short")
    fastest = 1e-9 / table.period(0, 0, CORNER_TEMP["tt"], table.vdd)
    record.at_most("table_fastest_ghz", fastest, 4.99, " GHz")
    loop = Loop(dut, record, table, temp=CORNER_TEMP["tt"], parameters={"FCW": 20 * FCW16})
    await loop.start()
    failed = await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.cal_fail)
    await loop.run(500)
    history = loop.history
    record.at_most("cal_fail_us", None if failed is None else microseconds(failed), LOCK_LIMIT_US, " us")
    record.equal("lock_cycles", sum(row["lock"] for row in history), 0)
    if failed is not None:
        after = history[failed - 1:]
        record.equal("cycles_out_of_fail_after", sum(row["state"] != S_FAIL for row in after), 0)
        record.equal("code_changes_after", len({(row["band"], row["fine"]) for row in after}) - 1, 0)
    loop.finish()
    record.save()


cal_fail_short_table = case(
    "cal_fail_short_table",
    "tt table stretched so its fastest code runs at 4.8 GHz, FCW 20: cal_fail within 15 us, lock never "
    "asserted, and the fail state and codes held for the 500 cycles after",
    cal_fail_short, {"FCW": 20 * FCW16})


# REFUSED COMMAND WORDS

async def fcw_refused(dut):
    record = Record("fcw_refused")
    loop = await locked_loop(dut, record, "tt", 15)
    await loop.run(100)
    before = loop.history[-1]
    begin = len(loop.history)
    for illegal in (9, 21):
        start = await written(loop, "fcw", illegal * FCW16, settle=8)
        flagged = first(loop.history, lambda row: row["fcw_error"], start)
        record.at_most(f"fcw_{illegal}_flag_cycles", None if flagged is None else flagged - start + 1, 4)
        await written(loop, "status", 0, settle=8)
        record.equal(f"fcw_error_after_clear_{illegal}", loop.history[-1]["fcw_error"], 0)
        await loop.run(100)
    after = loop.history[begin:]
    record.equal("cycles_unlocked_after_writes", sum(not row["lock"] or row["loss_of_lock"] for row in after), 0)
    record.equal("cycles_out_of_pll_after_writes", sum(row["state"] != S_PLL for row in after), 0)
    record.equal("k_h_band_changes", sum((row["k"], row["h"], row["band"]) != (before["k"], before["h"],
                                                                            before["band"]) for row in after), 0)
    record.at_most("peak_e80_after_writes", peak_e80(loop.history, begin, len(loop.history)), LOCK_BAND - 1)
    record.equal("fcw_register", integer(dut.fcw.value), 15 * FCW16)
    loop.finish()
    record.save()


fcw_refused_case = case(
    "fcw_refused",
    "tt table, locked at FCW 15: writes of FCW 9 and 21 each raise the FCW error within 4 cycles and a status "
    "write clears it, while lock, PLL state, K, H, band, the FCW register and |e| < 0.25 UI stay unchanged",
    fcw_refused, {"FCW": 15 * FCW16})


# COMMAND WORD CHANGES

def gain_checks(record, dut):
    """Every gain must be its register's value over K, to one LSB of the divider."""
    k = integer(dut.k.value)
    pairs = [("kp_normal", "alpha_normal", 16), ("ki_normal", "rho_normal", 16), ("kp_fast", "alpha_fast", 16),
             ("ki_fast", "rho_fast", 16), ("ka", "rho_adaptive", 13)]
    worst = 0.0
    for gain, setting, shift in pairs:
        exact = integer(getattr(dut, setting).value) * 2**shift / k
        worst = max(worst, abs(integer(getattr(dut, gain).value) - exact))
    record.at_most("gain_error_lsb", worst, 1.0)


async def fcw_step(dut, corner, start_fcw, end_fcw):
    record = Record(f"fcw_step_{corner}_{start_fcw}_{end_fcw}")
    loop = await locked_loop(dut, record, corner, start_fcw)
    await loop.run(100)
    start = await written(loop, "fcw", end_fcw * FCW16)
    record.equal("lock_after_write_taken", loop.history[-1]["lock"], 0)
    relocked = await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock)
    if relocked is not None:
        relocked = len(loop.history) - start
    record.at_most("relock_us", None if relocked is None else microseconds(relocked), LOCK_LIMIT_US, " us")
    if relocked is not None:
        locked = len(loop.history)
        await loop.run(500)
        record.at_most("peak_e80_after_lock", peak_e80(loop.history, locked, len(loop.history)), LOCK_BAND - 1)
        error = frequency_error(loop.history, locked + 1, len(loop.history), end_fcw)
        record.at_most("frequency_error_ppm", abs(error) * 1e6, 100.0, " ppm")
        bandwidth_check(record, loop, loop.table, end_fcw, loop.history[-1])
        gain_checks(record, dut)
    record.equal("cal_fail_cycles", sum(row["cal_fail"] for row in loop.history), 0)
    record.equal("lock_rule_misses", lock_rule_misses(loop.history), 0)
    loop.finish()
    record.save()


for _corner in ("ss", "ff"):
    for _start, _end in ((10, 20), (20, 10)):
        _name = f"fcw_step_{_corner}_{_start}_{_end}"
        globals()[_name] = case(
            _name,
            f"{_corner} table, locked at FCW {_start}, FCW {_end} written: lock drops, returns within 15 us, then "
            "500 cycles inside 0.25 UI within 100 ppm, K within 5% of the table's at the new codes, every gain "
            "its setting over K to 1 LSB, bandwidth 2 to 6 MHz with 50 deg margin",
            lambda dut, corner=_corner, start=_start, end=_end: fcw_step(dut, corner, start, end),
            {"FCW": _start * FCW16})


# ADAPTIVE MODE IN DROOPS

ADAPTIVE_FCW = 15
SETTLE_CYCLES = 1000
GAIN_PLL_CYCLES = 5 * 1024       # four LMS decisions after the first, which is dropped


async def adaptive_loop(dut, record, corner="tt", fcw=ADAPTIVE_FCW, pll_cycles=100):
    """A loop locked in PLL mode, switched to adaptive mode and settled there."""
    loop = await locked_loop(dut, record, corner, fcw)
    await loop.run(pll_cycles)
    start = await written(loop, "mode", MODE_ADAPTIVE)
    entered = await loop.run(200, until=lambda state: state.state == S_ADAPTIVE)
    record.at_most("adaptive_entry_cycles", None if entered is None else len(loop.history) - start, 200)
    if entered is None:
        raise AssertionError("adaptive mode was not entered, so the case cannot go on")
    await loop.run(SETTLE_CYCLES)
    return loop


def phase_lead(history, fcw, index, origin):
    """Ring phase ahead of an ideal clock at FCW from history[origin], in UI."""
    return history[index]["phase_ui"] - history[origin]["phase_ui"] - fcw * (index - origin)


def lost_and_made_up(history, fcw, onset, recovery, end, drift_cycles=200):
    """Cycles lost from onset to recovery, and those regained from recovery to end, in UI.

    Phase is taken against an ideal clock at FCW, less the drift of the cycles before the droop.
    """
    origin = onset - 1
    if origin < drift_cycles or not origin < recovery - 1 < end - 1 < len(history):
        raise ValueError("droop windows do not fit the history")
    drift = phase_lead(history, fcw, origin, origin - drift_cycles) / drift_cycles

    def corrected(index):
        return phase_lead(history, fcw, index, origin) - drift * (index - origin)

    lost = corrected(origin) - corrected(recovery - 1)
    if not lost > 0:
        raise ValueError(f"no cycles lost in the droop ({lost:.3f} UI)")
    return lost, corrected(end - 1) - corrected(recovery - 1)


async def adaptive_droop(dut, millivolts, pll_cycles=100):
    record = Record(f"adaptive_droop_{millivolts}mv")
    loop = await adaptive_loop(dut, record, pll_cycles=pll_cycles)
    fcw, nominal = ADAPTIVE_FCW, loop.vdd_nominal
    onset = len(loop.history)
    await loop.run(cycles_in(1.0), vdd=nominal - millivolts * 1e-3)
    recovery = len(loop.history)
    await loop.run(cycles_in(5.0), vdd=nominal)
    end = len(loop.history)
    history = loop.history

    lost, made_up = lost_and_made_up(history, fcw, onset, recovery, end)
    stretch = 1 + loop.table.supply_sensitivity * (-millivolts * 1e-3)
    expected = fcw * (recovery - onset) * (1 - 1 / stretch)
    record.check("lost_ui_over_expected", 0.8 <= lost / expected <= 1.2, lost / expected,
                 f"0.8 to 1.2 of {expected:.1f} UI from the table's supply sensitivity")
    record.at_most("made_up_pct", 100 * made_up / lost, 10.0, " %")
    episodes = hold_checks(record, history, onset, end)
    record.at_least("hold_episodes", len(episodes), 1)
    record.equal("loss_of_lock_cycles", sum(row["loss_of_lock"] for row in history[onset:end]), 0)
    record.equal("unlocked_cycles", sum(not row["lock"] for row in history[onset:end]), 0)
    record.at_most("frequency_error_after_ppm", abs(frequency_error(history, end - 250, end, fcw)) * 1e6, 1000.0,
                   " ppm")
    if pll_cycles > 100:
        scale_frozen_checks(record, history)
    loop.finish()
    record.save()


for _millivolts in (10, 20, 35):
    _name = f"adaptive_droop_{_millivolts}mv"
    _pll_cycles = GAIN_PLL_CYCLES if _millivolts == 35 else 100
    _frozen = (f"; before it {_pll_cycles} cycles in PLL-mode lock move the in-lock scale, which then stays "
               "frozen with the probe idle from the entry into adaptive mode to the end") if _pll_cycles > 100 else ""
    globals()[_name] = case(
        _name,
        f"tt table, FCW 15, adaptive mode, supply {_millivolts} mV low for 1 us: the cycles lost are 0.8 to 1.2 of "
        "the table's figure and at most 10% of them are made up within 5 us, the hold engages and lasts at "
        f"most 2 us, lock holds with no loss-of-lock flag, and the frequency is back within 1000 ppm{_frozen}",
        lambda dut, millivolts=_millivolts, pll_cycles=_pll_cycles: adaptive_droop(dut, millivolts, pll_cycles),
        {"FCW": ADAPTIVE_FCW * FCW16})


# HOLD RELEASE

async def hold_entered_in_droop(dut):
    record = Record("hold_adaptive_entered_in_droop")
    loop = await locked_loop(dut, record, "tt", ADAPTIVE_FCW)
    await loop.run(100)
    low = loop.vdd_nominal - 0.010
    onset = len(loop.history)
    await loop.run(300, vdd=low)
    loop.write("mode", MODE_ADAPTIVE)
    entered = await loop.run(cycles_in(4.0), vdd=low, until=lambda state: state.state == S_ADAPTIVE)
    record.check("adaptive_entered_in_droop", entered is not None, int(entered is not None),
                 "adaptive mode entered within 4 us while the supply is 10 mV low")
    await loop.run(250, vdd=low)
    recovery = len(loop.history)
    await loop.run(cycles_in(10.0), vdd=loop.vdd_nominal)
    history, end = loop.history, len(loop.history)
    hold_checks(record, history, onset)
    record.equal("holding_at_end", history[-1]["holding"], 0)
    record.at_most("stale_lock_us", microseconds(stale_lock_cycles(history, ADAPTIVE_FCW, recovery)), 4.1, " us")
    error = abs(frequency_error(history, end - 250, end, ADAPTIVE_FCW))
    record.check("settled_or_flagged", error < 0.02 or history[-1]["loss_of_lock"],
                 f"{error * 100:.2f} % error, loss of lock {history[-1]['loss_of_lock']}",
                 "10 us after the droop, frequency within 2% or loss of lock flagged")
    loop.finish()
    record.save()


hold_adaptive_entered_in_droop = case(
    "hold_adaptive_entered_in_droop",
    "tt table, FCW 15, locked in PLL mode through a 10 mV droop and switched to adaptive mode inside it: every "
    "hold lasts at most 2 us and none is left at the end, lock is never held more than 4.1 us with the "
    "8-cycle frequency error above 2%, and 10 us after the droop the error is within 2% or loss of lock is flagged",
    hold_entered_in_droop, {"FCW": ADAPTIVE_FCW * FCW16})


async def hold_supply_step(dut):
    record = Record("hold_lasting_supply_step")
    loop = await adaptive_loop(dut, record)
    onset = len(loop.history)
    await loop.run(cycles_in(12.0), vdd=loop.vdd_nominal - 0.035)
    history = loop.history
    started = first(history, lambda row: row["holding"], onset)
    record.at_most("hold_start_cycles", None if started is None else started - onset + 1, 16)
    hold_checks(record, history, onset)
    flagged = first(history, lambda row: row["loss_of_lock"], onset)
    record.at_most("loss_of_lock_us", None if flagged is None else microseconds(flagged - onset + 1), 6.1, " us")
    record.equal("locked_at_end", history[-1]["lock"], 0)
    record.at_most("stale_lock_us", microseconds(stale_lock_cycles(history, ADAPTIVE_FCW, onset)), 4.1, " us")
    loop.finish()
    record.save()


hold_lasting_supply_step = case(
    "hold_lasting_supply_step",
    "tt table, FCW 15, adaptive mode, supply 35 mV low for 12 us: the hold starts within 16 cycles and ends "
    "within 2 us, loss of lock is flagged within 6.1 us and lock is down at the end, and lock is never held "
    "more than 4.1 us with the 8-cycle frequency error above 2%",
    hold_supply_step, {"FCW": ADAPTIVE_FCW * FCW16})


async def hold_fcw_write(dut):
    record = Record("hold_fcw_write_adaptive")
    loop = await adaptive_loop(dut, record)
    start = await written(loop, "fcw", 16 * FCW16)
    left = first(loop.history, lambda row: row["state"] != S_ADAPTIVE, start)
    record.at_most("adaptive_left_cycles", None if left is None else left - start + 1, 4)
    relocked = await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock)
    record.at_most("relock_us", None if relocked is None else microseconds(len(loop.history) - start),
                   LOCK_LIMIT_US, " us")
    back = await loop.run(16, until=lambda state: state.state == S_ADAPTIVE)
    record.check("adaptive_restored", back is not None, int(back is not None), "adaptive within 16 cycles of lock")
    await loop.run(500)
    history, end = loop.history, len(loop.history)
    hold_checks(record, history, start)
    record.equal("holding_at_end", history[-1]["holding"], 0)
    record.at_most("frequency_error_ppm", abs(frequency_error(history, end - 250, end, 16)) * 1e6, 100.0, " ppm")
    record.at_most("stale_lock_us", microseconds(stale_lock_cycles(history, 16, start)), 4.1, " us")
    loop.finish()
    record.save()


hold_fcw_write_adaptive = case(
    "hold_fcw_write_adaptive",
    "tt table, adaptive mode at FCW 15, FCW 16 written: adaptive mode is left within 4 cycles, lock returns "
    "within 15 us and adaptive mode within 16 cycles of it, every hold lasts at most 2 us and none is left, and "
    "the frequency is within 100 ppm of FCW 16 over the last 250 cycles",
    hold_fcw_write, {"FCW": ADAPTIVE_FCW * FCW16})


# PLL MODE IN A DROOP

def wind_up_cycles(history, start, stop):
    """Edges that moved the integrator further toward a stop the fine code already sat at on an end band."""
    count = 0
    for before, after in zip(history[start:stop - 1], history[start + 1:stop]):
        code = (before["band"], before["fine"])
        if (code == (0, 0) and after["integrator"] < before["integrator"]
                or code == (31, 255) and after["integrator"] > before["integrator"]):
            count += 1
    return count


async def pll_droop(dut, name, table_name, temp, saturating):
    record = Record(name)
    table = load_table(table_name)
    loop = Loop(dut, record, table, temp=temp, parameters={"FCW": 20 * FCW16})
    await locked_from_reset(loop, record)
    await loop.run(100)
    onset = len(loop.history)
    await loop.run(cycles_in(2.0), vdd=loop.vdd_nominal - 0.035)
    recovery = len(loop.history)
    await loop.run(cycles_in(LOCK_LIMIT_US), vdd=loop.vdd_nominal)
    history, end = loop.history, len(loop.history)
    record.at_least("loss_of_lock_cycles_in_droop", sum(row["loss_of_lock"] for row in history[onset:recovery]), 1)
    if saturating:
        saturated = sum((row["band"], row["fine"]) == (0, 0) for row in history[onset:recovery])
        record.at_least("saturated_cycles_in_droop", saturated, 1)
        record.equal("integrator_wind_up_cycles", wind_up_cycles(history, onset, end), 0)

    # The supply's return is a second frequency step, so lock counts from its last rise.
    rises = [rise for rise in lock_rises(history) if rise >= recovery]
    settled = rises[-1] if rises and all(row["lock"] for row in history[rises[-1]:]) else None
    if settled is None and all(row["lock"] for row in history[recovery:]):
        settled = recovery
    record.at_most("relock_after_droop_us", None if settled is None else microseconds(settled - recovery + 1),
                   LOCK_LIMIT_US - 1.0, " us")
    record.at_most("peak_e80_last_200", peak_e80(history, end - 200, end), LOCK_BAND - 1)
    record.equal("lock_rule_misses", lock_rule_misses(history), 0)
    loop.finish()
    record.save()


RECOVERY_CONDITION = ("loss of lock flagged in the droop, lock back and held to the end of the 15 us after "
                      "recovery with its last rise within 14 us of it, |e| < 0.25 UI over the last 200 cycles, "
                      "and 64 cycles inside 0.25 UI before every rise of lock")

pll_droop_ss_20 = case(
    "pll_droop_ss_20",
    f"ss table at 105 C, FCW 20, PLL mode, supply 35 mV low for 2 us: {RECOVERY_CONDITION}",
    lambda dut: pll_droop(dut, "pll_droop_ss_20", "ss", CORNER_TEMP["ss"], saturating=False),
    {"FCW": 20 * FCW16})

pll_droop_saturating = case(
    "pll_droop_saturating",
    "tt table stretched so its fastest code runs at 5.15 GHz, at 0 C, FCW 20, PLL mode, supply 35 mV low for "
    "2 us: the fine code saturates on band 0 and no edge moves the integrator further toward that stop, "
    f"then {RECOVERY_CONDITION}",
    lambda dut: pll_droop(dut, "pll_droop_saturating", "tt_edge", 0.0, saturating=True),
    {"FCW": 20 * FCW16})


# LOST REFERENCE

async def ref_lost(dut):
    record = Record("ref_lost")
    loop = await locked_loop(dut, record, "tt", 15)
    await loop.run(100)
    stop_periods = cycles_in(1.0)
    trace = await loop.stop_ckr(stop_periods)
    dropped = first(trace, lambda row: not row["lock"])
    record.at_most("lock_drop_wdclk_edges", None if dropped is None else trace[dropped]["wdclk_edges"], 8)
    record.equal("lock_at_end_of_stop", trace[-1]["lock"], 0)
    record.equal("loss_of_lock_at_end_of_stop", trace[-1]["loss_of_lock"], 1)
    restored = len(loop.history)
    relocked = await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock)
    record.at_most("relock_after_restore_us", None if relocked is None else microseconds(relocked),
                   LOCK_LIMIT_US, " us")
    await loop.run(200)
    history = loop.history
    record.equal("loss_of_lock_dropped_cycles", sum(not row["loss_of_lock"] for row in history[restored:]), 0)
    if relocked is not None:
        record.at_most("peak_e80_after_relock", peak_e80(history, restored + relocked, len(history)), LOCK_BAND - 1)
    await written(loop, "status", 0)
    record.equal("loss_of_lock_after_clear", loop.history[-1]["loss_of_lock"], 0)
    record.equal("lock_rule_misses", lock_rule_misses(loop.history), 0)
    loop.finish()
    record.save()


ref_lost_case = case(
    "ref_lost",
    "tt table, locked at FCW 15, CKR stopped for 1 us while wdclk runs: lock drops within 8 wdclk edges and "
    "loss of lock is set, once CKR returns loss of lock holds until a status write clears it, R is aligned "
    "again and lock returns within 15 us, then inside 0.25 UI for 200 cycles",
    ref_lost, {"FCW": 15 * FCW16})


# REFERENCE PHASE SWEEP

async def ref_phase_sweep(dut):
    record = Record("ref_phase_sweep")
    loop = await locked_loop(dut, record, "tt", 15, metastable="random", seed=7)
    # Open the loop, then lower the supply by 1 mV so the reference walks slowly across the ring's phase.
    await written(loop, "kp_normal", 0)
    await written(loop, "ki_normal", 0)
    start = len(loop.history)
    await loop.run(3000, vdd=loop.vdd_nominal - 0.001)
    sweep = loop.history[start:]
    offset = (sweep[0]["N"] - sweep[0]["word_count"]) % 2**32
    record.equal("count_errors", sum((row["N"] - row["word_count"]) % 2**32 != offset for row in sweep), 0)
    record.equal("fraction_errors", sum(row["F"] != row["word_F"] for row in sweep), 0)
    record.equal("fractions_visited", len({row["word_F"] for row in sweep}), 10)
    window = [row for row in sweep if 4 <= row["word_F"] <= 8]
    late = sum(row["word_late"] for row in window)
    record.check("random_retimer_outcomes", min(late, len(window) - late) >= 100,
                 f"{late} late of {len(window)}", "at least 100 of each retimer outcome for F = 4 to 8")
    slip = (sweep[-1]["phase_ui"] - sweep[0]["phase_ui"]) - 15 * (len(sweep) - 1)
    record.at_least("ring_cycles_swept", abs(slip), 10.0)
    loop.finish()
    record.save()


ref_phase_sweep_case = case(
    "ref_phase_sweep",
    "tt table, FCW 15, loop opened after lock and the supply 1 mV low so REF walks across at least 10 ring "
    "cycles in 3000 cycles with random retimer outcomes: no cycle where N differs from the ring's count or F "
    "from the samplers' fraction, every F from 0 to 9 seen, at least 100 of each outcome in F = 4 to 8",
    ref_phase_sweep, {"FCW": 15 * FCW16})


# DRIFT TRACKING

RAMP_CYCLES = cycles_in(100.0)          # 0 to 105 C in 100 us, ten times the specified rate
AFTER_HOP = 2000


async def drift_hop(dut):
    record = Record("drift_hop_ramp")
    table = load_table("tt")
    low, high = table.temperatures
    loop = Loop(dut, record, table, temp=low, parameters={"FCW": 15 * FCW16})
    await locked_from_reset(loop, record)
    await loop.run(200)
    start = len(loop.history)
    band = loop.history[-1]["band"]
    hopped = await loop.run(RAMP_CYCLES, temp=lambda i: low + (high - low) * i / RAMP_CYCLES,
                            until=lambda state: state.band != band)
    if hopped is not None:
        await loop.run(AFTER_HOP, temp=low + (high - low) * hopped / RAMP_CYCLES)
    history = loop.history[start:]
    hops = sum(a["band"] != b["band"] for a, b in zip(history, history[1:])) + (history[0]["band"] != band)
    record.at_least("band_hops", hops, 1)
    record.at_most("peak_phase_error_ui", peak_e80(history, 0, len(history)) / E80_PER_UI, 0.5, " UI")
    record.equal("loss_of_lock_cycles", sum(row["loss_of_lock"] for row in history), 0)
    record.equal("unlocked_cycles", sum(not row["lock"] for row in history), 0)
    loop.finish()
    record.save()


drift_hop_ramp = case(
    "drift_hop_ramp",
    "tt table, FCW 15, locked at 0 C, then heated toward 105 C at ten times the specified rate until the "
    "band hops and for 2000 cycles after: at least one hop, |e| within 0.5 UI throughout, lock held and no "
    "loss-of-lock flag",
    drift_hop, {"FCW": 15 * FCW16})


# LOOP-GAIN CONTROL

SCALE_ONE = 2**14                       # lock_scale is u2.14
SCALE_MIN = 256
DECISION_CYCLES = 16 * 64               # lms_length periods of probe_period cycles
GAIN_DECISIONS = 16
CONVERGED_DECISIONS = 4
CONVERGED_BAND = 0.10
CONVERGE_LIMIT_US = 50.0


def scale_steps(history, start=0, stop=None):
    """Indices of the rows at which the in-lock scale changed, and the new scales."""
    rows = history[start:stop]
    return [(start + index, row["lock_scale"]) for index, (before, row) in enumerate(zip(rows, rows[1:]), 1)
            if row["lock_scale"] != before["lock_scale"]]


def convergence(history, locked, cycles=CONVERGED_DECISIONS * DECISION_CYCLES, band=CONVERGED_BAND):
    """Mean scale over the last decisions, and the cycles from lock after which it stays within the band."""
    scales = [row["lock_scale"] for row in history[locked:]]
    if len(scales) <= cycles:
        raise ValueError("too few cycles after lock to judge convergence")
    mean = sum(scales[-cycles:]) / cycles
    outside = [index for index, scale in enumerate(scales) if abs(scale / mean - 1) > band]
    return mean, (outside[-1] + 1 if outside else 0)


def reversals(steps):
    directions = [1 if after > before else -1 for (_, before), (_, after) in zip(steps, steps[1:])]
    return sum(a != b for a, b in zip(directions, directions[1:]))


async def gain_converge(dut, corner, fcw):
    record = Record(f"gain_converge_{corner}_{fcw}")
    loop = await locked_loop(dut, record, corner, fcw)
    locked = len(loop.history)
    await loop.run(GAIN_DECISIONS * DECISION_CYCLES)
    history = loop.history
    after = history[locked:]
    steps = scale_steps(history, locked - 1)
    mean, settled = convergence(history, locked)
    record.equal("reset_scale", history[locked - 1]["lock_scale"], 2048)
    record.check("converged_scale", SCALE_MIN < mean < SCALE_ONE, round(mean / SCALE_ONE, 4),
                 "mean of the last 4 decisions, between 1/64 and 1")
    record.at_most("convergence_us", microseconds(settled), CONVERGE_LIMIT_US, " us")
    record.at_least("scale_steps", len(steps), GAIN_DECISIONS // 2)
    record.at_least("reversals_in_last_8_steps", reversals(steps[-8:]), 1)
    record.equal("unlocked_cycles", sum(not row["lock"] or row["loss_of_lock"] for row in after), 0)
    record.at_most("peak_e80_after_lock", peak_e80(history, locked, len(history)), LOCK_BAND - 1)
    loop.finish()
    record.save()


# H FOR EACH BOUNDARY, A LOST REFERENCE AND CALIBRATION IN A DROOP

HOP_CORNER = "tt"
HOP_FCW = 15
HOP_RAMP_CYCLES = cycles_in(50.0)
HOP_SUPPLY_DROPS = {"hop_carries": 0.020, "hop_carries_deep": 0.035}   # V over the 0 to 105 C ramp
CORRECTION_EDGES = 513


def carry_bits(boundary):
    """Band bits that switch across boundary j, between bands j and j+1."""
    return bin(boundary ^ (boundary + 1)).count("1")


def true_h_codes(plant, band, fine):
    """Fine codes on band-1 that give the period of (band, fine), at the plant's supply and temperature."""
    weights = plant.table.weights(plant.temp, plant.vdd)

    def period(b, f):
        return plant.table.blend(plant.table.ends(b, f), weights)

    step = period(band - 1, fine + 1) - period(band - 1, fine)
    return (period(band, fine) - period(band - 1, fine)) / step


async def hop_carries(dut, name):
    record = Record(name)
    drop = HOP_SUPPLY_DROPS[name]
    table = load_table(HOP_CORNER)
    low, high = table.temperatures
    loop = Loop(dut, record, table, temp=low, parameters={"FCW": HOP_FCW * FCW16})
    await locked_from_reset(loop, record)
    await loop.run(300)
    start = len(loop.history)
    nominal = loop.vdd_nominal
    hops = []

    # The ramp runs on through the second hop's correction window, so the drift stays steady there.
    def watch(state):
        before = loop.history[-2]
        if state.band != before["band"]:
            hops.append({"index": len(loop.history) - 1, "from": before["band"], "to": state.band,
                         "h_used": state.h / 16,
                         "true": true_h_codes(loop.plant, before["band"], before["integrator"] / 2**32)})
        return len(hops) >= 2 and len(loop.history) - hops[1]["index"] > CORRECTION_EDGES + 20

    await loop.run(HOP_RAMP_CYCLES, temp=lambda i: low + (high - low) * i / HOP_RAMP_CYCLES,
                   vdd=lambda i: nominal - drop * i / HOP_RAMP_CYCLES, until=watch)
    history = loop.history[start:]

    record.equal("hops", len(hops), 2)
    record.equal("hops_down", sum(hop["to"] == hop["from"] - 1 for hop in hops), len(hops))
    kinds = sorted(carry_bits(hop["to"]) > 1 for hop in hops)
    record.check("carries_crossed", kinds == [False, True], ", ".join(
        f"{hop['to']}|{hop['from']} {carry_bits(hop['to'])} bit" for hop in hops), "one 1-bit carry and one of several")
    for number, hop in enumerate(hops, 1):
        name = f"hop{number}_{hop['to']}_{hop['from']}"
        error = hop["h_used"] - hop["true"]
        record.check(f"{name}_recentre_error_codes", abs(error) <= 1.0, error, "within +-1 code of the table's step")
        done = hop["index"] + CORRECTION_EDGES
        corrected = loop.history[done]["h"] / 16 - hop["true"] if done < len(loop.history) else None
        record.check(f"{name}_corrected_error_codes", corrected is not None and abs(corrected) <= 1.0, corrected,
                     "within +-1 code of the table's step after the correction window")
    record.at_most("peak_phase_error_ui", peak_e80(history, 0, len(history)) / E80_PER_UI, 0.5, " UI")
    record.equal("loss_of_lock_cycles", sum(row["loss_of_lock"] for row in history), 0)
    record.equal("unlocked_cycles", sum(not row["lock"] for row in history), 0)
    loop.finish()
    record.save()


# On the band lines the 20 mV ramp at FCW 15 drifts about 2.3 band steps from the lock code and hops once,
# so the deeper ramp is the one that reaches two boundaries; both stay in.
for _name, _drop in HOP_SUPPLY_DROPS.items():
    globals()[f"{_name}_case"] = case(
        _name,
        "tt table, whose band lines hold the binary bank's carries, FCW 15, locked at 0 C, then heated toward "
        f"105 C with the supply falling {_drop * 1e3:.0f} mV over 50 us until the band has hopped "
        "twice: both hops down, one across a 1-bit carry and one across a carry of several, each re-centred "
        "within 1 fine code of the table's step and within 1 code after its correction window, |e| within "
        "0.5 UI, lock held and no loss-of-lock flag",
        lambda dut, name=_name: hop_carries(dut, name), {"FCW": HOP_FCW * FCW16})


def preset_lock(corner, fcw):
    """A preset start at the band, fine code and K that a cold start of the Python copy locks at on the
    corner's table, so a case begins in lock without a calibration of its own."""
    model = figures.cold_start(load_table(corner), fcw, CORNER_TEMP[corner])
    band, fine = model.codes
    return {"FCW": fcw * FCW16, "START": 1, "PRESET_BAND": band, "PRESET_FINE": fine, "K": model.register("k")}


def count_slips(history, start, stop=None):
    """Cycles from start on where N less the ring's count differs from its value at start."""
    rows = history[start:stop]
    if not rows:
        return None
    offset = (rows[0]["N"] - rows[0]["word_count"]) % 2**32
    return sum((row["N"] - row["word_count"]) % 2**32 != offset for row in rows)


def flag_dropped(values):
    """Whether a flag, once set, falls again within the run of values."""
    seen = False
    for value in values:
        if value:
            seen = True
        elif seen:
            return True
    return False


# Lost reference in pull-in (R22): ff table at 0 C, locked in adaptive mode at FCW 13, a 20 mV droop of 2 us,
# FCW 17 written 0.5 us into it, and REF stopped for 3 us at one of 30 points, every 10 edges from the first
# alignment after the write, through acquisition, the lock count and 150 edges of lock.
PULL_IN_START = preset_lock("ff", 13)
STOP_POINTS = 30
STOP_SPACING = 10
REF_STOP_US = 3.0
TAIL_CYCLES = 100


async def pull_in_point(dut, record, offset):
    """One stop point from reset; returns its figures and its loop."""
    loop = Loop(dut, record, load_table("ff"), temp=CORNER_TEMP["ff"], parameters=PULL_IN_START)
    await loop.start()
    found = {"offset": offset}
    if await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock) is None:
        return found, loop
    loop.write("mode", MODE_ADAPTIVE)
    if await loop.run(200, until=lambda state: state.state == S_ADAPTIVE) is None:
        return found, loop
    await loop.run(100)
    nominal, low = loop.vdd_nominal, loop.vdd_nominal - 0.020
    await loop.run(cycles_in(0.5), vdd=low)
    loop.write("fcw", 17 * FCW16)
    await loop.run(cycles_in(1.5), vdd=low)
    aligned = await loop.run(cycles_in(LOCK_LIMIT_US), vdd=nominal, until=lambda state: state.state == S_ALIGN)
    if aligned is None:
        return found, loop
    await loop.run(offset)
    found["locked_at_stop"] = loop.history[-1]["lock"]
    trace = await loop.stop_ckr(cycles_in(REF_STOP_US))
    back = len(loop.history)
    relocked = await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock)
    found["dropped"] = any(not row["lock"] for row in trace) and not trace[-1]["lock"]
    if relocked is None:
        found["held"] = not flag_dropped([row["loss_of_lock"] for row in trace]
                                         + [row["loss_of_lock"] for row in loop.history[back:]])
        return found, loop
    found["relock_us"] = microseconds(relocked)
    found["held"] = not flag_dropped([row["loss_of_lock"] for row in trace]
                                     + [row["loss_of_lock"] for row in loop.history[back:]])
    locked = len(loop.history)
    await loop.run(TAIL_CYCLES)
    found["slips"] = count_slips(loop.history, locked - 1)
    found["peak_e80"] = peak_e80(loop.history, locked, len(loop.history))
    found["held_lock"] = all(row["lock"] for row in loop.history[locked - 1:])
    return found, loop


async def ref_lost_in_pull_in(dut):
    record = Record("ref_lost_in_pull_in")
    points, mismatched, details = [], 0, []
    for index in range(STOP_POINTS):
        found, loop = await pull_in_point(dut, record, index * STOP_SPACING)
        points.append(found)
        mismatched += loop.mismatched
        details += loop.mismatches[:1]
    relocked = [point for point in points if "relock_us" in point]
    record.equal("points_relocked", len(relocked), STOP_POINTS)
    record.at_most("slowest_relock_us", max((point["relock_us"] for point in relocked), default=None),
                   LOCK_LIMIT_US, " us")
    record.equal("points_with_count_slips", sum(point.get("slips") != 0 for point in relocked), 0)
    record.equal("points_lock_kept_through_stop", sum(not point.get("dropped", False) for point in points), 0)
    record.equal("points_loss_of_lock_not_held", sum(not point.get("held", False) for point in points), 0)
    record.equal("points_lock_lost_after_relock", sum(not point["held_lock"] for point in relocked), 0)
    record.at_most("peak_e80_after_relock", max((point["peak_e80"] for point in relocked), default=None),
                   LOCK_BAND - 1)
    realigned = sum(bool(point.get("locked_at_stop")) for point in points)
    record.check("stops_in_lock_and_before_it", 0 < realigned < STOP_POINTS,
                 f"{realigned} stopped in lock, {STOP_POINTS - realigned} before it",
                 "stops both before lock (search rerun) and in lock (R aligned again)")
    detail = "; ".join(details[:3])
    record.check("rtl_equals_model", mismatched == 0, mismatched if not detail else f"{mismatched} ({detail})",
                 "0 cycles where any controller field differs from the RTL")
    record.save()


ref_lost_in_pull_in_case = case(
    "ref_lost_in_pull_in",
    "ff table at 0 C, preset start at the codes and K of a locked FCW 13, adaptive mode, 20 mV droop of 2 us "
    "with FCW 17 written 0.5 us into it, REF stopped for 3 us at 30 points every 10 edges from the first "
    "alignment after the write: lock drops in every stop, loss of lock holds from the stop to the relock, every "
    "point relocks within 15 us of REF's return with no count slip over the 100 cycles after, lock held and "
    "|e| < 0.25 UI there, stops both before and after lock",
    ref_lost_in_pull_in, PULL_IN_START)


async def start_at_fastest_code(dut):
    record = Record("start_at_fastest_code")
    loop = Loop(dut, record, load_table("ff"), temp=CORNER_TEMP["ff"], parameters=RAIL_START)
    await loop.start()
    locked = await loop.run(cycles_in(LOCK_LIMIT_US + 5.0), until=lambda state: state.lock)
    history = loop.history
    record.at_most("lock_time_us", None if locked is None else microseconds(locked), LOCK_LIMIT_US, " us")
    searched = first(history, lambda row: row["state"] == 1)
    record.check("search_started", searched is not None, "never" if searched is None else
                 f"{microseconds(searched):.2f} us", "the search starts again after 256 saturated cycles")
    record.at_least("loss_of_lock_cycles_before_lock", sum(row["loss_of_lock"] for row in history), 1)
    record.check("loss_of_lock_held", not flag_dropped([row["loss_of_lock"] for row in history]),
                 int(not flag_dropped([row["loss_of_lock"] for row in history])), "once set, held to the end")
    if locked is not None:
        await loop.run(TAIL_CYCLES)
        record.equal("count_slips_after_lock", count_slips(loop.history, locked - 1), 0)
        record.at_most("peak_e80_after_lock", peak_e80(loop.history, locked, len(loop.history)), LOCK_BAND - 1)
    loop.finish()
    record.save()


RAIL_START = {"FCW": 13 * FCW16, "START": 1, "PRESET_BAND": 0, "PRESET_FINE": 0}

start_at_fastest_code_case = case(
    "start_at_fastest_code",
    "ff table at 0 C, FCW 13, preset start at band 0 and fine 0 (about 11 GHz, beyond the unwrap window): the "
    "search starts again after 256 saturated cycles, lock within 15 us, loss of lock set and held, then 100 "
    "cycles with no count slip and |e| < 0.25 UI",
    start_at_fastest_code, RAIL_START)


# Calibration in a droop (R23, R34): locked at FCW 16 on the ss or ff table, then FCW 10 and 16 written in turn,
# each 0.1 to 1.9 us into a droop of 2 us; K after each relock within 5% of the table's at the locked codes.
DROOP_WRITE_US = (0.1, 0.55, 1.0, 1.45, 1.9)
DROOP_FCWS = (10, 16)
DROOP_US = 2.0
DROOP_STARTS = {corner: preset_lock(corner, 16) for corner in ("ss", "ff")}


async def calibration_in_droop(dut, corner, millivolts):
    record = Record(f"calibration_in_droop_{corner}_{millivolts}mv")
    table = load_table(corner)
    loop = Loop(dut, record, table, temp=CORNER_TEMP[corner], parameters=DROOP_STARTS[corner])
    await loop.start()
    if await loop.run(cycles_in(LOCK_LIMIT_US), until=lambda state: state.lock) is None:
        raise AssertionError("no lock from the preset start, so the case cannot go on")
    await loop.run(100)
    nominal, low = loop.vdd_nominal, loop.vdd_nominal - millivolts * 1e-3
    errors, relocks = [], []
    for index, write_us in enumerate(DROOP_WRITE_US):
        fcw = DROOP_FCWS[index % 2]
        await loop.run(cycles_in(write_us), vdd=low)
        start = len(loop.history)
        loop.write("fcw", fcw * FCW16)
        await loop.run(cycles_in(DROOP_US - write_us), vdd=low)
        relocked = await loop.run(cycles_in(LOCK_LIMIT_US), vdd=nominal, until=lambda state: state.lock)
        if relocked is None:
            errors.append(None)
            relocks.append(None)
            continue
        relocks.append(microseconds(len(loop.history) - start))
        await loop.run(100)
        row = loop.history[-1]
        k_true = table.fine_step_ui(row["band"], row["fine"], loop.plant.temp, nominal, fcw)
        errors.append(100 * (row["k"] / K_SCALE / k_true - 1))
    found = [error for error in errors if error is not None]
    record.equal("writes_relocked", len(found), len(DROOP_WRITE_US))
    record.check("k_error_pct", bool(found) and max(map(abs, found)) <= 5.0,
                 ", ".join("none" if error is None else f"{error:+.2f}" for error in errors),
                 "every write within 5% of the table's K at the locked codes")
    record.at_most("slowest_relock_us", max((t for t in relocks if t is not None), default=None),
                   LOCK_LIMIT_US, " us")
    record.equal("lock_rule_misses", lock_rule_misses(loop.history), 0)
    loop.finish()
    record.save()


for _corner in ("ss", "ff"):
    for _fcw in (10, 20):
        _name = f"gain_converge_{_corner}_{_fcw}"
        globals()[_name] = case(
            _name,
            f"{_corner} table at {CORNER_TEMP[_corner]:g} C, FCW {_fcw}, cold start and {GAIN_DECISIONS} LMS decisions "
            "after lock: the in-lock scale leaves its reset value of 0.125, stays within 10% of the mean of its "
            f"last 4 decisions from at most {CONVERGE_LIMIT_US:g} us after lock, moves both ways in its last 8 "
            "steps, lies between 1/64 and 1, and lock holds inside 0.25 UI throughout",
            lambda dut, corner=_corner, fcw=_fcw: gain_converge(dut, corner, fcw),
            {"FCW": _fcw * FCW16})


for _corner in ("ss", "ff"):
    for _millivolts in (9, 20):
        _name = f"calibration_in_droop_{_corner}_{_millivolts}mv"
        globals()[_name] = case(
            _name,
            f"{_corner} table at {CORNER_TEMP[_corner]:g} C, preset start in lock at FCW 16, then FCW 10 and 16 "
            f"written in turn 0.1, 0.55, 1.0, 1.45 and 1.9 us into droops of {_millivolts} mV of 2 us: every write "
            "relocks within 15 us, and K is within 5% of the table's at the locked codes",
            lambda dut, corner=_corner, millivolts=_millivolts: calibration_in_droop(dut, corner, millivolts),
            DROOP_STARTS[_corner])


def scale_frozen_checks(record, history):
    """The LMS moved the scale in PLL-mode lock, and adaptive mode left it and the probe alone."""
    entered = first(history, lambda row: row["state"] == S_ADAPTIVE)
    if entered is None:
        raise AssertionError("adaptive mode was not entered")
    record.at_least("scale_steps_before_adaptive", len(scale_steps(history, 0, entered)), 2)
    record.equal("scale_steps_in_adaptive", len(scale_steps(history, entered - 1)), 0)
    record.equal("probe_active_cycles_in_adaptive", sum(row["correlation"] != 0 for row in history[entered:]), 0)
