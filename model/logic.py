"""Control logic, cycle by cycle."""
import copy
import types

from . import trim

# States and their codes on state[3:0]
STATES = ("RESET", "BIAS", "BAND", "TRIM", "PRESET", "HELPER", "SETTLE", "SKEWCAL", "LOCKED",
          "STANDBY", "WAKE_PRESET", "WAKE_BAND", "ERROR")
(RESET, BIAS, BAND, TRIM, PRESET, HELPER, SETTLE, SKEWCAL, LOCKED, STANDBY, WAKE_PRESET,
 WAKE_BAND, ERROR) = range(len(STATES))

# Trace fields, in the order of a trace line
INPUTS = ("rst_n", "sleep", "we", "addr", "wdata", "lk", "sk")
OUTPUTS = ("state", "b", "g", "d", "ben", "r", "pre_lo", "pre_mid", "pre_hi", "pfd_en", "pd_vco",
           "pd_sspd", "pd_cp", "div_rst", "lock", "rdata")
FB_FIELDS = ("nfb", "t1", "t2", "t3")
FIELDS = ("k",) + INPUTS + FB_FIELDS + OUTPUTS

# Clock and fb edge placement in a trace
CLOCK_PS = 4000             # clk period, 250 MHz
FB_MOST = 3                 # fb edges a trace line can hold
FB_MARGIN_PS = 50           # least distance of an fb edge from a clk edge
FB_SPACING_PS = 300         # least distance between fb edges of one interval

# Sequence counts
BIAS_CYCLES = 32
PRESET_CYCLES = 8
GUARD = 4                   # cycles between the window's end and the read
BAND_SETTLE, BAND_WINDOW = 6, 64
WAKE_SETTLE = 2             # settle of the wake's band check, after its own preset
TRIM_STEPS = ((16, 256), (6, 256), (16, 256), (6, 256))    # settle and window, pre_lo then pre_hi
HELPER_RUN = 8              # lk cycles in a row before the sampler and pump power up
LOCK_RUN = 64               # lk cycles in a row to lock
ACQUIRE_LIMIT = 256         # cycles of HELPER and SETTLE before a time-out
TIMEOUT_LIMIT = 2           # time-outs before the band is searched again
MISS_LIMIT = 4              # lk misses in a block that lose lock
MISS_BLOCK = 64
SKEW_STEPS = (64, 32, 16, 8, 4, 2, 1, 1)
SKEW_CYCLES = 20            # cycles a skew step
SKEW_FIRST_SAMPLE = 4       # cycles for the comparator after a change of d
SKEW_MAJORITY = 9           # late decisions of 16 that make the step late
WAKE_DEVIATION = 40         # largest 20 count - 64 N that keeps the band at a wake

# Register file
N_RESET = 24
N_LEGAL = range(20, 29, 2)
COUNT_MASK = (1 << 11) - 1
DIFF_MASK = (1 << 12) - 1
MANUAL_STATES = (STANDBY, ERROR)
RESTART_STATES = (BAND, TRIM, PRESET, HELPER, SETTLE, SKEWCAL, LOCKED, WAKE_PRESET, WAKE_BAND,
                  ERROR)
(ADDR_CTRL, ADDR_N, ADDR_BAND, ADDR_GAIN, ADDR_SKEW, ADDR_STATUS, ADDR_COUNT_LO, ADDR_COUNT_HI,
 ADDR_DIFF_LO, ADDR_DIFF_HI) = range(10)

# Decoded outputs pd_vco, pd_sspd and pd_cp, pfd_en, div_rst, and whether the loop runs at N.
# BAND and TRIM hold div_rst while clear is high, and PRESET enables the pfd in its last cycle.
DECODE = {
    RESET:       (1, 1, 0, 1, False),
    BIAS:        (1, 1, 0, 1, False),
    BAND:        (0, 1, 0, 0, False),
    TRIM:        (0, 1, 0, 0, False),
    PRESET:      (0, 1, 0, 1, True),
    HELPER:      (0, 1, 1, 0, True),
    SETTLE:      (0, 0, 1, 0, True),
    SKEWCAL:     (0, 0, 0, 0, True),
    LOCKED:      (0, 0, 0, 0, True),
    STANDBY:     (1, 1, 0, 1, False),
    WAKE_PRESET: (0, 1, 0, 1, False),
    WAKE_BAND:   (0, 1, 0, 0, False),
    ERROR:       (1, 1, 0, 1, False),
}
PRE_MID_STATES = (BIAS, BAND, PRESET, WAKE_PRESET, WAKE_BAND)
COUNT_STATES = (BAND, TRIM)
DIVIDER_RUN = 2             # least cycles of divn running before a count window opens
STATUS_CLEAR_BITS = 0x60    # lol and err; a status write of any other bit is refused


class GainTable:
    """The trim table as the logic holds it: g for N and the count difference, and the range of
    differences that the table can trim for each N."""

    def __init__(self, path=trim.TABLE):
        self.rows = trim.read_table(path)
        for n in N_LEGAL:
            if n not in self.rows or len(self.rows[n]) < 3:
                raise ValueError("trim table %s: N = %d needs at least three rows" % (path, n))

    def valid(self, n):
        """Least and greatest difference inside the table's saturating end rows."""
        rows = self.rows[n]
        return rows[1][0], rows[-2][1]

    def code(self, n, difference):
        for low, high, code in self.rows[n]:
            if low <= difference <= high:
                return code
        raise ValueError("no trim table row for N = %d, difference %d" % (n, difference))


def deviation(count, n):
    """20 count - 64 N: the count's distance from the target, in units of 1/20 count."""
    return 20 * count - 64 * n


def reset_registers():
    """Every register at its reset value."""
    return types.SimpleNamespace(
        # reset synchroniser and input synchronisers
        rs1=0, rs2=0, lk_s1=0, lk_s2=0, sk_s1=0, sk_s2=0, sleep_s1=0, sleep_s2=0,
        # register file
        n=N_RESET, standby=0, b=8, g=8, d=128, lol=0, err=0, rdata=0,
        last_count=0, last_diff=0,
        # sequencer
        state=RESET, timer=0, codes_valid=0, skew_valid=0, timeouts=0,
        # divn's ratio code, which has no reset of its own: RESET loads 0 on every edge
        r=0,
        # band search
        low=0, high=15, held=0, neighbour=0, count_high=0,
        # gain trim
        trim_step=0, sum_lo=0, sum_hi=0,
        # acquire, lock, loss of lock
        acq_timer=0, run=0, lock_run=0, block=0, misses=0,
        # skew calibration
        skew_step=0, ones=0,
        # frequency counter, window and clear in the clk domain and the rest in the fb domain
        window=0, clear=1, fb_s1=0, fb_s2=0, count=0)


class Logic:
    """The logic's registers, advanced one rising clk edge a call to step()."""

    def __init__(self, table=None):
        self.table = table if isinstance(table, GainTable) else GainTable(table or trim.TABLE)
        self.reg = reset_registers()

    # --- fb domain ----------------------------------------------------------------------------

    def fb_edge(self):
        """One fb rising edge, with the clk-domain window and clear as they stand."""
        r = self.reg
        if not r.rs2:
            return
        # Hold the count at 0 while clear is high
        r.count = 0 if r.clear else (r.count + r.fb_s2) & COUNT_MASK
        r.fb_s2, r.fb_s1 = r.fb_s1, r.window

    # --- clk domain ---------------------------------------------------------------------------

    def step(self, inputs):
        """The fb edges of the interval before edge k, then edge k. Returns the outputs after it."""
        edges = int(inputs.get("fb_edges", 0))
        if edges < 0:
            raise ValueError("fb_edges %d is negative" % edges)
        for _ in range(edges):
            self.fb_edge()
        r = self.reg
        if not inputs["rst_n"]:
            self.reg = reset_registers()
        elif not r.rs2:
            # Release the reset through two flops
            r.rs1, r.rs2 = 1, r.rs1
        else:
            self.clock(inputs)
            if self.reg.clear:
                self.reg.count = 0
        return self.outputs()

    def clock(self, inputs):
        old = copy.copy(self.reg)
        new = self.reg

        # Shift the synchronisers
        new.lk_s1, new.lk_s2 = int(inputs["lk"]) & 1, old.lk_s1
        new.sk_s1, new.sk_s2 = int(inputs["sk"]) & 1, old.sk_s1
        new.sleep_s1, new.sleep_s2 = int(inputs["sleep"]) & 1, old.sleep_s1

        # Read the register file
        new.rdata = self.read(old, int(inputs["addr"]) & 15)

        # Load r only on an edge inside the divider's reset
        if divider_reset(old):
            new.r = ratio(old)

        # Decode the write
        restart, manual, clear_bits = False, None, 0
        if inputs["we"]:
            addr, data = int(inputs["addr"]) & 15, int(inputs["wdata"]) & 255
            restart, manual, clear_bits = self.write(old, new, addr, data)

        # Clear the sticky flags ahead of the sequence's step, so that a set wins
        if clear_bits & 0x20:
            new.lol = 0
        if clear_bits & 0x40:
            new.err = 0

        # Restart on a new N, then standby, then the state's own step
        request = old.sleep_s2 | old.standby
        if restart:
            self.enter_band(new)
        elif request and old.state not in (RESET, STANDBY):
            new.state = STANDBY
        elif old.state == STANDBY:
            if not request:
                if new.codes_valid:
                    new.state, new.timer = WAKE_PRESET, 0
                else:
                    self.enter_band(new)
        else:
            self.advance(old, new)

        # Let manual codes win over the sequence
        if manual is not None:
            setattr(new, manual[0], manual[1])

    def read(self, r, addr):
        value = {
            ADDR_CTRL: r.standby,
            ADDR_N: r.n,
            ADDR_BAND: r.b,
            ADDR_GAIN: r.g,
            ADDR_SKEW: r.d,
            ADDR_STATUS: r.err << 6 | r.lol << 5 | int(r.state == LOCKED) << 4 | r.state,
            ADDR_COUNT_LO: r.last_count & 255,
            ADDR_COUNT_HI: r.last_count >> 8,
            ADDR_DIFF_LO: r.last_diff & 255,
            ADDR_DIFF_HI: r.last_diff >> 8,
        }
        return value.get(addr, 0)

    def write(self, old, new, addr, data):
        """Accept or refuse one write. Returns (restart, manual code, status bits to clear)."""
        restart, manual, clear_bits, refused = False, None, 0, False
        if addr == ADDR_CTRL:
            if data >> 1:
                refused = True
            else:
                new.standby = data & 1
        elif addr == ADDR_N:
            if data in N_LEGAL:
                new.n, new.codes_valid = data, 0
                restart = old.state in RESTART_STATES
            else:
                refused = True
        elif addr in (ADDR_BAND, ADDR_GAIN):
            if old.state in MANUAL_STATES and data < 16:
                manual = ("b" if addr == ADDR_BAND else "g", data)
            else:
                refused = True
        elif addr == ADDR_SKEW:
            if old.state in MANUAL_STATES:
                manual = ("d", data)
            else:
                refused = True
        elif addr == ADDR_STATUS:
            if data & ~STATUS_CLEAR_BITS:
                refused = True
            else:
                clear_bits = data
        else:
            refused = True
        if refused:
            new.err = 1
        return restart, manual, clear_bits

    # --- entries ------------------------------------------------------------------------------

    @staticmethod
    def start_measure(new):
        new.timer, new.window, new.clear = 0, 0, 1

    def enter_band(self, new):
        """Cold entry: codes invalid, search from the whole range."""
        new.state = BAND
        new.codes_valid = new.skew_valid = new.timeouts = 0
        new.low, new.high, new.held, new.neighbour = 0, 15, 0, 0
        new.b = (new.low + new.high) >> 1
        self.start_measure(new)

    def enter_trim(self, new):
        new.state, new.trim_step = TRIM, 0
        self.start_measure(new)

    @staticmethod
    def enter_preset(new):
        new.state, new.timer = PRESET, 0

    @staticmethod
    def enter_helper(new):
        new.state, new.acq_timer, new.run = HELPER, 0, 0

    @staticmethod
    def enter_skewcal(new):
        new.state, new.timer, new.skew_step, new.ones = SKEWCAL, 0, 0, 0

    @staticmethod
    def enter_locked(new):
        new.state = LOCKED
        new.codes_valid, new.timeouts, new.block, new.misses = 1, 0, 0, 0

    # --- the state's own step -----------------------------------------------------------------

    def measured(self, old, new, settle, window):
        """Advance a measurement step. Returns the count at the step's read, else None."""
        t = old.timer + 1
        new.timer, new.clear, new.window = t, int(t < 2), int(settle <= t < settle + window)
        if old.timer != settle + window + GUARD - 1:
            return None
        new.last_count = self.reg.count
        return self.reg.count

    def advance(self, old, new):
        lk = old.lk_s2
        state = old.state
        if state == RESET:
            new.state, new.timer = BIAS, 0
        elif state == BIAS:
            if old.timer == BIAS_CYCLES - 1:
                self.enter_band(new)
            else:
                new.timer = old.timer + 1
        elif state == BAND:
            self.band_step(old, new)
        elif state == TRIM:
            self.trim_step(old, new)
        elif state in (PRESET, WAKE_PRESET):
            if old.timer == PRESET_CYCLES - 1:
                if state == PRESET:
                    self.enter_helper(new)
                else:
                    new.state = WAKE_BAND
                    self.start_measure(new)
            else:
                new.timer = old.timer + 1
        elif state in (HELPER, SETTLE):
            new.acq_timer = (old.acq_timer + 1) & (ACQUIRE_LIMIT - 1)
            if state == HELPER and lk and old.run == HELPER_RUN - 1:
                new.state, new.lock_run = SETTLE, 0
            elif state == SETTLE and lk and old.lock_run == LOCK_RUN - 1:
                if old.skew_valid:
                    self.enter_locked(new)
                else:
                    self.enter_skewcal(new)
            elif old.acq_timer == ACQUIRE_LIMIT - 1:
                if old.timeouts + 1 == TIMEOUT_LIMIT:
                    self.enter_band(new)
                else:
                    new.timeouts = old.timeouts + 1
                    self.enter_preset(new)
            elif state == HELPER:
                new.run = old.run + 1 if lk else 0
            else:
                new.lock_run = old.lock_run + 1 if lk else 0
        elif state == SKEWCAL:
            self.skew_step(old, new)
        elif state == LOCKED:
            misses = old.misses + (1 - lk)
            if misses >= MISS_LIMIT:
                new.lol = 1
                self.enter_helper(new)
            elif old.block == MISS_BLOCK - 1:
                new.misses, new.block = 0, 0
            else:
                new.misses, new.block = misses, old.block + 1
        elif state == WAKE_BAND:
            count = self.measured(old, new, WAKE_SETTLE, BAND_WINDOW)
            if count is not None:
                dev = deviation(count, old.n)
                if dev > WAKE_DEVIATION and old.b < 15:
                    new.b = old.b + 1
                elif dev < -WAKE_DEVIATION and old.b > 0:
                    new.b = old.b - 1

                # Preset for two cycles only: the filter sits at pre_mid already, and r must
                # change inside the divider's reset
                self.enter_preset(new)
                new.timer = PRESET_CYCLES - 2
        # ERROR holds until a new N, standby or reset

    def band_step(self, old, new):
        count = self.measured(old, new, BAND_SETTLE, BAND_WINDOW)
        if count is None:
            return
        if old.neighbour:
            # Keep the neighbour below only if its count is nearer the target
            nearer = abs(deviation(count, old.n)) < abs(deviation(old.count_high, old.n))
            new.b = old.low - 1 if nearer else old.low
            self.enter_trim(new)
            return
        mid = (old.low + old.high) >> 1
        if deviation(count, old.n) > 0:
            new.low = mid + 1
        else:
            new.high, new.count_high, new.held = mid, count, 1
        if new.low < new.high:
            new.b = (new.low + new.high) >> 1
            self.start_measure(new)
        elif new.low > 0 and new.held:
            new.neighbour, new.b = 1, new.low - 1
            self.start_measure(new)
        else:
            new.b = new.low
            self.enter_trim(new)

    def trim_step(self, old, new):
        settle, window = TRIM_STEPS[old.trim_step]
        count = self.measured(old, new, settle, window)
        if count is None:
            return
        if old.trim_step == 0:
            new.sum_lo = count
        elif old.trim_step == 1:
            new.sum_lo = old.sum_lo + count
        elif old.trim_step == 2:
            new.sum_hi = count
        if old.trim_step < len(TRIM_STEPS) - 1:
            new.trim_step = old.trim_step + 1
            self.start_measure(new)
            return
        diff = old.sum_hi + count - old.sum_lo
        new.last_diff = diff & DIFF_MASK
        low, high = self.table.valid(old.n)
        if low <= diff <= high:
            new.g = self.table.code(old.n, diff)
            self.enter_preset(new)
        else:
            new.err, new.state = 1, ERROR

    def skew_step(self, old, new):
        ones = old.ones + (old.sk_s2 if old.timer >= SKEW_FIRST_SAMPLE else 0)
        if old.timer != SKEW_CYCLES - 1:
            new.timer, new.ones = old.timer + 1, ones
            return
        size = SKEW_STEPS[old.skew_step]
        # Delay ckb less when B samples late
        new.d = max(old.d - size, 0) if ones >= SKEW_MAJORITY else min(old.d + size, 255)
        new.ones, new.timer = 0, 0
        if old.skew_step == len(SKEW_STEPS) - 1:
            new.skew_valid = 1
            self.enter_locked(new)
        else:
            new.skew_step = old.skew_step + 1

    # --- outputs ------------------------------------------------------------------------------

    def outputs(self):
        r = self.reg
        pd_vco, pd_loop = DECODE[r.state][:2]
        low_half = r.state == TRIM and r.trim_step < 2
        high_half = r.state == TRIM and r.trim_step >= 2
        return {
            "state": r.state, "b": r.b, "g": r.g, "d": r.d,
            "ben": int(bool(r.skew_valid) and r.state != SKEWCAL), "r": r.r,
            "pre_lo": int(low_half), "pre_mid": int(r.state in PRE_MID_STATES),
            "pre_hi": int(high_half), "pfd_en": pfd_enable(r), "pd_vco": pd_vco,
            "pd_sspd": pd_loop, "pd_cp": pd_loop, "div_rst": divider_reset(r),
            "lock": int(r.state == LOCKED), "rdata": r.rdata}


def divider_reset(r):
    """div_rst: held while the ring is off, in the presets and in the first two cycles of every
    count (while clear is high), so that divn is flushed with its clock running."""
    if r.state in COUNT_STATES:
        return int(r.clear)
    return DECODE[r.state][3]


def pfd_enable(r):
    """pfd_en: on through acquire, and in the last preset cycle, one before divn's release."""
    if r.state == PRESET:
        return int(r.timer == PRESET_CYCLES - 1)
    return DECODE[r.state][2]


def ratio(r):
    """The ratio code that the state decodes for divn: N / 2 - 10 where the loop runs at N, and 0
    where it counts at f / 20 or the ratio does not matter."""
    return (r.n >> 1) - 10 if DECODE[r.state][4] else 0


# --- Traces ---------------------------------------------------------------------------------------

def check_fb_times(times):
    """fb edge times of one interval, in ps from its start, as the trace format allows them."""
    times = [int(t) for t in times]
    if len(times) > FB_MOST:
        raise ValueError("%d fb edges in one interval, at most %d" % (len(times), FB_MOST))
    for t in times:
        if not FB_MARGIN_PS <= t <= CLOCK_PS - FB_MARGIN_PS:
            raise ValueError("fb edge at %d ps is within %d ps of a clk edge" % (t, FB_MARGIN_PS))
    for a, b in zip(times, times[1:]):
        if b - a < FB_SPACING_PS:
            raise ValueError("fb edges at %d and %d ps are closer than %d ps" % (a, b,
                                                                              FB_SPACING_PS))
    return times


def even_fb_times(edges, phase=0.5):
    """EDGES fb edge times spread evenly over an interval, PHASE (0 to 1) of a slot in."""
    if not 0 <= edges <= FB_MOST:
        raise ValueError("%d fb edges in one interval, at most %d" % (edges, FB_MOST))
    slot = CLOCK_PS / max(edges, 1)
    return check_fb_times([int(round(slot * (i + 0.05 + 0.9 * phase))) for i in range(edges)])


def trace_line(k, inputs, fb_times, outputs):
    """One trace line: edge k, its inputs and fb edges, the outputs after it."""
    times = check_fb_times(fb_times)
    values = ([k] + [int(inputs[name]) for name in INPUTS] + [len(times)]
              + times + [-1] * (FB_MOST - len(times)) + [int(outputs[name]) for name in OUTPUTS])
    return " ".join(str(v) for v in values)


# Largest value of each input and output field
FIELD_LIMITS = dict({name: 1 for name in FIELDS}, addr=15, wdata=255, state=len(STATES) - 1,
                    b=15, g=15, d=255, r=7, rdata=255)


class Trace:
    """A parsed trace: its case name and, for each edge, (inputs, fb times, outputs)."""

    def __init__(self, name, cycles):
        self.name = name
        self.cycles = cycles

    def __len__(self):
        return len(self.cycles)

    def replay(self, logic=None):
        """Edges whose recorded outputs differ from the logic's, as (k, field, recorded, logic)."""
        logic = logic or Logic()
        differ = []
        for k, (inputs, times, outputs) in enumerate(self.cycles, 1):
            got = logic.step(dict(inputs, fb_edges=len(times)))
            differ += [(k, f, outputs[f], got[f]) for f in OUTPUTS if got[f] != outputs[f]]
        return differ

    def divider_breaks(self):
        """Where the recorded outputs break the divider's rules, as text. r changes only with
        div_rst high on both sides of the edge. A count window opens only after a reset of two
        cycles or more with the ring running and DIVIDER_RUN cycles of divn out of it (the window
        comes from the model's replay). The pfd is enabled in the cycle before each release of
        divn into HELPER."""
        logic, breaks = Logic(), []
        out, window, run, flushed = logic.outputs(), 0, 0, 0
        for k, (inputs, times, outputs) in enumerate(self.cycles, 1):
            before, was_open, out = out, window, outputs
            logic.step(dict(inputs, fb_edges=len(times)))
            window = logic.reg.window
            # Take div_rst as high before an edge with rst_n low: the reset is asynchronous
            held = before["div_rst"] or not inputs["rst_n"]
            if out["r"] != before["r"] and not (held and out["div_rst"]):
                breaks.append("edge %d: r changes from %d to %d outside div_rst"
                              % (k, before["r"], out["r"]))
            # Count the reset's cycles with the ring running, then divn's cycles out of it
            if out["div_rst"]:
                flushed = (flushed if before["div_rst"] else 0) + 1 - out["pd_vco"]
                run = 0
            else:
                run += 1
            if window and not was_open and (run - 1 < DIVIDER_RUN or flushed < 2):
                breaks.append("edge %d: a window opens after %d cycles of divn running and %d "
                              "of its reset with the ring running" % (k, run - 1, flushed))
            if (out["state"] == HELPER and before["state"] == PRESET
                    and not before["pfd_en"]):
                breaks.append("edge %d: divn released into HELPER before the pfd is enabled" % k)
        return breaks


def parse_trace(text, source="trace"):
    """A Trace from trace text. Raises ValueError on a garbled or truncated trace."""
    if not text.endswith("\n"):
        raise ValueError("%s: truncated (no end of line after the last line)" % source)
    name, cycles = None, []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            if name is None and line.startswith("# case "):
                name = line[len("# case "):].strip()
            continue
        where = "%s line %d" % (source, number)
        words = line.split(" ")
        if len(words) != len(FIELDS):
            raise ValueError("%s: %d fields, not %d" % (where, len(words), len(FIELDS)))
        try:
            values = dict(zip(FIELDS, (int(w) for w in words)))
        except ValueError:
            raise ValueError("%s: a field is not a decimal integer" % where) from None
        if values["k"] != len(cycles) + 1:
            raise ValueError("%s: edge %d, expected %d" % (where, values["k"], len(cycles) + 1))
        for field, most in FIELD_LIMITS.items():
            if field not in FB_FIELDS + ("k",) and not 0 <= values[field] <= most:
                raise ValueError("%s: %s = %d outside 0 .. %d" % (where, field, values[field],
                                                                  most))
        edges = values["nfb"]
        if not 0 <= edges <= FB_MOST:
            raise ValueError("%s: nfb = %d" % (where, edges))
        times = [values[f] for f in FB_FIELDS[1:]]
        if any(t != -1 for t in times[edges:]):
            raise ValueError("%s: unused fb times must be -1" % where)
        check_fb_times(times[:edges])
        cycles.append(({f: values[f] for f in INPUTS}, times[:edges],
                       {f: values[f] for f in OUTPUTS}))
    if name is None:
        raise ValueError("%s: no '# case NAME' line" % source)
    if not cycles:
        raise ValueError("%s: no cycles" % source)
    return Trace(name, cycles)


def read_trace(path):
    """A Trace from a trace file."""
    with open(path) as f:
        return parse_trace(f.read(), path)


def record(name, stimulus, logic=None):
    """Trace text of case NAME: STIMULUS yields (inputs, fb times) an edge, run through Logic."""
    logic = logic or Logic()
    lines = ["# case %s" % name]
    for k, (inputs, times) in enumerate(stimulus, 1):
        outputs = logic.step(dict(inputs, fb_edges=len(times)))
        lines.append(trace_line(k, inputs, times, outputs))
    return "\n".join(lines) + "\n"
