from types import SimpleNamespace

from kayra import readout

# STATES
INIT, SEARCH, MEASURE, DIVIDE, ALIGN, ACQUIRE, PLL, ADAPTIVE, FAIL = range(9)
STATE_NAMES = ("init", "search", "measure", "divide", "align", "acquire", "pll", "adaptive", "fail")

# REGISTER MAP: name, address, width, reset value
REGISTERS = (
    ("fcw", 0, 9, 256),
    ("mode", 1, 2, 0),
    ("start", 2, 1, 0),
    ("alpha_normal", 3, 22, 65648),
    ("rho_normal", 4, 22, 1027),
    ("alpha_fast", 5, 22, 152322),
    ("rho_fast", 6, 22, 5532),
    ("rho_adaptive", 7, 28, 10737),
    ("lock_threshold", 8, 8, 20),
    ("lock_count", 9, 8, 64),
    ("loss_threshold", 10, 12, 120),
    ("loss_count", 11, 4, 4),
    ("hold_ratio", 12, 8, 41),
    ("hold_cycles", 13, 12, 500),
    ("adaptive_loss_ratio", 14, 8, 82),
    ("adaptive_loss_cycles", 15, 12, 1000),
    ("preset_band", 16, 5, 16),
    ("preset_fine", 17, 8, 128),
    ("preset_phase", 18, 12, 0),
    ("k", 19, 16, 2425),
    ("h", 20, 12, 2400),
    ("kp_normal", 21, 32, None),
    ("ki_normal", 22, 32, None),
    ("kp_fast", 23, 32, None),
    ("ki_fast", 24, 32, None),
    ("ka", 25, 32, None),
    ("probe_amplitude", 32, 16, 2097),
    ("probe_period", 33, 8, 64),
    ("lms_length", 34, 8, 16),
    ("lms_step", 35, 4, 5),
    ("lms_first_step", 36, 4, 2),
    ("lms_target", 37, 12, 901),
    ("lock_scale", 38, 16, 2048),
)
ADDRESS = {name: address for name, address, _, _ in REGISTERS}
ADDRESS.update(status=26, codes=27, integrator=28, phase=29, integrator_low=30)
WIDTH = {name: width for name, _, width, _ in REGISTERS}
LOOP_REGISTERS = [name for name, address, _, _ in REGISTERS if 19 <= address <= 25]
READ_ONLY = ["lock_scale"]
SETTINGS = [name for name, _, _, _ in REGISTERS if name not in LOOP_REGISTERS + READ_ONLY]
ADDRESS_BITS = 6

E_LIMIT = 10160          # 127 UI in 1/80 UI
LOCK_OFFSET = 4          # 0.05 UI
GAIN_MAX = 2**32 - 1
I_MAX = 2**40 - 1        # u8.32
DF_LIMIT = 511
HOP_LOW, HOP_HIGH = 16, 239
SEARCH_WINDOW, SUB_WINDOW, SETTLE = 16, 16, 2
ROUND_LAST = 15                      # 16 sub-windows, 256 cycles, of each code
CODES = 6                            # fine 64 and 192 on the chosen band, then the four slots
CORRECT_WINDOW, CORRECT_MID = 513, 257
HOP_SPACING = 63
BOUNDARIES = 31
H_MAX, G_MAX = 2**12 - 1, 2**13 - 1
ACQUIRE_CYCLES = 64
DIVIDE_STEPS, DIVIDE_DONE = 48, 49
PRODUCT_STEPS = 20
STALL_EDGES = 4
MASK32, HALF32 = 2**32 - 1, 2**31
MASK14, HALF14 = 2**14 - 1, 2**13

# LOOP-GAIN CONTROL
SCALE_BITS = 14                         # lock_scale is u2.14
SCALE_MIN, SCALE_MAX = 256, 2**16 - 1
PULSE_STEPS, PULSE_DONE = 40, 41
PULSE_SHIFT = 21                        # 2A/K in u8.24 is amplitude * 5 * 2**21 / k
CORRELATION_BITS = 48


def wrap(value, bits):
    return value & ((1 << bits) - 1)


def signed(value, bits):
    value = wrap(value, bits)
    return value - (1 << bits) if value >> (bits - 1) else value


def clamp(value, low, high):
    return low if value < low else high if value > high else value


# H WINDOWS: slot 1 is band c-1, 2 is c-2, 3 is c+1 and 4 is c+2 around the chosen band c

def slot_valid(slot, chosen):
    return {1: chosen >= 1, 2: chosen >= 2, 3: chosen <= 30, 4: chosen <= 29}.get(slot, False)


def slot_after(slot, chosen):
    return next((later for later in range(slot + 1, 5) if slot_valid(later, chosen)), 0)


def slot_band(slot, chosen):
    return wrap(chosen + {1: -1, 2: -2, 3: 1}.get(slot, 2), 5)


def slot_boundary(slot, chosen):
    """The boundary between a slot's band and the next band toward the chosen one."""
    return wrap(chosen + {1: -1, 2: -2, 3: 0}.get(slot, 1), 5)


def code_after(code, chosen):
    """The next code of a calibration round after code, or 0 when the round is over."""
    return next((later for later in range(code + 1, CODES) if later == 1 or slot_valid(later - 1, chosen)), 0)


def code_band(code, chosen):
    return chosen if code < 2 else slot_band(code - 1, chosen)


def band_lines(band):
    return band


def fine_lines(fine):
    return (fine & 31) | ((1 << (fine >> 5)) - 1) << 5


def normalised(numerator, k):
    return wrap(numerator // k, 32) if k else 2**32 - 1


# LOOP-GAIN CONTROL

def gain_control_active(loop, s, frozen=False):
    """Probe and LMS run in PLL-mode lock on the normal setting, with a probe and a decision to make."""
    return bool(loop.state == PLL and loop.lock and not frozen and not s["mode"] and s["probe_amplitude"]
                and s["probe_period"] >> 1 and s["lms_length"])


def probe_pulse(loop, s, active):
    """The one-edge pulse of 2A/K in u8.32 fine code at each edge of the square wave; a high probe is ahead."""
    if not active:
        return 0
    high = loop.probe_count < s["probe_period"] >> 1
    if high == loop.probe_high:
        return 0
    return -(loop.probe_pulse << 8) if high else loop.probe_pulse << 8


def gain_control(loop, target, s, active, fine_real, hopped):
    """Registers of the probe, its correlation with the PI output, the LMS and the scaled gains.

    Reads every old value from loop before it writes target, which may be loop itself.
    """
    scale = loop.lock_scale
    kp_locked = min((loop.kp_normal * scale) >> SCALE_BITS, GAIN_MAX)
    ki_locked = min((loop.ki_normal * scale) >> SCALE_BITS, GAIN_MAX)

    # 2A/K from a restoring divider of its own, rerun every PULSE_DONE + 1 edges
    step = loop.pulse_step
    if step == 0:
        target.pulse_numerator = (s["probe_amplitude"] * 5) << PULSE_SHIFT
        target.pulse_divisor = loop.k
        target.pulse_step = 1
    elif step <= PULSE_STEPS:
        target.pulse_step = step + 1
    else:
        divisor = loop.pulse_divisor
        target.probe_pulse = min(loop.pulse_numerator // divisor, GAIN_MAX) if divisor else GAIN_MAX
        target.pulse_step = 0
    target.kp_locked, target.ki_locked = kp_locked, ki_locked

    if not active:
        target.probe_count = target.correlation = target.lms_periods = target.lms_moved = target.lms_pending = 0
        target.lms_spoiled = 1
        target.lms_shift = s["lms_first_step"]
        return

    # sign-sign LMS on the decision of the edge before: the step shrinks by half at each reversal,
    # down to lms_step
    if loop.lms_pending:
        down = loop.lms_above
        shift = loop.lms_shift
        if loop.lms_moved and down != loop.lms_down and shift < s["lms_step"]:
            shift += 1
        delta = scale >> shift
        target.lock_scale = clamp(scale - delta if down else scale + delta, SCALE_MIN, SCALE_MAX)
        target.lms_shift, target.lms_moved, target.lms_down = shift, 1, down

    # correlation of the probe's sign with the PI output, in u8.24 fine code
    half = s["probe_period"] >> 1
    count = loop.probe_count
    high = count < half
    correction = ((fine_real >> 8) + 2**39) % 2**40 - 2**39
    correlation = loop.correlation + (correction if high else -correction)
    spoiled = loop.lms_spoiled or hopped
    periods = loop.lms_periods
    pending = 0

    # A window runs from a quarter period to the next, so a linear drift of the code cancels in it.
    quarter = half >> 1
    if count == (quarter - 1 if quarter else s["probe_period"] - 1):
        correlation -= (loop.probe_pulse * s["lms_target"]) >> 9
        periods += 1
        if periods >= s["lms_length"]:
            # the decision steps the scale on the next edge, which keeps the step off the loop path
            target.lms_above = int(signed(correlation, CORRELATION_BITS) > 0)
            pending = int(not spoiled)
            correlation = periods = spoiled = 0
    target.correlation = signed(correlation, CORRELATION_BITS)
    target.lms_periods = periods
    target.lms_spoiled = int(bool(spoiled))
    target.lms_pending = pending
    target.probe_high = int(high)
    target.probe_count = 0 if count >= s["probe_period"] - 1 else count + 1


def folded_p(loop, gain_select):
    """Half of P's 16-cycle average, on the scaled KP within the two levels around the lock point."""
    if gain_select:
        return (loop.kp_fast * (loop.e_average >> 1)) << 4
    near = clamp(loop.e_average, -LOCK_OFFSET << 4, LOCK_OFFSET << 4)
    return (loop.kp_locked * (near >> 1) + loop.kp_normal * ((loop.e_average - near) >> 1)) << 4


_READINGS = {}


def readings(M0):
    """F, m and c_ref of every read-out word, which do not depend on the last N."""
    if M0 not in _READINGS:
        found = [readout.read(word, 0, 16, M0) for word in range(2**readout.WORD_BITS)]
        _READINGS[M0] = tuple((reading.F, reading.m, reading.c_ref) for reading in found)
    return _READINGS[M0]


class Registers:
    """The loop's registers by name. A plain class, since its attributes are read faster than a namespace's."""

    def __init__(self, **values):
        self.__dict__.update(values)


class Controller:
    """Bit-true copy of kayra_logic: one call to clock() is one rising edge of CKR."""

    def __init__(self, M0=readout.M0, **registers):
        unknown = sorted(set(registers) - set(WIDTH))
        if unknown:
            raise ValueError(f"unknown registers {unknown}; expected names from {sorted(WIDTH)}")
        readout._integer("M0", M0, 0, 6)
        self.M0 = M0
        self.readings = readings(M0)
        values = {name: reset for name, _, _, reset in REGISTERS if reset is not None}
        values.update({name: value for name, value in registers.items() if name in values})
        for name, value in values.items():
            readout._integer(name, value, 0, 2**WIDTH[name] - 1)
        k = values["k"]
        for gain, source, shift in (("kp_normal", "alpha_normal", 16), ("ki_normal", "rho_normal", 16),
                                    ("kp_fast", "alpha_fast", 16), ("ki_fast", "rho_fast", 16),
                                    ("ka", "rho_adaptive", 13)):
            value = registers.get(gain, normalised(values[source] << shift, k))
            values[gain] = readout._integer(gain, value, 0, 2**32 - 1)
        self.reset_values = values
        start = values["start"]
        self.start_band = values["preset_band"] if start else 16
        self.start_fine = values["preset_fine"] if start else 128
        self.write_toggle = 0
        self.write_address = 0
        self.write_data = 0
        self.reset()

    # RESET

    def reset(self):
        """Assert and release the asynchronous reset; the next two CKR edges release the core."""
        self.reset_sync = [0, 0]
        self._core_reset()
        self.watch_reset_sync = [0, 0]
        self._watchdog_reset()

    def _core_reset(self):
        values = self.reset_values
        self.settings = {name: values[name] for name in SETTINGS}
        self.fcw_error = 0
        self.toggle_sync = [0, 0]
        self.toggle_seen = 0
        self.ckr_count = 0
        self.ckr_gray = 0
        self.lost_sync = [0, 0]
        self.loop = Registers(
            state=INIT, n=0, r80=0, sd_acc=0, e80=0, F=0, m=0, c_ref=0,
            band=self.start_band, fine=self.start_fine, integ=self.start_fine << 32,
            acquired=0, timer=0, mark=0, band_search=0, search_bit=4, window=0,
            sub=0, code_sum=[0] * CODES, code_base=[0] * CODES, round_advance=[0] * CODES, pausing=0,
            pause_edges=0, d_slot=[0] * 4, slot=0, g_last=0,
            d64=0, d192=0, band_chosen=0, divide_index=0, divide_step=0,
            numerator=0, divisor=0, product_index=0, product_count=0, product=0, target_squared=0,
            product_cross=0, product_mixed=0, product_numerator=0, product_denominator=0,
            lock=0, loss_of_lock=0, cal_fail=0, lock_run=0, loss_run=0, adaptive_run=0,
            df_history=[0] * 16, slip8=0, slip8_before=0, holding=0, saved_valid=0,
            hold_timer=0, hold_base=0, integ_saved=0, e_average=0, lost_seen=0,
            probe_count=0, probe_high=0, probe_pulse=0, pulse_step=0, pulse_numerator=0, pulse_divisor=0,
            correlation=0, lms_periods=0, lms_spoiled=1, lms_shift=0, lms_moved=0, lms_down=0, lms_pending=0,
            lms_above=0,
            kp_locked=0, ki_locked=0, lock_scale=values["lock_scale"],

            frozen=0, lock_at_stop=0, stuck_run=0, h_bank=[values["h"]] * BOUNDARIES,
            h_valid=2**BOUNDARIES - 1, hop_wait=0, correcting=0, correct_up=0, correct_timer=0,
            correct_boundary=0, correct_mark=0, correct_mid=0,
            **{name: values[name] for name in LOOP_REGISTERS})

    def _watchdog_reset(self):
        self.gray_meta = self.gray_sync = self.gray_last = 0
        self.stalled = 0
        self.ref_lost = 0

    # REGISTER INTERFACE

    def write(self, name, value):
        """Present a write; it takes effect on the third CKR edge after it, as through the RTL's strobe."""
        if name not in ADDRESS:
            raise ValueError(f"unknown register {name!r}")
        readout._integer(name, value, 0, 2**32 - 1)
        self.write_address = ADDRESS[name]
        self.write_data = value
        self.write_toggle ^= 1

    def read(self, name):
        """The register read multiplexer."""
        if name not in ADDRESS:
            raise ValueError(f"unknown register {name!r}")
        loop = self.loop
        if name in self.settings:
            return self.settings[name]
        if name in LOOP_REGISTERS or name in READ_ONLY:
            return getattr(loop, name)
        if name == "status":
            return loop.state << 4 | self.fcw_error << 3 | loop.cal_fail << 2 | self.loss_of_lock << 1 | self.lock
        if name == "codes":
            return loop.band << 8 | loop.fine
        if name == "integrator":
            return loop.integ >> 8
        if name == "integrator_low":
            return loop.integ & 0xFF
        return wrap(loop.c_ref << 23 | loop.m << 20 | loop.F << 16 | wrap(loop.e80, 16), 32)

    @property
    def lock(self):
        return int(self.loop.lock and not self.ref_lost)

    @property
    def loss_of_lock(self):
        return int(self.loop.loss_of_lock or self.ref_lost)

    # WATCHDOG

    def wdclk(self, edges=1):
        """Rising edges of wdclk, for example while CKR is stopped."""
        readout._integer("edges", edges, 0, 2**31)
        for _ in range(edges):
            released = self.watch_reset_sync[1]
            self.watch_reset_sync = [1, self.watch_reset_sync[0]]
            if not released:
                continue
            changed = self.gray_sync != self.gray_last
            self.gray_meta, self.gray_sync, self.gray_last = self.ckr_gray, self.gray_meta, self.gray_sync
            if changed:
                self.stalled = 0
                self.ref_lost = 0
            elif self.stalled != STALL_EDGES:
                self.stalled += 1
            else:
                self.ref_lost = 1
                # the flag sets the loop's freeze asynchronously once the core is out of reset
                if self.reset_sync[1]:
                    self.loop.frozen = 1

    # CKR EDGE

    def clock(self, word, wdclk_edges=0):
        """wdclk_edges rising edges of wdclk, then one rising edge of CKR with word o[10:0] at the input."""
        self.edge(word, wdclk_edges)
        return self.snapshot()

    def edge(self, word, wdclk_edges=0):
        """clock() without the snapshot, for a caller that reads only recorded() after most edges."""
        readout._integer("word", word, 0, 2**readout.WORD_BITS - 1)
        self.wdclk(wdclk_edges)
        released = self.reset_sync[1]
        self.reset_sync = [1, self.reset_sync[0]]
        if released:
            self._edge(word)

    def recorded(self):
        """band, fine, e80, lock, loss_of_lock, cal_fail, state, k, h and integrator, as in the snapshot."""
        loop = self.loop
        return (loop.band, loop.fine, loop.e80, self.lock, self.loss_of_lock, loop.cal_fail, loop.state, loop.k,
                loop.h, loop.integ)

    def snapshot(self):
        loop = self.loop
        return SimpleNamespace(
            band=loop.band, fine=loop.fine, b_lines=band_lines(loop.band), f_lines=fine_lines(loop.fine),
            e80=loop.e80, F=loop.F, m=loop.m, c_ref=loop.c_ref, N=loop.n, R80=loop.r80,
            lock=self.lock, loss_of_lock=self.loss_of_lock, cal_fail=loop.cal_fail,
            fcw_error=self.fcw_error, state=loop.state, state_name=STATE_NAMES[loop.state],
            k=loop.k, h=loop.h, integrator=loop.integ, kp_normal=loop.kp_normal,
            ki_normal=loop.ki_normal, kp_fast=loop.kp_fast, ki_fast=loop.ki_fast, ka=loop.ka,
            holding=loop.holding, fcw=self.settings["fcw"], mode=self.settings["mode"],
            lock_scale=loop.lock_scale, probe_pulse=loop.probe_pulse, correlation=loop.correlation)

    def _edge(self, word):
        settings = self.settings

        # write strobe and FCW check
        write_now = self.toggle_sync[1] != self.toggle_seen
        address, data = self.write_address, self.write_data
        fcw_write = fcw_legal = restart = clear_status = False
        if write_now:
            fcw = settings["fcw"]
            fcw_write = address == ADDRESS["fcw"]
            fcw_legal = data >> 9 == 0 and 10 <= (data >> 4) & 31 <= 20
            restart = fcw_write and fcw_legal and (data >> 4) & 31 != fcw >> 4
            clear_status = address == ADDRESS["status"]
        ref_lost_sync = self.lost_sync[1]

        self._loop_edge(word, settings, write_now, address, data, restart, clear_status, ref_lost_sync)

        # register block
        self.toggle_seen = self.toggle_sync[1]
        self.toggle_sync = [self.write_toggle, self.toggle_sync[0]]
        if write_now:
            if clear_status:
                self.fcw_error = 0
            if fcw_write:
                self.fcw_error = int(not fcw_legal)
                if fcw_legal:
                    self.settings["fcw"] = data & 0x1FF
            for name in SETTINGS:
                if name != "fcw" and ADDRESS[name] == address:
                    self.settings[name] = wrap(data, WIDTH[name])

        # activity count for the watchdog and the synchronised release
        self.ckr_count = wrap(self.ckr_count + 1, 3)
        self.ckr_gray = self.ckr_count ^ (self.ckr_count >> 1)
        self.lost_sync = [self.ref_lost, self.lost_sync[0]]

    def _loop_edge(self, word, s, write_now, address, data, restart, clear_status, ref_lost_sync):
        loop = self.loop
        if (ACQUIRE <= loop.state <= ADAPTIVE and loop.stuck_run < 256
                and not (write_now or ref_lost_sync or loop.lost_seen or loop.frozen or self.ref_lost)):
            self._tracking_edge(word, s)
        else:
            self._general_edge(word, s, write_now, address, data, restart, clear_status, ref_lost_sync)

    def _general_edge(self, word, s, write_now, address, data, restart, clear_status, ref_lost_sync):
        loop = self.loop
        state = loop.state
        fcw = s["fcw"]
        preset_start = s["start"]
        adaptive = s["mode"] & 1
        gain_select = s["mode"] >> 1

        # read-out
        reading = readout.read(word, loop.n, fcw >> 4, self.M0)
        F_now, m_now, c_ref_now, n_unwrap = reading.F, reading.m, reading.c_ref, reading.N

        # alignment at the lock point
        use_preset = state == INIT and preset_start
        preset_ui = signed(s["preset_phase"] >> 4, 8) if use_preset else 0
        tenths_sum = F_now + (s["preset_phase"] & 15 if use_preset else 0)
        align_steps = preset_ui + (2 if tenths_sum >= 17 else 1 if tenths_sum >= 7 else 0)
        r80_aligned = wrap((c_ref_now + align_steps) * 80 + 16, 32)

        # phase error
        aligning = state == ALIGN or (state == INIT and preset_start)
        n_new = c_ref_now if aligning or state == INIT else n_unwrap
        v80 = wrap(n_new * 80 + F_now * 8, 32)
        r80_new = r80_aligned if aligning else wrap(loop.r80 + fcw * 5, 32)
        e_sat = clamp(signed(r80_new - v80 - LOCK_OFFSET, 32), -E_LIMIT, E_LIMIT)

        # frequency error over 8 cycles
        v80_last = wrap(loop.n * 80 + loop.F * 8, 32)
        advance = wrap(v80 - v80_last, 32)
        df = clamp(signed(fcw * 5 - advance, 32), -DF_LIMIT, DF_LIMIT)
        history = loop.df_history
        slip8_new = signed(loop.slip8 + df - history[7], 14)
        slip8_before_new = signed(loop.slip8_before + history[7] - history[15], 14)
        step8 = signed(slip8_new - slip8_before_new, 14)
        hold_limit = signed((fcw * 40 * s["hold_ratio"]) >> 12, 14)
        adaptive_limit = signed((fcw * 40 * s["adaptive_loss_ratio"]) >> 12, 14)
        slip8_size = -slip8_new if slip8_new < 0 else slip8_new

        # adaptive hold
        hold_start = state == ADAPTIVE and not loop.holding and step8 > hold_limit
        fell_back = loop.holding and signed(slip8_new - loop.hold_base, 14) <= hold_limit
        timed_out = loop.holding and not fell_back and loop.hold_timer <= 1
        recovered = state == ADAPTIVE and not loop.holding and loop.saved_valid and step8 < -hold_limit
        restore = fell_back or recovered

        # restarts
        frozen = loop.frozen or self.ref_lost
        released = loop.lost_seen and not ref_lost_sync
        realign = released and loop.lock_at_stop and state >= ALIGN and state != FAIL
        search_again = bool(restart or loop.stuck_run >> 8
                            or (released and not realign and state not in (FAIL, INIT)))

        # loop filter
        pi_active = state in (ACQUIRE, PLL)
        adaptive_active = state == ADAPTIVE
        entering = state == PLL and loop.lock and adaptive and not released and not search_again
        kp = loop.kp_fast if gain_select else loop.kp_normal
        ki = loop.ki_fast if gain_select else loop.ki_normal
        # In PLL-mode lock on the normal setting the two quantiser levels around the lock point take the
        # in-lock scale, and an error beyond them loses 0.05 UI (1 - scale), so a real error sees the
        # design gain. The edge that enters adaptive mode folds half of P's average, mapped the same way.
        scaled = state == PLL and loop.lock and not gain_select and not entering
        kp_near = loop.kp_locked if scaled else kp
        ki_near = loop.ki_locked if scaled else ki
        e_near = clamp(e_sat, -LOCK_OFFSET, LOCK_OFFSET)
        # The edge that enters adaptive mode moves half of P's 16-cycle average into I and drops P. In the
        # tail of a critically damped loop the other half is the frequency that returns the phase error.
        if not pi_active:
            p_term = 0
        elif entering:
            p_term = folded_p(loop, gain_select)
        else:
            p_term = (kp_near * e_near + kp * (e_sat - e_near)) << 8
        p_fold = p_term if entering else 0
        p_out = 0 if entering else p_term
        e_average_new = loop.e_average + (((e_sat << 4) - loop.e_average) >> 4)
        if pi_active:
            i_term = (ki_near * e_near + ki * (e_sat - e_near)) << 8
        elif adaptive_active and not loop.holding and not hold_start:
            i_term = loop.ka * slip8_new
        else:
            i_term = 0
        integ_new = clamp(loop.integ - i_term - p_fold, 0, I_MAX)
        stop_low = loop.band == 0 and loop.fine == 0
        stop_high = loop.band == 31 and loop.fine == 255
        if (stop_low and integ_new < loop.integ) or (stop_high and integ_new > loop.integ):
            integ_new = loop.integ
        integ_filtered = loop.integ_saved if restore else integ_new
        fine_real = integ_filtered - p_out

        # probe of the loop-gain control
        control = gain_control_active(loop, s, frozen)
        fine_probed = fine_real + probe_pulse(loop, s, control)

        # sigma-delta on the least bit
        sd_sum = loop.sd_acc + ((fine_probed >> 16) & 0xFFFF)
        fine_sum = (fine_probed >> 32) + (sd_sum >> 16)
        saturated = fine_sum < 0 or fine_sum > 255
        fine_loop = 0 if fine_sum < 0 else 255 if fine_sum > 255 else fine_sum

        # drift tracking
        band = loop.band
        loop_running = (pi_active or adaptive_active) and not frozen
        # adaptive mode keeps no phase, so there e may sit at its limit after a droop
        stuck_now = loop_running and not loop.lock and (saturated or (pi_active and abs(e_sat) == E_LIMIT))
        integ_code = integ_filtered >> 32
        hop_up = loop_running and loop.hop_wait == 0 and integ_code > HOP_HIGH and band < 31
        hop_down = loop_running and loop.hop_wait == 0 and integ_code < HOP_LOW and band > 0
        hop_boundary = band if hop_up or band == 0 else band - 1
        hop_neighbour = (1 if band == 0 else band - 1) if hop_up else (29 if band == 31 else band)
        h_hop = loop.h_bank[hop_boundary if loop.h_valid >> hop_boundary & 1 else hop_neighbour]
        h_codes = wrap((h_hop + 8) >> 4, 8)
        fine_hopped = fine_loop - h_codes if hop_up else fine_loop + h_codes
        fine_tracked = clamp(fine_hopped, 0, 255) if hop_up or hop_down else fine_loop

        def shift_h(value):
            moved = value + (-(h_hop << 28) if hop_up else (h_hop << 28) if hop_down else 0)
            return clamp(moved, 0, I_MAX)

        integ_tracked = shift_h(integ_filtered)
        saved_tracked = shift_h(loop.integ_saved)

        # correction of H after a hop
        correct_start = (hop_up or hop_down) and state == PLL and loop.lock
        correct_stop = hop_up or hop_down or state != PLL or frozen or search_again
        correct_end = loop.correcting and not correct_stop and loop.correct_timer == 1
        correct_codes = signed((2 * loop.correct_mid - loop.correct_mark - (loop.integ >> 24) + 8) >> 4, 14)
        h_corrected = loop.h_bank[loop.correct_boundary] + (-correct_codes if loop.correct_up else correct_codes)

        # window measurements
        window_start = loop.timer == SUB_WINDOW + 1 and not frozen
        window_end = loop.timer == 1 and not frozen
        window_advance = wrap(v80 - loop.mark, 32)
        probe = wrap(loop.band_search | 1 << loop.search_bit, 5)
        probe_fast = window_advance >= fcw * 80
        window, sub = loop.window, loop.sub
        sub_advance = window_advance & 0xFFFF
        first_round = sub == 0
        sub_change = sub_advance - loop.code_base[window]
        step_limit = wrap((fcw * 80 * s["hold_ratio"]) >> 12, 14)
        step_seen = not first_round and abs(sub_change) > step_limit
        code_next = code_after(window, loop.band_chosen)
        last_code = code_next == 0
        pause_over = loop.pausing and loop.pause_edges >= 2 * s["hold_cycles"]
        pause = step_seen and not pause_over and (loop.pausing or sub_change < 0)

        # normalisation
        target = wrap(fcw * 160, 18)
        slot = loop.slot
        d64, d192, dn = loop.d64, loop.d192, loop.d_slot[(slot - 1) & 3]
        h_balance = signed(2 * loop.product_cross - loop.product_mixed, 38)
        fine_balance = signed(d64 + d192 - 2 * target, 38)
        index = loop.divide_index
        products_needed = loop.divide_step == 0 and index <= 1 and loop.product_index != 3
        operands = {
            (0, 0): (target, target),
            (0, 1): (loop.target_squared, wrap(d64 - d192, 16)),
            (1, 1): (dn, wrap(d64 + d192, 19)),
            (1, 2): (dn, wrap(d64 - d192, 18)),
        }.get((index & 1, loop.product_index), (d64, d192))
        if index == 0:
            numerator, denominator = loop.product_numerator, loop.product_denominator
        elif index == 1:
            numerator, denominator = wrap(abs(h_balance) << 10, 48), loop.product_denominator
        elif index == 2:
            numerator = wrap(abs(fine_balance) << 6, 48)
            denominator = wrap(d64 - d192, 18)
        else:
            source, shift = (("alpha_normal", 16), ("rho_normal", 16), ("alpha_fast", 16),
                             ("rho_fast", 16), ("rho_adaptive", 13))[index - 3]
            numerator = wrap(s[source] << shift, 48)
            denominator = loop.k
        divide_result = loop.numerator // loop.divisor if loop.divisor else 2**48 - 1

        def clip32(value):
            return min(value, 2**32 - 1)

        fine_offset = min(divide_result, 383)
        fine_start = 128 - fine_offset if fine_balance < 0 else 128 + fine_offset
        chosen = loop.band_chosen
        h_up_codes = wrap((loop.h_bank[min(chosen, 30)] + 8) >> 4, 8)
        h_down_codes = wrap((loop.h_bank[max(chosen - 1, 0)] + 8) >> 4, 8)
        fine_low = fine_start < 128 - (h_down_codes >> 1)
        fine_high = fine_start > 128 + (h_up_codes >> 1)

        # Each slot's quotient is the distance G of its band from the chosen one, in fine codes.
        g_wrong = h_balance > 0 if slot <= 2 else h_balance < 0
        g_size = 0 if g_wrong else min(divide_result, G_MAX)
        h_measured = g_size - (0 if slot in (1, 3) else loop.g_last)
        start_fail = (fine_start < 0 and loop.band_chosen == 0) or (fine_start > 255 and loop.band_chosen == 31)

        # lock detection
        e_size = abs(e_sat)
        in_band = e_size < s["lock_threshold"]
        out_of_band = e_size > s["loss_threshold"]
        adaptive_inside = slip8_size <= adaptive_limit

        # next codes
        band_next, fine_next = loop.band, loop.fine
        if search_again:
            band_next, fine_next = 16, 128
        elif state == INIT and preset_start:
            band_next, fine_next = s["preset_band"], s["preset_fine"]
        elif loop_running:
            band_next = loop.band + 1 if hop_up else loop.band - 1 if hop_down else loop.band
            fine_next = fine_tracked
        elif state == SEARCH and window_end:
            kept = probe if probe_fast else loop.band_search
            band_next = kept if loop.search_bit == 0 else kept | 1 << (loop.search_bit - 1)
            fine_next = 64 if loop.search_bit == 0 else 128
        elif state == MEASURE and window_end:
            band_next = chosen
            if step_seen or loop.pausing or (last_code and sub != ROUND_LAST):
                fine_next = 64
            elif not last_code:
                band_next = code_band(code_next, chosen)
                fine_next = 192 if code_next == 1 else 128
            else:
                fine_next = 128
        elif state == DIVIDE and index == 2 and loop.divide_step == DIVIDE_DONE and not frozen:
            up = fine_high and chosen < 31
            down = fine_low and chosen > 0
            band_next = chosen + 1 if up else chosen - 1 if down else chosen
            fine_next = clamp(fine_start - (h_up_codes if up else 0) + (h_down_codes if down else 0), 0, 255)

        # REGISTERS
        new = Registers(**vars(loop))
        new.df_history = list(loop.df_history)
        new.h_bank = list(loop.h_bank)
        new.d_slot = list(loop.d_slot)
        new.F, new.m, new.c_ref = F_now, m_now, c_ref_now
        new.n, new.r80, new.e80 = n_new, r80_new, e_sat
        new.band, new.fine = band_next, fine_next
        new.df_history = [df] + history[:15]
        new.slip8, new.slip8_before = slip8_new, slip8_before_new
        new.lost_seen = ref_lost_sync
        if loop.timer and not frozen:
            new.timer = loop.timer - 1
        if window_start:
            new.mark = v80

        if loop_running:
            new.integ = integ_tracked
            new.sd_acc = sd_sum & 0xFFFF
            if loop.saved_valid:
                new.integ_saved = saved_tracked
        if pi_active and not frozen:
            new.e_average = e_average_new
        gain_control(loop, new, s, control, fine_real, band_next != loop.band)

        # H of each boundary
        if not frozen:
            new.lock_at_stop = loop.lock
        new.stuck_run = (loop.stuck_run if loop.stuck_run >> 8 else loop.stuck_run + 1) if stuck_now else 0
        if hop_up or hop_down:
            new.hop_wait = HOP_SPACING
            new.h_bank[hop_boundary] = h_hop
            new.h_valid = loop.h_valid | 1 << hop_boundary
        elif loop.hop_wait:
            new.hop_wait = loop.hop_wait - 1
        if correct_start:
            new.correcting, new.correct_timer = 1, CORRECT_WINDOW
            new.correct_boundary, new.correct_up = hop_boundary, int(hop_up)
            new.correct_mark = integ_tracked >> 24
        elif correct_stop or correct_end:
            new.correcting = 0
        elif loop.correcting:
            new.correct_timer = loop.correct_timer - 1
            if loop.correct_timer == CORRECT_MID:
                new.correct_mid = loop.integ >> 24
        if correct_end:
            new.h_bank[loop.correct_boundary] = clamp(h_corrected, 0, H_MAX)

        if not loop.pausing or state != MEASURE:
            new.pause_edges = 0
        elif not frozen and loop.pause_edges != 0x1FFF:
            new.pause_edges = loop.pause_edges + 1

        # sequence
        if frozen:
            pass
        elif state == INIT:
            new.acquired = preset_start
            if preset_start:
                new.state = PLL
            else:
                new.state, new.band_search, new.search_bit = SEARCH, 0, 4
                new.timer = SEARCH_WINDOW + SETTLE
        elif state == SEARCH:
            if window_end:
                if probe_fast:
                    new.band_search = probe
                if loop.search_bit == 0:
                    new.state = MEASURE
                    new.band_chosen = probe if probe_fast else loop.band_search
                    new.window = new.sub = new.pausing = 0
                    new.code_sum, new.round_advance = [0] * CODES, [0] * CODES
                    new.timer = SUB_WINDOW + SETTLE
                else:
                    new.search_bit = loop.search_bit - 1
                    new.timer = SEARCH_WINDOW + SETTLE
        elif state == MEASURE:
            if window_end:
                new.timer, new.window = SUB_WINDOW + SETTLE, 0
                new.code_base = list(loop.code_base)
            if window_end and (pause or step_seen or loop.pausing):
                new.pausing = int(pause)
                new.round_advance = [0] * CODES
                if step_seen and not pause:
                    new.sub, new.code_sum = 0, [0] * CODES
            elif window_end:
                new.round_advance = list(loop.round_advance)
                new.round_advance[window] = sub_advance
                if first_round:
                    new.code_base[window] = sub_advance
                if not last_code:
                    new.window = code_next
                else:
                    new.code_sum = [wrap(total + advance, 20) for total, advance in zip(loop.code_sum, new.round_advance)]
                    new.round_advance = [0] * CODES
                    if sub != ROUND_LAST:
                        new.sub = sub + 1
                    else:
                        new.d64, new.d192 = wrap(new.code_sum[0] >> 3, 18), wrap(new.code_sum[1] >> 3, 18)
                        new.d_slot = [wrap(total >> 3, 18) for total in new.code_sum[2:]]
                        new.state, new.divide_index, new.divide_step = DIVIDE, 0, 0
                        new.product_index = new.product_count = 0
                        new.slot, new.h_valid = slot_after(0, chosen), 0
        elif state == DIVIDE:
            if products_needed:
                if loop.product_count == 0:
                    new.product = wrap(wrap(operands[0], 48) * wrap(operands[1], 20), 48)
                    new.product_count = PRODUCT_STEPS
                else:
                    new.product_count = loop.product_count - 1
                    if loop.product_count == 1:
                        new.product_index = loop.product_index + 1
                        destination = {(0, 0): ("target_squared", 32), (0, 1): ("product_numerator", 48),
                                       (1, 0): ("product_cross", 36), (1, 1): ("product_mixed", 36)}.get(
                            (index & 1, loop.product_index), ("product_denominator", 36))
                        setattr(new, destination[0], wrap(loop.product, destination[1]))
            elif loop.divide_step == 0:
                new.numerator, new.divisor = numerator, denominator
                new.divide_step = 1
                new.product_index = 0
                if index == 0 and d64 <= d192:
                    new.state, new.cal_fail = FAIL, 1
            elif loop.divide_step <= DIVIDE_STEPS:
                new.divide_step = loop.divide_step + 1
            else:
                new.divide_step = 0
                new.divide_index = wrap(index + 1, 3)
                if index == 0:
                    new.k = min(divide_result, 0xFFFF)
                elif index == 1:
                    boundary = slot_boundary(slot, chosen)
                    new.h_bank[boundary] = clamp(h_measured, 0, H_MAX)
                    new.h_valid = new.h_valid | 1 << boundary
                    new.g_last = g_size
                    if slot_after(slot, chosen):
                        new.slot, new.divide_index = slot_after(slot, chosen), 1
                elif index == 2:
                    if start_fail:
                        new.state, new.cal_fail = FAIL, 1
                    else:
                        new.integ = fine_next << 32
                elif index == 7:
                    new.ka = clip32(divide_result)
                    new.state = ALIGN
                else:
                    setattr(new, ("kp_normal", "ki_normal", "kp_fast", "ki_fast")[index - 3], clip32(divide_result))
        elif state == ALIGN:
            new.state = PLL if loop.acquired else ACQUIRE
            new.timer = ACQUIRE_CYCLES
        elif state == ACQUIRE:
            if loop.timer == 1:
                new.state, new.acquired = ALIGN, 1
        elif state == PLL:
            if loop.lock and adaptive:
                new.state = ADAPTIVE
        elif state == ADAPTIVE:
            if not adaptive:
                new.state = ALIGN

        # lock and loss of lock
        if state == PLL:
            new.lock_run = min(loop.lock_run + 1, 255) if in_band else 0
            new.loss_run = min(loop.loss_run + 1, 15) if out_of_band else 0
            if in_band and wrap(loop.lock_run + 1, 8) >= s["lock_count"]:
                new.lock = 1
            if (out_of_band and wrap(loop.loss_run + 1, 4) >= s["loss_count"]) or saturated:
                new.lock, new.loss_of_lock, new.lock_run = 0, 1, 0
        elif state == ADAPTIVE:
            new.lock_run = min(loop.lock_run + 1, 255) if adaptive_inside else 0
            new.adaptive_run = min(loop.adaptive_run + 1, 4095) if not adaptive_inside else 0
            if adaptive_inside and wrap(loop.lock_run + 1, 8) >= s["lock_count"]:
                new.lock = 1
            if (not adaptive_inside and wrap(loop.adaptive_run + 1, 12) >= s["adaptive_loss_cycles"]) or saturated:
                new.lock, new.loss_of_lock = 0, 1
        else:
            new.lock_run = new.loss_run = new.adaptive_run = 0

        # adaptive hold
        if state != ADAPTIVE:
            new.holding = new.saved_valid = 0
        elif hold_start:
            new.holding = new.saved_valid = 1
            new.integ_saved = loop.integ
            new.hold_base = slip8_before_new
            new.hold_timer = s["hold_cycles"]
        elif fell_back or recovered:
            new.holding = new.saved_valid = 0
        elif timed_out:
            new.holding = 0
        elif loop.holding:
            new.hold_timer = wrap(loop.hold_timer - 1, 12)

        # reference loss
        if ref_lost_sync or frozen:
            new.lock, new.loss_of_lock, new.lock_run = 0, 1, 0
        if realign:
            new.state = ALIGN
        new.frozen = 1 if self.ref_lost else 0 if released else frozen

        # register writes
        if clear_status:
            new.loss_of_lock = 0
        if write_now and address == ADDRESS["h"]:
            new.h_bank = [wrap(data, WIDTH["h"])] * BOUNDARIES
            new.h_valid = 2**BOUNDARIES - 1
        elif write_now and address in range(ADDRESS["k"], ADDRESS["ka"] + 1):
            name = LOOP_REGISTERS[address - ADDRESS["k"]]
            setattr(new, name, wrap(data, WIDTH[name]))

        # restarts
        if search_again:
            new.state, new.band_search, new.search_bit = SEARCH, 0, 4
            new.timer = SEARCH_WINDOW + SETTLE
            new.acquired = 0
        if restart:
            new.integ = self.start_fine << 32
            new.sd_acc = 0
            new.lock = new.loss_of_lock = new.cal_fail = 0
        new.h = new.h_bank[min(new.band, 30)]

        self.loop = new

    def _tracking_edge(self, word, s):
        """_loop_edge in ACQUIRE, PLL and ADAPTIVE on an edge with no write and no reference loss.

        The cycle model spends nearly every edge here, so the registers are updated in place and the
        calibration and restart terms, which are idle in these states, are left out.
        """
        loop = self.loop
        state = loop.state
        fcw = s["fcw"]
        mode = s["mode"]
        adaptive = mode & 1
        gain_select = mode >> 1

        # read-out
        F_now, m_now, c_ref_now = self.readings[word]
        n_last = loop.n
        low = (fcw >> 4) - 16
        n_new = (n_last + low + (c_ref_now - n_last - low) % 32) & MASK32

        # phase error
        v80 = (n_new * 80 + F_now * 8) & MASK32
        r80_new = (loop.r80 + fcw * 5) & MASK32
        e = ((r80_new - v80 - LOCK_OFFSET + HALF32) & MASK32) - HALF32
        e_sat = -E_LIMIT if e < -E_LIMIT else E_LIMIT if e > E_LIMIT else e

        # frequency error over 8 cycles
        df = ((fcw * 5 - v80 + n_last * 80 + loop.F * 8 + HALF32) & MASK32) - HALF32
        df = -DF_LIMIT if df < -DF_LIMIT else DF_LIMIT if df > DF_LIMIT else df
        history = loop.df_history
        slip8_new = ((loop.slip8 + df - history[7] + HALF14) & MASK14) - HALF14
        slip8_before_new = ((loop.slip8_before + history[7] - history[15] + HALF14) & MASK14) - HALF14
        step8 = ((slip8_new - slip8_before_new + HALF14) & MASK14) - HALF14
        hold_limit = signed((fcw * 40 * s["hold_ratio"]) >> 12, 14)
        adaptive_limit = signed((fcw * 40 * s["adaptive_loss_ratio"]) >> 12, 14)

        # adaptive hold
        in_adaptive = state == ADAPTIVE
        holding, saved_valid = loop.holding, loop.saved_valid
        hold_start = in_adaptive and not holding and step8 > hold_limit
        fell_back = holding and ((slip8_new - loop.hold_base + HALF14) & MASK14) - HALF14 <= hold_limit
        timed_out = holding and not fell_back and loop.hold_timer <= 1
        recovered = in_adaptive and not holding and saved_valid and step8 < -hold_limit

        # loop filter
        lock = loop.lock
        entering = state == PLL and lock and adaptive
        if gain_select:
            kp = kp_near = loop.kp_fast
            ki = ki_near = loop.ki_fast
        else:
            kp, ki = loop.kp_normal, loop.ki_normal
            if state == PLL and lock and not entering:
                kp_near, ki_near = loop.kp_locked, loop.ki_locked
            else:
                kp_near, ki_near = kp, ki
        e_near = -LOCK_OFFSET if e_sat < -LOCK_OFFSET else LOCK_OFFSET if e_sat > LOCK_OFFSET else e_sat
        integ, integ_saved = loop.integ, loop.integ_saved
        p_fold = p_out = 0
        if in_adaptive:
            i_term = 0 if holding or hold_start else loop.ka * slip8_new
        else:
            i_term = (ki_near * e_near + ki * (e_sat - e_near)) << 8
            if entering:
                p_fold = folded_p(loop, gain_select)
            else:
                p_out = (kp_near * e_near + kp * (e_sat - e_near)) << 8
        integ_new = integ - i_term - p_fold
        integ_new = 0 if integ_new < 0 else I_MAX if integ_new > I_MAX else integ_new
        band, fine = loop.band, loop.fine
        if (band == 0 and fine == 0 and integ_new < integ) or (band == 31 and fine == 255 and integ_new > integ):
            integ_new = integ
        integ_filtered = integ_saved if fell_back or recovered else integ_new
        fine_real = integ_filtered - p_out

        # probe of the loop-gain control
        control = gain_control_active(loop, s)
        fine_probed = fine_real + probe_pulse(loop, s, control) if control else fine_real

        # sigma-delta on the least bit
        sd_sum = loop.sd_acc + ((fine_probed >> 16) & 0xFFFF)
        fine_sum = (fine_probed >> 32) + (sd_sum >> 16)
        saturated = fine_sum < 0 or fine_sum > 255
        fine_loop = 0 if fine_sum < 0 else 255 if fine_sum > 255 else fine_sum

        # drift tracking
        hop_wait = loop.hop_wait
        integ_code = integ_filtered >> 32
        hop_up = hop_wait == 0 and integ_code > HOP_HIGH and band < 31
        hop_down = hop_wait == 0 and integ_code < HOP_LOW and band > 0
        if hop_up or hop_down:
            if hop_up:
                boundary, neighbour = band, 1 if band == 0 else band - 1
            else:
                boundary, neighbour = band - 1, 29 if band == 31 else band
            h_bank = loop.h_bank
            h_hop = h_bank[boundary if loop.h_valid >> boundary & 1 else neighbour]
            h_bank[boundary] = h_hop
            loop.h_valid |= 1 << boundary
            loop.hop_wait = HOP_SPACING
            h_codes = ((h_hop + 8) >> 4) & 0xFF
            shift = h_hop << 28
            if hop_up:
                band_next, fine_next, shift = band + 1, clamp(fine_loop - h_codes, 0, 255), -shift
            else:
                band_next, fine_next = band - 1, clamp(fine_loop + h_codes, 0, 255)
        else:
            band_next, fine_next, shift = band, fine_loop, 0
            if hop_wait:
                loop.hop_wait = hop_wait - 1
        stuck_now = not lock and (saturated or (not in_adaptive and (e_sat == E_LIMIT or e_sat == -E_LIMIT)))

        # lock detection
        e_size = -e_sat if e_sat < 0 else e_sat
        in_band = e_size < s["lock_threshold"]
        out_of_band = e_size > s["loss_threshold"]
        adaptive_inside = (-slip8_new if slip8_new < 0 else slip8_new) <= adaptive_limit

        # REGISTERS
        timer = loop.timer
        loop.F, loop.m, loop.c_ref = F_now, m_now, c_ref_now
        loop.n, loop.r80, loop.e80 = n_new, r80_new, e_sat
        loop.band, loop.fine = band_next, fine_next
        history.pop()
        history.insert(0, df)
        loop.slip8, loop.slip8_before = slip8_new, slip8_before_new
        if timer:
            loop.timer = timer - 1
        if timer == SUB_WINDOW + 1:
            loop.mark = v80
        integ_tracked = clamp(integ_filtered + shift, 0, I_MAX)

        # correction of H after a hop, on the integrator before this edge
        hopped = hop_up or hop_down
        if hopped and state == PLL and lock:
            loop.correcting, loop.correct_timer, loop.correct_up = 1, CORRECT_WINDOW, int(hop_up)
            loop.correct_boundary, loop.correct_mark = boundary, integ_tracked >> 24
        elif hopped or state != PLL:
            loop.correcting = 0
        elif loop.correcting:
            if loop.correct_timer == 1:
                codes = signed((2 * loop.correct_mid - loop.correct_mark - (integ >> 24) + 8) >> 4, 14)
                boundary = loop.correct_boundary
                loop.h_bank[boundary] = clamp(loop.h_bank[boundary] + (-codes if loop.correct_up else codes), 0, H_MAX)
                loop.correcting = 0
            else:
                if loop.correct_timer == CORRECT_MID:
                    loop.correct_mid = integ >> 24
                loop.correct_timer -= 1
        loop.lock_at_stop = lock
        loop.stuck_run = (loop.stuck_run if loop.stuck_run >> 8 else loop.stuck_run + 1) if stuck_now else 0
        loop.integ = integ_tracked
        loop.h = loop.h_bank[min(band_next, 30)]
        loop.sd_acc = sd_sum & 0xFFFF
        if saved_valid:
            loop.integ_saved = clamp(integ_saved + shift, 0, I_MAX)
        if not in_adaptive:
            loop.e_average += ((e_sat << 4) - loop.e_average) >> 4
        gain_control(loop, loop, s, control, fine_real, band_next != band)

        # sequence, lock and loss of lock
        lock_run = loop.lock_run
        if state == ACQUIRE:
            if timer == 1:
                loop.state, loop.acquired = ALIGN, 1
            loop.lock_run = loop.loss_run = loop.adaptive_run = 0
        elif state == PLL:
            if lock and adaptive:
                loop.state = ADAPTIVE
            loss_run = loop.loss_run
            loop.lock_run = min(lock_run + 1, 255) if in_band else 0
            loop.loss_run = min(loss_run + 1, 15) if out_of_band else 0
            if in_band and wrap(lock_run + 1, 8) >= s["lock_count"]:
                loop.lock = 1
            if (out_of_band and wrap(loss_run + 1, 4) >= s["loss_count"]) or saturated:
                loop.lock, loop.loss_of_lock, loop.lock_run = 0, 1, 0
        else:
            if not adaptive:
                loop.state = ALIGN
            adaptive_run = loop.adaptive_run
            loop.lock_run = min(lock_run + 1, 255) if adaptive_inside else 0
            loop.adaptive_run = 0 if adaptive_inside else min(adaptive_run + 1, 4095)
            if adaptive_inside and wrap(lock_run + 1, 8) >= s["lock_count"]:
                loop.lock = 1
            if (not adaptive_inside and wrap(adaptive_run + 1, 12) >= s["adaptive_loss_cycles"]) or saturated:
                loop.lock, loop.loss_of_lock = 0, 1

        # adaptive hold
        if not in_adaptive:
            loop.holding = loop.saved_valid = 0
        elif hold_start:
            loop.holding = loop.saved_valid = 1
            loop.integ_saved = integ
            loop.hold_base = slip8_before_new
            loop.hold_timer = s["hold_cycles"]
        elif fell_back or recovered:
            loop.holding = loop.saved_valid = 0
        elif timed_out:
            loop.holding = 0
        elif holding:
            loop.hold_timer = wrap(loop.hold_timer - 1, 12)
