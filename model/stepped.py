"""Reference-stepped mode of the loop."""
import bisect
import copy
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import logic as logic_model
from . import trim

# Parameters that no bench of this landing measures: name, value, unit, and the reason. The pfd's
# dead zone and helper current, the lock window, fb's offset from refd and the pump's lag come
# from the blocks.
PARAMETERS = {
    "refd_delay_ps": (150.0, "ps", "placement of refd after clk; places fb in the trace only"),
    "preset_tau_s": (2e-9, "s", "spice/lf.sp: 200 ohm taps into C1, 32 ns to settle"),
    "leak_a": (1e-9, "A", "architecture: pfd leakage onto out with en = 0, its bound"),
    "compliance_v": (0.18, "V", "architecture: usable range, vctl 0.18 V from either rail"),
    "trim_step_ps": (1.6, "ps", "the refbuf delay trim d[7:0] is not in the deck yet, so no bench "
                     "measures its step; design review R18 gives 2.0 ps at ss and 1.25 ps at ff"),
    "skew_per_duty_ps": (40.0, "ps per %", "architecture: 1 % of the 4 ns reference"),
    "comparator_offset_sigma_v": (5e-3 / 3, "V", "skewcmp is not in the deck yet; architecture: "
                                  "5 mV at 3 sigma, seeded"),
    "comparator_noise_v": (0.3e-3, "V", "skewcmp is not in the deck yet; assumed rms noise a "
                           "decision, seeded"),
}

T_REF = 1 / trim.F_CLOCK        # s, one clk cycle
SETTLE_STATE = logic_model.STATES.index("SETTLE")
RATIOS = (20, 22, 24, 26, 28)
PHASE_LIMIT_PS = 10.0           # output phase from the lock point that counts as locked
SETTLED_EDGES = 64              # edges in a row within the limit that count as settled
COLD_CYCLES = 2500              # bound of a cold start, 10 us
DRIFT = 0.01                    # frequency drift in standby, either way
EDGE_MARGIN_V = 0.02            # lock vctl this far inside the usable range for relock
START_PHASES = 16               # ring phases at the divider's release (R1)
GRID = 1e-3                     # V, step of the ring's frequency tables
CHARACTERISTIC_POINTS = 512     # samples of the sampler's characteristic over one ring period
SHAPE_SLOPE_TOLERANCE = 0.05    # a pump curve's slope at zero may miss one by this share


def parameter(name):
    """A typed parameter's value, the same at every corner."""
    return PARAMETERS[name][0]


def detector(blocks):
    """The pfd's and the lock detector's figures that the model bench measured at the corner, in
    s and A: {"dead_zone_up", "dead_zone_down", "helper_up", "helper_down", "window_early",
    "window_late"}. fb late brings UP pulses, fb early DN pulses."""
    try:
        d = blocks["detector"]
        out = {"dead_zone_up": d["late"]["dead_zone_s"],
               "dead_zone_down": d["early"]["dead_zone_s"],
               "helper_up": d["late"]["helper_a"], "helper_down": d["early"]["helper_a"],
               "window_early": d["early"]["window_s"], "window_late": d["late"]["window_s"]}
        out = {k: float(v) for k, v in out.items()}
    except KeyError as e:
        raise ValueError("blocks: the pfd's and lock detector's %s is not measured (the model "
                         "bench measures it at the corner)" % e.args[0]) from None
    except (TypeError, ValueError) as e:
        raise ValueError("blocks: the pfd's and lock detector's figures are not measured: %s"
                         % e) from None
    bad = [k for k, v in out.items() if not (math.isfinite(v) and v > 0)]
    if bad:
        raise ValueError("blocks: the detector's %s not usable" % ", ".join(bad))
    return out


def deltas(blocks):
    """fb's offset from refd in lock measured at the corner, {N: ps}."""
    try:
        out = {int(n): float(v) * 1e12 for n, v in blocks["delta"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise ValueError("blocks: fb's offset from refd (delta) is not measured: %s" % e) from None
    if not out or not all(math.isfinite(v) for v in out.values()):
        raise ValueError("blocks: fb's offset from refd (delta) is not measured")
    return out


# --- Blocks --------------------------------------------------------------------------------------

def check_blocks(blocks):
    """Raise ValueError unless BLOCKS holds what the stepped mode reads."""
    try:
        str(blocks["corner"])
        float(blocks["vdd"])
        for key in ("r_ohm", "c1_f", "c2_f"):
            if not blocks["filter"][key] > 0:
                raise ValueError("filter %s" % key)
        if len(blocks["gm_s"]) != trim.CODES or min(blocks["gm_s"]) <= 0:
            raise ValueError("gm_s")
        points = blocks["oscillator_points"]
        if len(points) < 6 or any(len(p) != 3 or not p[2] > 0 for p in points):
            raise ValueError("oscillator_points")
        for n in RATIOS:
            blocks["lock"][n]["band"]
        for m, entry in blocks["sampler"].items():
            if len(entry["phase_rad"]) != len(entry["vdiff_v"]) or len(entry["phase_rad"]) < 6:
                raise ValueError("sampler N = %s" % m)
            float(entry["zero_ps"])
    except (KeyError, TypeError, IndexError) as e:
        raise ValueError("blocks: %s missing or garbled" % e) from None
    except ValueError as e:
        raise ValueError("blocks: %s missing or garbled" % e) from None
    detector(blocks)
    deltas(blocks)
    PumpShape(blocks)
    trim.pump_lag(blocks)
    return blocks


class Ring:
    """f(b, vctl) of the ring: each band's frequency at pre_mid interpolated over the measured
    bands in log f, times a tuning shape f(v) / f(pre_mid) interpolated between the bands measured
    over the whole range. KVCO_SCALE stretches the tuning (a ring whose gain the table cannot
    trim)."""

    def __init__(self, blocks, kvco_scale=1.0):
        vdd = blocks["vdd"]
        mid = round(0.5 * vdd, 6)
        by_band = {}
        for b, v, f in blocks["oscillator_points"]:
            by_band.setdefault(int(b), {})[round(v, 6)] = f
        measured = sorted(b for b in by_band if mid in by_band[b])
        if len(measured) < 2:
            raise ValueError("blocks: fewer than two bands measured at pre_mid")
        log_mid = np.log([by_band[b][mid] for b in measured])
        # Extrapolate log f at pre_mid beyond the measured bands with the end steps
        bands = np.arange(trim.CODES)
        inner = np.interp(bands, measured, log_mid)
        low_step = (log_mid[1] - log_mid[0]) / (measured[1] - measured[0])
        high_step = (log_mid[-1] - log_mid[-2]) / (measured[-1] - measured[-2])
        inner = np.where(bands < measured[0], log_mid[0] + low_step * (bands - measured[0]), inner)
        inner = np.where(bands > measured[-1], log_mid[-1] + high_step * (bands - measured[-1]),
                         inner)
        self.f_mid = np.exp(inner)
        # Take the tuning shape of every band measured at four or more control voltages
        self.v = np.arange(0.0, vdd + GRID / 2, GRID)
        shapes = {}
        for b, points in by_band.items():
            if len(points) >= 4 and mid in points:
                v = np.array(sorted(points))
                s = np.array([points[x] for x in v]) / points[mid]
                shapes[b] = self._extend(v, s)
        if not shapes:
            raise ValueError("blocks: no band measured over the control range")
        shaped = sorted(shapes)
        self.table = np.empty((trim.CODES, self.v.size))
        for b in range(trim.CODES):
            # Interpolate the shape linearly in band between the nearest shaped bands
            if b <= shaped[0] or b >= shaped[-1]:
                s = shapes[shaped[0] if b <= shaped[0] else shaped[-1]]
            else:
                upper = next(x for x in shaped if x >= b)
                lower = max(x for x in shaped if x <= b)
                w = 0 if upper == lower else (b - lower) / (upper - lower)
                s = (1 - w) * shapes[lower] + w * shapes[upper]
            self.table[b] = self.f_mid[b] * np.maximum(1 + kvco_scale * (s - 1), 0.1)

    def _extend(self, v, s):
        """Shape on the grid: a monotonic cubic inside the measured voltages, end slopes beyond."""
        inside = PchipInterpolator(v, s)(np.clip(self.v, v[0], v[-1]))
        low_slope = (s[1] - s[0]) / (v[1] - v[0])
        high_slope = (s[-1] - s[-2]) / (v[-1] - v[-2])
        inside = np.where(self.v < v[0], s[0] + low_slope * (self.v - v[0]), inside)
        return np.where(self.v > v[-1], s[-1] + high_slope * (self.v - v[-1]), inside)

    def lock_voltage(self, b, f):
        """Control voltage where band b runs at f (the table is monotonic in v)."""
        row = self.table[b]
        if not row[0] <= f <= row[-1]:
            raise ValueError("band %d does not reach %.4g Hz" % (b, f))
        return float(np.interp(f, row, self.v))


class Characteristic:
    """The sampler's held difference against the ring's lead at the sample over one ring period:
    the characteristic measured at the nearest N, duplicate phases averaged."""

    def __init__(self, blocks, n):
        measured = sorted(blocks["sampler"], key=lambda m: (abs(int(m) - n), int(m)))
        entry = blocks["sampler"][measured[0]]
        phase = np.asarray(entry["phase_rad"], dtype=float)
        held = np.asarray(entry["vdiff_v"], dtype=float)
        order = np.argsort(phase, kind="stable")
        phase, held = phase[order], held[order]
        unique, index = np.unique(np.round(phase, 9), return_inverse=True)
        mean = np.bincount(index, held) / np.bincount(index)
        # Close the period on both sides and sample it evenly
        x = np.concatenate((unique - 2 * np.pi, unique, unique + 2 * np.pi))
        y = np.concatenate((mean, mean, mean))
        self.grid = np.linspace(-np.pi, np.pi, CHARACTERISTIC_POINTS, endpoint=False)
        self.values = np.interp(self.grid, x, y)
        self.zero_ps = float(entry["zero_ps"])

    def held(self, lead):
        """Held difference in V at a lead of LEAD ring cycles (wrapped to one period)."""
        x = (lead - math.floor(lead + 0.5)) * CHARACTERISTIC_POINTS + CHARACTERISTIC_POINTS / 2
        i = int(x) % CHARACTERISTIC_POINTS
        w = x - math.floor(x)
        return (1 - w) * self.values[i] + w * self.values[(i + 1) % CHARACTERISTIC_POINTS]


class PumpShape:
    """The pump's current over its small-signal Gm against the held difference, s(held) in V, from
    blocks["pump_curve"] (design review R35): linear between the measured held differences and
    held at the end values beyond them. It has a slope of one at zero, so each code's Gm scales
    it and the small-signal loop keeps that Gm. The curve is measured with out at vdd / 2; the
    compliance near the rails is Analog.clip's. A curve marked linear (linear_pump) gives
    s(held) = held, the model before R35."""

    def __init__(self, blocks):
        curve = blocks.get("pump_curve")
        if curve is None:
            raise ValueError("blocks: the pump's large-signal curve (pump_curve) is not measured "
                             "(the model bench measures it at the corner); take "
                             "stepped.linear_pump(blocks) to run a linear pump on purpose")
        try:
            self.linear = curve.get("linear") is True
            if self.linear:
                return
            self.dv = [float(x) for x in curve["dv_v"]]
            self.s = [float(x) for x in curve["shape_v"]]
        except (AttributeError, KeyError, TypeError, ValueError) as e:
            raise ValueError("blocks: pump_curve missing or garbled: %s" % e) from None
        if len(self.dv) != len(self.s) or len(self.dv) < 3:
            raise ValueError("blocks: pump_curve needs three or more points, one shape a point")
        if not all(math.isfinite(x) for x in self.dv + self.s):
            raise ValueError("blocks: pump_curve is not finite")
        if any(b <= a for a, b in zip(self.dv, self.dv[1:])):
            raise ValueError("blocks: pump_curve's held differences are not rising")
        if not self.dv[0] < 0 < self.dv[-1]:
            raise ValueError("blocks: pump_curve does not take both signs of held difference")
        # Check the curve is normalised: a slope of one through zero (a sign or scale error fails)
        slope = (self(1e-3) - self(-1e-3)) / 2e-3
        if abs(slope - 1) > SHAPE_SLOPE_TOLERANCE or abs(self(0.0)) > 1e-3:
            raise ValueError("blocks: pump_curve's slope at zero is %.3g, not one (a current in "
                             "A, or a sign swapped?)" % slope)

    def __call__(self, held):
        """s(HELD) in V."""
        if self.linear:
            return held
        dv, s = self.dv, self.s
        if held <= dv[0]:
            return s[0]
        if held >= dv[-1]:
            return s[-1]
        i = bisect.bisect_right(dv, held) - 1
        return s[i] + (held - dv[i]) * (s[i + 1] - s[i]) / (dv[i + 1] - dv[i])


def linear_pump(blocks):
    """A copy of BLOCKS whose pump is linear, s(held) = held: the model before design review R35,
    for comparison with the measured curve."""
    out = dict(blocks)
    out["pump_curve"] = {"linear": True, "generated_by": "model/stepped.py linear_pump"}
    return out


# --- The divider ---------------------------------------------------------------------------------

DIVN_FLOPS = 7
DIVN_STATES = 1 << DIVN_FLOPS
ALL_EQUAL = 0b1010101           # every flop's node equal: Q alternates, and fb runs at f / 4 (R19)
RISE_SEARCH = 4 * DIVN_STATES   # divn clocks within which every state's Q0 rises


def divn_taps(r):
    """Q taps whose NOR is Q0's next value, as spice/divn.sp decodes r: s4 = nor(r2, r1) takes
    Q4, s5 = nor(r2, nor(r1, r0)) takes Q5, s6 = r1 r0 + r2 takes Q6. A mask, bit i for Q_i."""
    r2, r1, r0 = r >> 2 & 1, r >> 1 & 1, r & 1
    s4 = int(not (r2 or r1))
    s5 = int(not (r2 or not (r1 or r0)))
    s6 = int(bool(r1 and r0) or bool(r2))
    return s4 << 4 | s5 << 5 | s6 << 6


def divn_clock(flops, r, reset):
    """divn's flops after one of its clocks: Q_i takes Q_(i-1), and Q0 takes the NOR of r's taps,
    or 0 while div_rst is high (the reset is synchronous)."""
    shifted = flops << 1 & (DIVN_STATES - 1)
    if reset:
        return shifted
    return shifted | int(not flops & divn_taps(r))


def divn_rises(r):
    """For each state, the divn clocks until Q0 next goes from 0 to 1 at ratio code r."""
    rises = []
    for start in range(DIVN_STATES):
        q = start
        for clocks in range(1, RISE_SEARCH + 1):
            q, before = divn_clock(q, r, False), q
            if q & 1 and not before & 1:
                rises.append(clocks)
                break
        else:
            raise ValueError("divn state %s never rises at r = %d" % (bin(start), r))
    return rises


NEXT = [[divn_clock(q, r, False) for q in range(DIVN_STATES)] for r in range(8)]
FLUSH = [divn_clock(q, 0, True) for q in range(DIVN_STATES)]
RISES = [divn_rises(r) for r in range(8)]


class Divider:
    """div2 and divn as the circuit has them. The ring's edges are the integers that theta
    crosses; div2 toggles on each, and divn clocks on those where div2 rises, the edges of parity
    PARITY. FLOPS holds Q0 .. Q6 (bit i is Q_i), and fb rises where Q0 goes from 0 to 1. EDGE is
    the last ring edge whose divn clock is taken into FLOPS."""

    def __init__(self, flops, parity, edge):
        self.flops, self.parity, self.edge = flops, parity, edge

    def first_clock(self):
        """The first ring edge after EDGE that clocks divn."""
        edge = self.edge + 1
        return edge if edge % 2 == self.parity else edge + 1

    def run(self, edge, r, reset):
        """Take divn's clocks on the ring edges up to EDGE, at ratio code r or in reset."""
        first = self.first_clock()
        if edge < first:
            self.edge = max(self.edge, edge)
            return
        table = FLUSH if reset else NEXT[r]
        q = self.flops
        for _ in range((edge - first) // 2 + 1):
            q = table[q]
        self.flops, self.edge = q, edge

    def next_rise(self, r, reset):
        """The ring edge that the next fb rise follows, or None while div_rst holds divn."""
        if reset:
            return None
        return self.first_clock() + 2 * (RISES[r][self.flops] - 1)


# --- The analog loop around the logic ------------------------------------------------------------

class Analog:
    """Ring, filter, divider, pfd and helper, lock detector, sampler and pump, skew comparator at
    one corner, advanced one clk interval at a time by the logic's outputs. Times in s."""

    def __init__(self, blocks, seed=1, duty=0.5, drift=1.0, kvco_scale=1.0, offset_ps=None):
        self.corner = blocks["corner"]
        self.vdd = float(blocks["vdd"])
        f = blocks["filter"]
        self.r, self.c1, self.c2 = f["r_ohm"], f["c1_f"], f["c2_f"]
        self.gm = list(blocks["gm_s"])
        self.shape = PumpShape(blocks)
        self.pump_lag = trim.pump_lag(blocks)
        self.ring = Ring(blocks, kvco_scale)
        self.characteristics = {n: Characteristic(blocks, n) for n in RATIOS}
        self.rng = np.random.default_rng(seed)
        p = {name: parameter(name) for name in PARAMETERS}
        d = detector(blocks)
        self.dead_zone_up, self.dead_zone_down = d["dead_zone_up"], d["dead_zone_down"]
        self.helper_up, self.helper_down = d["helper_up"], d["helper_down"]
        self.window_early, self.window_late = d["window_early"], d["window_late"]
        self.refd_delay = p["refd_delay_ps"] * 1e-12
        offset = offsets(blocks)[-1] if offset_ps is None else offset_ps
        self.fb_delay = (p["refd_delay_ps"] + offset) * 1e-12
        self.preset_tau = p["preset_tau_s"]
        self.leak = p["leak_a"]
        self.compliance = p["compliance_v"]
        self.trim_step = p["trim_step_ps"] * 1e-12
        self.duty_skew = (duty - 0.5) * 100 * p["skew_per_duty_ps"] * 1e-12
        self.comparator_offset = self.rng.normal(0, p["comparator_offset_sigma_v"])
        self.comparator_noise = p["comparator_noise_v"]
        self.drift = drift
        # Loop state
        self.vctl = self.vc1 = 0.0
        self.pump_current = 0.0         # the pump's current behind its lag, before the clip
        self.theta = 0.0                # ring phase in cycles
        self.ring_on = False
        self.divider = None             # div2 and divn, drawn at each power-up of the ring
        self.divider_start = None       # (flops, parity) forced at the next power-up (R19)
        self.dividing = False           # divn out of reset with the ring running
        self.ratio = 20                 # ring cycles an fb edge
        self.next_edge = None           # ring edge that the next fb rise follows
        # Ring edge of the first fb after divn's release, the release's clk edge, and the ratio
        self.anchor = None
        self.pending = []               # fb arrival times
        self.up = self.down = None      # start times of the pfd's UP and DN pulses
        self.start_phase = None         # ring phase forced at the next release (R1)
        self.n = 24                     # ratio whose characteristic the sampler reads

    # --- ring and filter ---

    def frequency(self, b, v):
        """Ring frequency in Hz at band b and control voltage v."""
        x = min(max(v, 0.0), self.vdd) / GRID
        i = min(int(x), self.ring.v.size - 2)
        w = x - i
        row = self.ring.table[b]
        return self.drift * ((1 - w) * row[i] + w * row[i + 1])

    def voltages(self, current, h, preset):
        """(vctl, vc1) after H seconds of CURRENT into out, or of the preset level PRESET."""
        if preset is not None:
            e = math.exp(-h / self.preset_tau)
            return preset + (self.vctl - preset) * e, preset + (self.vc1 - preset) * e
        total = self.c1 + self.c2
        mean = (self.c1 * self.vc1 + self.c2 * self.vctl) / total + current * h / total
        tau = self.r * self.c1 * self.c2 / total
        final = current * self.r * self.c1 / total
        u = final + (self.vctl - self.vc1 - final) * math.exp(-h / tau)
        return mean + u * self.c1 / total, mean - u * self.c2 / total

    def pump_mean(self, target, h):
        """Mean over H seconds of the pump's current, which follows TARGET from pump_current
        through the lag tau: target + (i_start - target) tau / h (1 - exp(-h / tau))."""
        tau = self.pump_lag
        if tau == 0:
            return target
        if h <= 0:
            return self.pump_current
        return target + (self.pump_current - target) * tau / h * -math.expm1(-h / tau)

    def pump_end(self, target, h):
        """The pump's current after H seconds: target + (i_start - target) exp(-h / tau)."""
        tau = self.pump_lag
        if tau == 0:
            return target
        return target + (self.pump_current - target) * math.exp(-max(h, 0.0) / tau)

    def advance(self, b, current, h, preset):
        """Move the filter and the ring H seconds on; returns the ring phase after."""
        if h <= 0:
            return self.theta
        v_mid = self.voltages(current, h / 2, preset)[0]
        v_end, c1_end = self.voltages(current, h, preset)
        if self.ring_on:
            # Integrate the ring's frequency by Simpson's rule
            self.theta += h / 6 * (self.frequency(b, self.vctl) + 4 * self.frequency(b, v_mid)
                                   + self.frequency(b, v_end))
        self.vctl, self.vc1 = v_end, c1_end
        return self.theta

    def clip(self, current):
        """Current after the pump's and the helper's compliance near either rail."""
        if current > 0:
            return current * min(max((self.vdd - self.vctl) / self.compliance, 0.0), 1.0)
        return current * min(max(self.vctl / self.compliance, 0.0), 1.0)

    # --- one clk interval ---

    def lead_ps(self, edge):
        """Output phase at the clk edge EDGE in ps from the divider-aligned lock point (a ring
        edge that the divider counts at the sampler's zero), or None while the divider runs at
        another ratio or not at all."""
        if self.anchor is None or not self.ring_on:
            return None
        first, release, ratio = self.anchor
        # Count a slip of whole reference periods (whole fb periods) as no error
        lead = self.theta - first - (edge - release) * ratio
        lead -= ratio * math.floor(lead / ratio + 0.5)
        period = 1e12 / (ratio * trim.F_CLOCK)
        return lead * period - self.characteristics[self.n].zero_ps

    def interval(self, k, out):
        """Clk interval k, between edges k - 1 and k, under OUT (the outputs after edge k - 1).
        Returns (fb arrival times in the interval, lk, sk)."""
        start = (k - 1) * T_REF
        b = out["b"]
        # Start the ring at a seeded phase when it powers up, div2 and divn in a drawn state
        # (unused states included: their nodes float while the ring is off)
        if out["pd_vco"]:
            self.ring_on = False
        elif not self.ring_on:
            self.ring_on = True
            self.theta = math.floor(self.theta) + self.rng.random()
            flops = int(self.rng.integers(DIVN_STATES))
            parity = int(self.rng.integers(2))
            if self.divider_start is not None:
                flops, parity = self.divider_start
                self.divider_start = None
            self.divider = Divider(flops, parity, math.floor(self.theta))
        # Hold divn in reset, or release it: the lock point follows the first fb after release,
        # the helper aligning that ring edge to refd
        code = out["r"]
        ratio = 2 * (10 + code)
        reset = bool(out["div_rst"])
        if reset or not self.ring_on:
            self.dividing = False
            self.anchor = None
        elif not self.dividing:
            if self.start_phase is not None:
                self.theta = math.floor(self.theta) + self.start_phase
                self.start_phase = None
            self.dividing = True
            self.ratio = ratio
            self.n = ratio if ratio in self.characteristics else 24
            self.anchor = (self.divider.next_rise(code, False), k - 1, ratio)
        elif ratio != self.ratio:
            self.ratio = ratio
            self.anchor = None
        self.next_edge = self.divider.next_rise(code, reset) if self.ring_on else None
        # Reset the pfd while it is disabled
        helper_on = bool(out["pfd_en"]) and self.ring_on
        if not helper_on:
            self.up = self.down = None
        sampling = self.ring_on and not out["pd_sspd"] and not out["pd_cp"]
        characteristic = self.characteristics[self.n]
        gm = self.gm[out["g"]]
        held_a = characteristic.held(self.theta) if sampling else 0.0
        held_b = 0.0
        # Take each pair's current from the pump's large-signal shape
        pumped_a = self.shape(held_a)
        pumped_b = 0.0
        b_time = start + T_REF / 2 + self.duty_skew + (out["d"] - 128) * self.trim_step
        refd = start + self.refd_delay
        levels = [(out["pre_lo"], 0.30), (out["pre_mid"], 0.50), (out["pre_hi"], 0.70)]
        preset = next((share * self.vdd for on, share in levels if on), None)
        arrivals = []
        t = start
        end = start + T_REF
        b_done = refd_done = False
        # Drop the pump's current at once while it is powered down
        if not sampling:
            self.pump_current = 0.0
        while t < end:
            # Set the pump's target of this segment; its current follows through the lag
            target = 0.0
            if sampling:
                target = gm * (pumped_a if t < b_time else pumped_b * out["ben"])
            up_on = self.up is not None and t >= self.up + self.dead_zone_up
            down_on = self.down is not None and t >= self.down + self.dead_zone_down

            def segment_current(h):
                """Mean current into out over H seconds from t (the helper has no lag)."""
                if preset is not None:
                    return 0.0
                current = 0.0
                if sampling:
                    current += self.pump_mean(target, h)
                if up_on:
                    current += self.helper_up
                if down_on:
                    current -= self.helper_down
                return self.clip(current) + self.leak
            # Find the next event
            events = [end]
            if not refd_done:
                events.append(refd)
            if sampling and not b_done:
                events.append(b_time)
            events += [a for a in self.pending if a > t]
            for pulse, zone in ((self.up, self.dead_zone_up), (self.down, self.dead_zone_down)):
                if pulse is not None and pulse + zone > t:
                    events.append(pulse + zone)
            stop = min(events)
            saved = (self.vctl, self.vc1, self.theta)
            theta = self.advance(b, segment_current(stop - t), stop - t, preset)
            # Split the segment at the ring edge that fb follows
            if self.next_edge is not None and theta >= self.next_edge:
                self.vctl, self.vc1, self.theta = saved
                h = (stop - t) * (self.next_edge - saved[2]) / (theta - saved[2])
                for _ in range(2):
                    self.vctl, self.vc1, self.theta = saved
                    theta = self.advance(b, segment_current(h), h, preset)
                    h += (self.next_edge - theta) / self.frequency(b, self.vctl)
                    h = min(max(h, 0.0), stop - t)
                self.vctl, self.vc1, self.theta = saved
                self.advance(b, segment_current(h), h, preset)
                if sampling:
                    self.pump_current = self.pump_end(target, h)
                self.pending.append(t + h + self.fb_delay)
                self.divider.run(self.next_edge, code, False)
                self.next_edge = self.divider.next_rise(code, False)
                t += h
                continue
            if sampling:
                self.pump_current = self.pump_end(target, stop - t)
            t = stop
            # Take the events at t
            if not refd_done and t >= refd:
                refd_done = True
                if helper_on:
                    if self.down is not None:
                        self.down = None
                    elif self.up is None:
                        self.up = t
            if sampling and not b_done and t >= b_time:
                b_done = True
                held_b = characteristic.held(self.theta)
                pumped_b = self.shape(held_b)
            for a in [a for a in self.pending if a <= t]:
                self.pending.remove(a)
                if a < start:
                    continue
                arrivals.append(a)
                if helper_on:
                    if self.up is not None:
                        self.up = None
                    elif self.down is None:
                        self.down = t
        # Take divn's clocks of the interval
        if self.ring_on:
            self.divider.run(math.floor(self.theta), code, reset)
        lk = int(any(-self.window_early <= a - refd <= self.window_late for a in arrivals))
        sk = 0
        if sampling:
            decision = held_a - held_b + self.comparator_offset
            sk = int(decision + self.rng.normal(0, self.comparator_noise) > 0)
        return [a - start for a in arrivals], lk, sk

    def handover_margin_ps(self, lead):
        """Half a ring period less |LEAD| (ps): how far the sampler starts from its unstable zero,
        where it would pull toward the neighbouring ring edge."""
        return 1e12 / (2 * self.n * trim.F_CLOCK) - abs(lead)

    def skew_ps(self, d):
        """B's sample against A's, wrapped to one ring period at the divider's ratio, in ps."""
        period = 1 / (self.n * trim.F_CLOCK)
        e = self.duty_skew + (d - 128) * self.trim_step
        return 1e12 * (e - period * math.floor(e / period + 0.5))


def trace_times(times):
    """fb arrival times of an interval in whole ps, moved clear of the clk edges as the trace
    format asks (the interval, which sets what the logic counts, is kept)."""
    low, high = logic_model.FB_MARGIN_PS, logic_model.CLOCK_PS - logic_model.FB_MARGIN_PS
    out = []
    for t in times:
        ps = min(max(int(round(t * 1e12)), low), high)
        if out and ps - out[-1] < logic_model.FB_SPACING_PS:
            ps = out[-1] + logic_model.FB_SPACING_PS
        out.append(ps)
    if len(out) > logic_model.FB_MOST or (out and out[-1] > high):
        raise ValueError("fb edges at %s ps do not fit one trace interval" % out)
    return out


# --- A run: the logic stepped inside the analog loop ---------------------------------------------

class Run:
    """The logic and the analog loop, stepped one clk edge a call; records every edge as a trace
    line and the output phase at every edge."""

    def __init__(self, blocks, name="run", seed=1, **analog):
        self.blocks = blocks
        self.name = name
        self.logic = logic_model.Logic()
        self.analog = Analog(blocks, seed=seed, **analog)
        self.k = 0
        self.out = self.logic.outputs()
        self.drive = {"rst_n": 0, "sleep": 0, "we": 0, "addr": 0, "wdata": 0}
        self.lines = ["# case %s" % name]
        self.states = []
        self.ok_run = 0                  # edges in a row locked within the phase limit
        self.settled_edge = None
        self.need_lock = True
        self.lead = None
        self.handovers = []              # half a ring period less |output phase| at SETTLE, ps

    def step(self):
        """One clk edge."""
        self.k += 1
        # Judge the edge before this one: lock flag and output phase
        self.lead = self.analog.lead_ps(self.k - 1)
        ok = ((self.out["lock"] or not self.need_lock) and self.lead is not None
              and abs(self.lead) <= PHASE_LIMIT_PS)
        self.ok_run = self.ok_run + 1 if ok else 0
        if self.ok_run == SETTLED_EDGES and self.settled_edge is None:
            self.settled_edge = self.k - SETTLED_EDGES
        # Record where the sampler takes over from the helper (R1)
        if (self.out["state"] == SETTLE_STATE and self.lead is not None
                and self.states[-2:-1] != [SETTLE_STATE]):
            self.handovers.append(self.analog.handover_margin_ps(self.lead))
        times, lk, sk = self.analog.interval(self.k, self.out)
        inputs = dict(self.drive, lk=lk, sk=sk)
        self.out = self.logic.step(dict(inputs, fb_edges=len(times)))
        self.lines.append(logic_model.trace_line(self.k, inputs, trace_times(times), self.out))
        self.states.append(self.out["state"])
        self.drive["we"] = 0

    def cycles(self, count):
        for _ in range(count):
            self.step()

    def until(self, done, limit):
        """Step until DONE(self) holds, at most LIMIT edges. Returns whether it held."""
        for _ in range(limit):
            if done(self):
                return True
            self.step()
        return done(self)

    def settle(self, limit, lock=True):
        """Step until the output has sat within the phase limit (with the lock flag set, when
        LOCK) for SETTLED_EDGES edges, at most LIMIT edges; returns the first of those edges or
        None."""
        self.settled_edge = None
        self.need_lock = lock
        self.ok_run = 0
        self.until(lambda r: r.settled_edge is not None, limit)
        return self.settled_edge

    def reset(self, count=3):
        self.drive["rst_n"] = 0
        self.cycles(count)
        self.drive["rst_n"] = 1

    def write(self, addr, data):
        self.drive.update(we=1, addr=addr, wdata=data)
        self.step()

    def read(self, addr):
        """rdata for ADDR, two edges after it is set."""
        self.drive.update(addr=addr)
        self.cycles(2)
        return self.out["rdata"]

    def in_state(self, *states):
        return lambda r: r.out["state"] in states

    def text(self):
        return "\n".join(self.lines) + "\n"


class Case:
    """A logic bench case: its trace text, the model's own expectations that failed, figures."""

    def __init__(self, name, run, failures, figures=None):
        self.name = name
        self.lines = run.text()
        self.failures = list(failures)
        self.figures = dict(figures or {}, cycles=run.k)

    def __repr__(self):
        return "Case(%s, %d cycles, %d failures)" % (self.name, self.figures["cycles"],
                                                     len(self.failures))


def progress(text):
    print("progress: %s" % text, flush=True)


# --- Scenarios -----------------------------------------------------------------------------------

STATE = {name: code for code, name in enumerate(logic_model.STATES)}
CYCLE_NS = 4                    # ns a clk cycle


def cold(blocks, n, name=None, seed=None, limit=COLD_CYCLES, **analog):
    """A run reset, N written, and stepped until settled. Returns (run, cycles from the first
    edge with rst_n high to the first settled edge, or None)."""
    run = Run(blocks, name or "cold_n%d_%s" % (n, blocks["corner"]), seed=seed or 100 + n,
              **analog)
    run.reset(2)
    released = run.k + 1
    if n != logic_model.N_RESET:
        # Write N once the reset synchroniser lets the registers go
        run.until(run.in_state(STATE["BIAS"]), 8)
        run.write(1, n)
    edge = run.settle(limit)
    return run, None if edge is None else edge - released


def lock_at_edge(run, sign):
    """Move the locked loop's lock point to the band's edge (what a slow drift while locked would
    do, set at once): the drift that puts the lock EDGE_MARGIN_V inside the usable range after a
    further drift of SIGN x DRIFT. Returns the lock voltage before the further drift."""
    a = run.analog
    b = run.out["b"]
    target = a.n * trim.F_CLOCK
    low, high = a.compliance + EDGE_MARGIN_V, a.vdd - a.compliance - EDGE_MARGIN_V
    a.drift = 1.0
    a.drift = target / (a.frequency(b, low if sign > 0 else high) * (1 + sign * DRIFT))
    before = a.ring.lock_voltage(b, target / a.drift)
    a.vctl = a.vc1 = before
    return before


def standby_wake(run, sign, standby_cycles=40):
    """Standby from lock, a drift of SIGN x DRIFT while the ring is off, and the wake. Returns
    the relock in cycles from the first edge with sleep low to the output's phase within the
    limit (the lock flag follows), or None; the run goes on until the lock flag is set too."""
    run.drive["sleep"] = 1
    run.until(run.in_state(STATE["STANDBY"]), 8)
    run.cycles(standby_cycles)
    run.analog.drift *= 1 + sign * DRIFT
    run.drive["sleep"] = 0
    woken = run.k + 1
    edge = run.settle(COLD_CYCLES, lock=False)
    run.settle(COLD_CYCLES)
    return None if edge is None else edge - woken


def worst(values):
    """The largest value, or None when any is None (a run that never locked)."""
    values = list(values)
    return None if not values or None in values else max(values)


def offsets(blocks):
    """The offsets of fb from refd that the figures run, in ps: each one the model bench measured
    (at the ends of N's range), so that both ends of its spread run."""
    return tuple(sorted(set(round(v, 3) for v in deltas(blocks).values())))


def cold_runs(blocks, ratios=RATIOS):
    """A cold start at every N and both ends of the fb offset: {(n, offset): (run, cycles)}."""
    check_blocks(blocks)
    return {(n, offset): cold(blocks, n, offset_ps=offset)
            for n in ratios for offset in offsets(blocks)}


def cold_start(blocks, ratios=RATIOS, runs=None):
    """Cold start at every N and both ends of the fb offset, from reset release to the output
    within PHASE_LIMIT_PS of the divider-aligned lock point with the lock flag set:
    {(n, offset): us or None}, and the worst. RUNS are cold_runs' where already made."""
    runs = runs or cold_runs(blocks, ratios)
    times = {}
    for (n, offset), (run, cycles) in runs.items():
        times[(n, offset)] = None if cycles is None else cycles * CYCLE_NS / 1e3
        progress("cold start %s N = %d, fb offset %+g ps: %s, %d edges" % (
            blocks["corner"], n, offset,
            "no lock" if cycles is None else "%.3f us" % times[(n, offset)], run.k))
    return times, worst(times.values())


def relock(blocks, ratios=RATIOS, runs=None):
    """Relock after standby and a drift of +1 % and -1 %, the lock at the band's edge that the
    drift pushes it toward, with ben = 1 and the held skew code, at both ends of the fb offset:
    from the wake to the output within PHASE_LIMIT_PS of the lock point for SETTLED_EDGES edges.
    Returns {(n, sign, offset): ns or None}, and the worst. Each starts from a copy of the cold
    start in RUNS (cold_runs'), made here where not given."""
    runs = runs or cold_runs(blocks, ratios)
    times = {}
    for (n, offset), (base, cycles) in runs.items():
        for sign in (1, -1):
            if cycles is None:
                times[(n, sign, offset)] = None
                continue
            run = copy.deepcopy(base)
            v = lock_at_edge(run, sign)
            settled = run.settle(4 * SETTLED_EDGES)
            run.handovers = []
            relocked = None if settled is None else standby_wake(run, sign)
            t = None if relocked is None else relocked * CYCLE_NS
            times[(n, sign, offset)] = t
            margin = min(run.handovers, default=None)
            progress("relock %s N = %d, drift %+d %%, fb offset %+g ps, lock at %.3f V: %s%s"
                     % (blocks["corner"], n, sign, offset, v,
                        "no relock" if t is None else "%d ns" % t,
                        "" if margin is None else ", hand-over margin %.1f ps" % margin))
    return times, worst(times.values())


def acquisition(blocks, ratios=(20, 28), phases=START_PHASES):
    """Acquisition from PHASES ring phases at the divider's release (R1), at both ends of the fb
    offset: from the first preset to the settled lock on the divider-aligned ring edge. Returns
    {(n, offset): ([us or None a phase], [hand-over margins in ps])}."""
    check_blocks(blocks)
    out = {}
    for n in ratios:
        for offset in offsets(blocks):
            run = Run(blocks, "acquire_n%d" % n, seed=100 + n, offset_ps=offset)
            run.reset(2)
            run.until(run.in_state(STATE["BIAS"]), 8)
            run.write(1, n)
            run.until(run.in_state(STATE["PRESET"]), COLD_CYCLES)
            start = run.k
            times, margins = [], []
            for p in range(phases):
                trial = copy.deepcopy(run)
                trial.analog.start_phase = p / phases
                edge = trial.settle(COLD_CYCLES)
                times.append(None if edge is None else (edge - start) * CYCLE_NS / 1e3)
                margins += trial.handovers
            out[(n, offset)] = times, margins
            locked = [t for t in times if t is not None]
            progress("acquisition %s N = %d, fb offset %+g ps: %d of %d start phases lock on "
                     "the aligned edge%s, least hand-over margin %.1f ps"
                     % (blocks["corner"], n, offset, len(locked), phases,
                        ", slowest %.3f us" % max(locked) if locked else "",
                        min(margins) if margins else float("nan")))
    return out


def figures(blocks):
    """The stepped mode's figures at one corner as (name, value, format) lines: the worst, then
    each N's worst over the fb offset (and drift sign), then the acquisition."""
    # Run each cold start once: the relocks start from copies of them
    runs = cold_runs(blocks)
    cold_times, cold_worst = cold_start(blocks, runs=runs)
    relock_times, relock_worst = relock(blocks, runs=runs)
    acquired = acquisition(blocks)

    # Leave out a figure whose runs did not all lock, so that its row fails for want of it while
    # the bench's other figures still stand
    lines = []
    if cold_worst is None:
        progress("the stepped model did not lock in every cold start, so coldstart_us is not "
                 "printed: %s" % cold_times)
    else:
        lines.append(("coldstart_us", cold_worst, "%.3f"))
    if relock_worst is None:
        progress("the stepped model did not lock in every wake, so relock_ns is not printed: %s"
                 % relock_times)
    else:
        lines.append(("relock_ns", relock_worst, "%d"))
    ratios = sorted({key[0] for key in cold_times})
    for n in ratios:
        times = [t for key, t in cold_times.items() if key[0] == n]
        if None not in times:
            lines.append(("coldstart_n%d_us" % n, max(times), "%.3f"))
    for n in ratios:
        for sign, word in ((1, "plus"), (-1, "minus")):
            times = [t for key, t in relock_times.items() if key[:2] == (n, sign)]
            if None not in times:
                lines.append(("relock_n%d_%s_ns" % (n, word), max(times), "%d"))
    for n in sorted({key[0] for key in acquired}):
        times = [t for key, value in acquired.items() if key[0] == n for t in value[0]]
        margins = [m for key, value in acquired.items() if key[0] == n for m in value[1]]
        locked = [t for t in times if t is not None]
        lines += [("acquire_n%d_locked" % n, len(locked), "%d"),
                  ("acquire_n%d_runs" % n, len(times), "%d")]
        if margins:
            lines.append(("acquire_n%d_handover_margin_ps" % n, min(margins), "%.1f"))
        if locked:
            lines.append(("acquire_n%d_slowest_us" % n, max(locked), "%.3f"))
    return lines


# --- The logic bench's cases ---------------------------------------------------------------------

def expect(failures, condition, text):
    if not condition:
        failures.append(text)


def visited(run, state, after=0):
    return STATE[state] in run.states[after:]


def case_cold(blocks, n):
    run, cycles = cold(blocks, n)
    failures = []
    expect(failures, cycles is not None, "did not lock within %d cycles" % COLD_CYCLES)
    run.cycles(16)
    return Case(run.name, run, failures, {"cold_start_cycles": cycles})


def case_standby(blocks, n, sign):
    name = "standby_%s_n%d_%s" % ("plus" if sign > 0 else "minus", n, blocks["corner"])
    run, cycles = cold(blocks, n, name=name)
    failures = []
    expect(failures, cycles is not None, "did not lock cold")
    code = run.out["d"]
    lock_at_edge(run, sign)
    run.settle(4 * SETTLED_EDGES)
    mark = len(run.states)
    relocked = standby_wake(run, sign)
    limit = 1000 // CYCLE_NS
    expect(failures, relocked is not None and relocked <= limit, "relock %s, not within 1 us" % (
        "never" if relocked is None else "%d ns" % (relocked * CYCLE_NS)))
    expect(failures, run.out["lock"] == 1, "no lock flag after the wake")
    expect(failures, not visited(run, "SKEWCAL", mark), "the wake recalibrated the skew")
    expect(failures, run.out["d"] == code, "the skew code moved from %d to %d"
           % (code, run.out["d"]))
    run.cycles(16)
    return Case(name, run, failures, {"relock_cycles": relocked})


def case_change(blocks, first, second):
    run, cycles = cold(blocks, first, name="change_n%d_to_n%d" % (first, second))
    failures = []
    expect(failures, cycles is not None, "did not lock at N = %d" % first)
    run.write(1, second)
    written = run.k
    mark = len(run.states)
    edge = run.settle(COLD_CYCLES)
    expect(failures, visited(run, "BAND", mark), "the N write did not restart the band search")
    expect(failures, edge is not None, "did not lock at N = %d within %d cycles"
           % (second, COLD_CYCLES))
    run.cycles(16)
    return Case(run.name, run, failures, {"lock_cycles": edge and edge - written})


def case_write_in_standby(blocks):
    run, cycles = cold(blocks, 24, name="n_written_in_standby")
    failures = []
    expect(failures, cycles is not None, "did not lock at N = 24")
    run.drive["sleep"] = 1
    run.until(run.in_state(STATE["STANDBY"]), 8)
    run.cycles(8)
    run.write(1, 20)
    run.cycles(8)
    run.drive["sleep"] = 0
    mark = len(run.states)
    edge = run.settle(COLD_CYCLES)
    expect(failures, visited(run, "BAND", mark) and not visited(run, "WAKE_PRESET", mark),
           "the wake after an N write did not run the cold sequence")
    expect(failures, edge is not None, "did not lock at N = 20 after the wake")
    run.cycles(16)
    return Case(run.name, run, failures)


def case_standby_in_band_search(blocks):
    run = Run(blocks, "standby_in_band_search", seed=7)
    run.reset(2)
    run.until(run.in_state(STATE["BAND"]), 64)
    run.cycles(100)
    run.drive["sleep"] = 1
    run.until(run.in_state(STATE["STANDBY"]), 8)
    run.cycles(20)
    run.drive["sleep"] = 0
    mark = len(run.states)
    edge = run.settle(COLD_CYCLES)
    failures = []
    expect(failures, not visited(run, "WAKE_PRESET", mark),
           "a wake before the first lock skipped the cold sequence")
    expect(failures, edge is not None, "did not lock after the wake")
    run.cycles(16)
    return Case(run.name, run, failures)


def case_off_band(blocks, n=20, reach=0.9):
    """The ring is pulled slow after the trim, so that its band reaches only REACH of the target
    with vctl at the rail: acquire times out twice, the band search runs again and the loop locks
    in a faster band."""
    run = Run(blocks, "ring_off_band", seed=11)
    run.reset(2)
    run.until(run.in_state(STATE["BIAS"]), 8)
    run.write(1, n)
    run.until(run.in_state(STATE["PRESET"]), COLD_CYCLES)
    first_band = run.out["b"]
    # Pull the ring by the band's own reach: a fixed 20 % stays inside a band of the wide bank
    run.analog.drift = reach * n / T_REF / run.analog.frequency(first_band, run.analog.vdd)
    mark = len(run.states)
    edge = run.settle(2 * COLD_CYCLES)
    failures = []
    expect(failures, visited(run, "BAND", mark), "acquire did not time out into a band search")
    expect(failures, edge is not None, "did not lock after the second band search")
    expect(failures, run.out["b"] < first_band, "band %d after the search, not faster than %d"
           % (run.out["b"], first_band))
    run.cycles(16)
    return Case(run.name, run, failures)


def case_trim_error(blocks):
    """A ring with 0.4 of the measured tuning: the count difference lies below the table's valid
    range and the trim ends in ERROR; manual codes are taken there, and an N write reruns the
    sequence."""
    run = Run(blocks, "trim_error", seed=13, kvco_scale=0.4)
    run.reset(2)
    reached = run.until(run.in_state(STATE["ERROR"]), COLD_CYCLES)
    failures = []
    expect(failures, reached, "the trim did not end in ERROR")
    expect(failures, run.read(5) & 0x40, "the error bit is not set in ERROR")
    run.write(2, 5)
    run.write(3, 9)
    run.write(4, 100)
    expect(failures, run.read(2) == 5 and run.read(3) == 9 and run.read(4) == 100,
           "manual codes not taken in ERROR")
    run.write(5, 0x40)
    run.write(1, 26)
    mark = len(run.states)
    run.until(run.in_state(STATE["ERROR"]), COLD_CYCLES)
    expect(failures, visited(run, "BAND", mark) and run.out["state"] == STATE["ERROR"],
           "the N write in ERROR did not rerun the sequence into ERROR")
    run.cycles(16)
    return Case(run.name, run, failures)


def case_duty(blocks, n, duty):
    name = "duty%g_n%d_%s" % (duty * 100, n, blocks["corner"])
    run, cycles = cold(blocks, n, name=name, duty=duty)
    failures = []
    expect(failures, cycles is not None, "did not lock")
    skew = run.analog.skew_ps(run.out["d"])
    expect(failures, abs(skew) <= 2.0, "B samples %.1f ps from A after the calibration" % skew)
    run.cycles(16)
    return Case(name, run, failures, {"skew_ps": skew, "code": run.out["d"]})


def case_illegal_writes(blocks):
    run, cycles = cold(blocks, 24, name="illegal_writes")
    failures = []
    expect(failures, cycles is not None, "did not lock")
    refused = [(1, 23), (1, 30), (1, 18), (1, 0), (2, 3), (3, 4), (4, 7), (0, 2), (0, 0x81),
               (5, 0x80), (5, 0x61), (5, 0xff), (6, 1), (7, 1), (8, 1), (9, 1), (10, 1), (15, 255)]
    for addr, data in refused:
        run.write(5, 0x40)
        run.write(addr, data)
        expect(failures, run.read(5) & 0x40, "write of %d to register %d not refused"
               % (data, addr))
    for addr in range(16):
        run.read(addr)
    expect(failures, run.read(1) == 24, "N changed by a refused write")
    run.write(5, 0x60)
    expect(failures, run.read(5) & 0x60 == 0, "the status write did not clear the sticky bits")
    run.cycles(16)
    expect(failures, run.out["lock"] == 1, "lost lock through the register writes")
    return Case(run.name, run, failures)


def case_loss_of_lock(blocks, step=1.03):
    """A frequency step of 3 % while locked: lk misses, loss of lock back to the helper, the
    sticky bit, and the lock again."""
    run, cycles = cold(blocks, 24, name="loss_of_lock")
    failures = []
    expect(failures, cycles is not None, "did not lock")
    run.analog.drift *= step
    mark = len(run.states)
    edge = run.settle(COLD_CYCLES)
    expect(failures, visited(run, "HELPER", mark), "no loss of lock after the step")
    expect(failures, edge is not None, "did not lock again")
    expect(failures, run.read(5) & 0x20, "the sticky loss-of-lock bit is not set")
    run.cycles(16)
    return Case(run.name, run, failures, {"lock_cycles": edge and edge - mark})


def case_manual_codes_in_standby(blocks):
    """Band, gain and skew written in standby are taken, and the wake runs with them."""
    run, cycles = cold(blocks, 24, name="manual_codes_in_standby")
    failures = []
    expect(failures, cycles is not None, "did not lock")
    band, gain, code = run.out["b"], run.out["g"], run.out["d"]
    run.drive["sleep"] = 1
    run.until(run.in_state(STATE["STANDBY"]), 8)
    run.write(2, band)
    run.write(3, min(gain + 1, 15))
    run.write(4, code)
    expect(failures, run.read(3) == min(gain + 1, 15), "the gain written in standby not taken")
    run.drive["sleep"] = 0
    mark = len(run.states)
    edge = run.settle(COLD_CYCLES)
    expect(failures, visited(run, "WAKE_PRESET", mark), "the wake did not keep the codes")
    expect(failures, edge is not None, "did not lock after the wake")
    run.cycles(16)
    return Case(run.name, run, failures)


def case_reset_in(blocks, state):
    """Reset asserted in STATE, then a cold start (ERROR: the failing trim again)."""
    name = "reset_in_%s" % state.lower()
    failures = []
    if state == "ERROR":
        run = Run(blocks, name, seed=17, kvco_scale=0.4)
        run.reset(2)
    elif state in ("STANDBY", "WAKE_PRESET", "WAKE_BAND"):
        run, cycles = cold(blocks, 24, name=name)
        run.drive["sleep"] = 1
        run.until(run.in_state(STATE["STANDBY"]), 8)
        run.cycles(8)
        if state != "STANDBY":
            run.drive["sleep"] = 0
    else:
        run = Run(blocks, name, seed=17)
        run.reset(2)
    reached = run.until(run.in_state(STATE[state]), 2 * COLD_CYCLES)
    expect(failures, reached, "never reached %s" % state)
    run.cycles(3)
    run.drive["sleep"] = 0
    run.reset(3)
    expect(failures, run.out["state"] == STATE["RESET"], "not in RESET under reset")
    if state == "ERROR":
        again = run.until(run.in_state(STATE["ERROR"]), COLD_CYCLES)
        expect(failures, again, "did not return to ERROR after the reset")
    else:
        edge = run.settle(COLD_CYCLES)
        expect(failures, edge is not None, "did not lock after the reset")
    run.cycles(16)
    return Case(name, run, failures)


def case_unreset_divider(blocks, n=24):
    """The divider powers up in an unused state, all seven flops equal, where fb runs at f / 4:
    the band search's first count is that of f / 20 after the sequencer's flush, and the loop
    locks."""
    run = Run(blocks, "unreset_divider", seed=100 + n)
    run.analog.divider_start = (ALL_EQUAL, 0)
    run.reset(2)
    failures = []
    run.until(run.in_state(STATE["BAND"]), 64)
    band = run.out["b"]
    read = run.until(lambda r: r.logic.reg.last_count != 0, COLD_CYCLES)
    count = run.logic.reg.last_count
    f = run.analog.frequency(band, run.analog.vctl)
    expected = logic_model.BAND_WINDOW * T_REF * f / 20
    expect(failures, read and abs(count - expected) <= 1.5,
           "first band count %d, %.1f at f / 20" % (count, expected))
    edge = run.settle(COLD_CYCLES)
    expect(failures, edge is not None, "did not lock within %d cycles" % COLD_CYCLES)
    run.cycles(16)
    return Case(run.name, run, failures, {"first_count": count})


def case_unreset_divider_wake(blocks, n=24):
    """The divider wakes in the f / 4 loop: WAKE_PRESET's reset flushes it, so that the wake's
    band check counts f / 20 and keeps the band, and the loop relocks within 1 us."""
    run, cycles = cold(blocks, n, name="unreset_divider_wake")
    failures = []
    expect(failures, cycles is not None, "did not lock cold")
    band = run.out["b"]
    run.analog.divider_start = (ALL_EQUAL, 1)
    relocked = standby_wake(run, 1)
    dev = logic_model.deviation(run.logic.reg.last_count, n)
    expect(failures, abs(dev) <= logic_model.WAKE_DEVIATION,
           "the wake's count is %d counts from its target" % round(dev / 20))
    expect(failures, run.out["b"] == band, "the wake moved the band from %d to %d"
           % (band, run.out["b"]))
    expect(failures, relocked is not None and relocked <= 1000 // CYCLE_NS,
           "relock %s, not within 1 us" % ("never" if relocked is None
                                            else "%d ns" % (relocked * CYCLE_NS)))
    run.cycles(16)
    return Case(run.name, run, failures, {"relock_cycles": relocked})


def logic_cases(blocks_by_corner):
    """The logic bench's cases from fitted blocks {corner: blocks}: each a trace and the model's
    own expectations."""
    for corner in ("tt", "ss", "ff"):
        if corner not in blocks_by_corner:
            raise ValueError("no blocks for %s" % corner)
        check_blocks(blocks_by_corner[corner])
    tt, ss, ff = (blocks_by_corner[c] for c in ("tt", "ss", "ff"))
    makers = [(case_cold, (corner, n)) for corner in (tt, ss, ff) for n in RATIOS]
    makers += [(case_standby, (tt, 24, 1)), (case_standby, (tt, 24, -1)),
               (case_change, (tt, 20, 28)), (case_change, (tt, 28, 20)),
               (case_write_in_standby, (tt,)), (case_standby_in_band_search, (tt,)),
               (case_off_band, (tt,)), (case_trim_error, (tt,)),
               (case_duty, (tt, 28, 0.45)), (case_duty, (tt, 22, 0.55)),
               (case_duty, (ff, 20, 0.475)), (case_illegal_writes, (tt,)),
               (case_loss_of_lock, (tt,)), (case_manual_codes_in_standby, (tt,)),
               (case_unreset_divider, (tt,)), (case_unreset_divider_wake, (tt,))]
    makers += [(case_reset_in, (tt, state)) for state in logic_model.STATES]
    cases = []
    for make, args in makers:
        case = make(*args)
        progress("case %s: %d cycles, %d model failures" % (case.name, case.figures["cycles"],
                                                           len(case.failures)))
        cases.append(case)
    return cases
