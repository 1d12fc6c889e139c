import argparse
import csv
import json
import math
import os
import sys

# One BLAS thread: the arrays are small and the cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

# Integration step: the fastest time constant is the inner pole's, about 1 ns
TIME_STEP = 5e-12
# Waveform points kept for the droop measurement
RECORD_STEP = 50e-12
TABLE_STEP = 1e-3
OUT_STEP = 1e-3
SHARE_STEP = 10e-6


class ModelError(Exception):
    pass


# PARAMETERS
# Every number comes from model_params.json, which model/fit.py writes from block benches.
# controller.units counts the top's power units with the half unit as half (16.5); the half unit,
# kumrel_unit_half, has its own current table and edges, measured by the unit deck
# (tb/model/unit.spice) on its own cell, in the group half_unit.

CELL_KEYS = ["vreg_v", "on_ma", "off_ma", "on_delay_ps", "off_delay_ps", "on_edge_ps", "off_edge_ps"]
REQUIRED = {
    "clock": ["period_ns", "first_rise_ns", "buffer_rise_ps", "buffer_fall_ps"],
    "controller": ["k", "shed_edges", "output_delay_ns", "bridge_edge_ps", "units"],
    "unit": CELL_KEYS,
    "decap": ["vreg_v", "cap_pf"],
    "comparators": ["tap_114_v", "tap_120_v", "tap_122_v", "lo_offset_mv", "mid_offset_mv",
                    "hi_offset_mv", "lo_delay_ps", "mid_delay_ps", "hi_delay_ps"],
    "analog": ["vreg_v", "out_v", "share_ma", "min_share_ma", "full_share_ma", "ota_gain",
               "ota_hf_fraction", "ota_lag_hz", "ota_pole_hz", "ota_delay_ns", "inner_share_ma",
               "inner_pole_hz", "inner_delay_ns", "sat_trip_ma"],
}
TABLES = {("unit", "vreg_v"), ("unit", "on_ma"), ("unit", "off_ma"),
          ("half_unit", "vreg_v"), ("half_unit", "on_ma"), ("half_unit", "off_ma"), ("decap", "vreg_v"),
          ("decap", "cap_pf"), ("analog", "vreg_v"), ("analog", "out_v"), ("analog", "share_ma"),
          ("analog", "inner_share_ma"), ("analog", "inner_pole_hz"), ("analog", "inner_delay_ns")}


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    check_parameters(parameters, path)
    return parameters


def unit_count(parameters):
    """controller.units as whole units and a half unit (16.5 is sixteen and one)."""
    units = parameters["controller"]["units"]
    whole = int(units)
    if units < 1 or units - whole not in (0, 0.5):
        raise ModelError(f"controller.units is {units}: not a whole number of units, or one half more")
    return whole, units - whole == 0.5


def check_parameters(parameters, where="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{where}: not a JSON object")
    required = dict(REQUIRED)
    for group, keys in REQUIRED.items():
        if not isinstance(parameters.get(group), dict):
            raise ModelError(f"{where}: no group {group!r}")
        check_numbers(parameters, group, keys, where)
    try:
        _, half = unit_count(parameters)
    except ModelError as error:
        raise ModelError(f"{where}: {error}")
    if half:
        # A top with a half unit needs its cell's figures
        if not isinstance(parameters.get("half_unit"), dict):
            raise ModelError(f"{where}: controller.units has a half unit but there is no group 'half_unit'")
        check_numbers(parameters, "half_unit", CELL_KEYS, where)
        required["half_unit"] = CELL_KEYS
    for group, x, y in (("unit", "vreg_v", "on_ma"), ("unit", "vreg_v", "off_ma"),
                        ("half_unit", "vreg_v", "on_ma"), ("half_unit", "vreg_v", "off_ma"),
                        ("decap", "vreg_v", "cap_pf"), ("analog", "vreg_v", "out_v"),
                        ("analog", "vreg_v", "share_ma"), ("analog", "inner_share_ma", "inner_pole_hz")):
        if group in required and len(parameters[group][x]) != len(parameters[group][y]):
            raise ModelError(f"{where}: {group}.{x} and {group}.{y} differ in length")
    analog = parameters["analog"]
    if not 0 <= analog["min_share_ma"] < analog["sat_trip_ma"] < analog["full_share_ma"]:
        raise ModelError(f"{where}: analog shares out of order (minimum, SAT trip, full)")
    if min(analog["inner_pole_hz"]) <= 0 or analog["ota_pole_hz"] <= 0 or analog["ota_lag_hz"] <= 0:
        raise ModelError(f"{where}: a pole is not positive")
    if not 0 < analog["ota_hf_fraction"] <= 1:
        raise ModelError(f"{where}: analog.ota_hf_fraction is {analog['ota_hf_fraction']}, not in (0, 1]")
    if min(analog["inner_delay_ns"]) < 0 or analog["ota_delay_ns"] < 0:
        raise ModelError(f"{where}: a delay is negative")
    if parameters["controller"]["k"] < 1:
        raise ModelError(f"{where}: controller with no SAT hold")


def check_numbers(parameters, group, keys, where):
    for key in keys:
        value = parameters[group].get(key)
        if (group, key) in TABLES:
            if (not isinstance(value, list) or len(value) < 2
                    or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in value)):
                raise ModelError(f"{where}: {group}.{key} is not a table of numbers")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {group}.{key} is missing or not a number")


def uniform(x, y, low, high):
    """A table on the model's VREG grid, so a lookup is an index."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    grid = np.arange(low, high + TABLE_STEP / 2, TABLE_STEP)
    return np.interp(grid, x[order], y[order]).tolist()


class Loop:
    """C dV/dt = n(t) Iu(V) + h(t) Ih(V) + IA(t) - Iload(t), with the controller of rtl/kumrel_ctrl.sv.

    n(t) is the number of whole units conducting and h(t) the half unit's conduction, each 0 to 1
    through its own gate edge; off units leak their off currents.
    """

    def __init__(self, parameters, unit_scale=1.0, analog=True, zone=True, time_step=TIME_STEP):
        check_parameters(parameters)
        self.time_step = time_step
        clock, controller = parameters["clock"], parameters["controller"]
        unit, comparators, share = parameters["unit"], parameters["comparators"], parameters["analog"]

        # CLOCK AND CONTROLLER
        self.period = clock["period_ns"] * 1e-9
        self.first_rise = clock["first_rise_ns"] * 1e-9
        self.sample_delay = clock["buffer_rise_ps"] * 1e-12
        self.fall_delay = clock["buffer_fall_ps"] * 1e-12
        self.k = int(controller["k"])
        self.shed_edges = int(controller["shed_edges"])
        self.units = controller["units"]
        self.whole_units, self.half_unit = unit_count(parameters)
        self.output_delay = controller["output_delay_ns"] * 1e-9 + controller["bridge_edge_ps"] * 0.5e-12

        # VREG RANGE
        # Where every block bench's table has a value
        tables = [unit["vreg_v"], parameters["decap"]["vreg_v"], share["vreg_v"]]
        if self.half_unit:
            tables.append(parameters["half_unit"]["vreg_v"])
        self.table_low = max(min(x) for x in tables)
        self.table_high = min(max(x) for x in tables)
        if self.table_high - self.table_low < 0.1:
            raise ModelError("the block benches' VREG tables overlap by less than 100 mV")

        def on_grid(x, y):
            return uniform(x, y, self.table_low, self.table_high)

        # UNITS
        # unit_scale scales the on current of every unit, the half unit's too
        def cell(figures):
            return {
                "on": [unit_scale * 1e-3 * i for i in on_grid(figures["vreg_v"], figures["on_ma"])],
                "off": [1e-3 * i for i in on_grid(figures["vreg_v"], figures["off_ma"])],
                "on_delay": figures["on_delay_ps"] * 1e-12,
                "off_delay": figures["off_delay_ps"] * 1e-12,
                # A linear ramp whose 10 to 90% time is the measured edge
                "on_ramp": max(figures["on_edge_ps"] * 1e-12 / 0.8, self.time_step),
                "off_ramp": max(figures["off_edge_ps"] * 1e-12 / 0.8, self.time_step),
            }

        whole = cell(unit)
        self.unit_on, self.unit_off = whole["on"], whole["off"]
        if self.half_unit:
            # The half unit's own cell in the unit deck, not half of the whole unit: it has half
            # the fingers but its own inverter, so its edges are its own
            half = cell(parameters["half_unit"])
        else:
            # A parameter set with a whole number of units has no half cell: the register's half
            # bit then drives nothing
            half = dict(whole, on=[0.0] * len(whole["on"]), off=[0.0] * len(whole["off"]))
        self.half_on, self.half_off = half["on"], half["off"]
        # One entry a register bit, en[0] to en[N-1], then the half unit
        self.cells = [whole] * self.whole_units + [half]
        self.capacitance = [1e-12 * c for c in on_grid(parameters["decap"]["vreg_v"], parameters["decap"]["cap_pf"])]

        # COMPARATORS
        # LO = VREG < T114 - offset, MID = VREG < T120 - offset, HI = VREG > T122 + offset
        self.lo_trip = comparators["tap_114_v"] - 1e-3 * comparators["lo_offset_mv"]
        self.mid_trip = comparators["tap_120_v"] - 1e-3 * comparators["mid_offset_mv"]
        self.hi_trip = comparators["tap_122_v"] + 1e-3 * comparators["hi_offset_mv"]
        if not zone:
            # No dead zone: LO and HI both switch at MID's threshold
            self.lo_trip = self.hi_trip = self.mid_trip
        delay = max(comparators[f"{name}_delay_ps"] for name in ("lo", "mid", "hi")) * 1e-12
        if delay >= self.period / 2 + self.fall_delay:
            raise ModelError(f"comparator delay {delay * 1e12:.0f} ps reaches the falling edge; "
                             f"the controller would act on the previous decision")

        # ANALOG PATH
        # OUT follows VREG through the OTA's static transfer, its lag network and its output pole;
        # the share follows OUT through the buffer's static transconductance and the inner pole,
        # clipped between the minimum and the full share.
        self.analog = analog
        self.out_static = on_grid(share["vreg_v"], share["out_v"])
        self.min_share = share["min_share_ma"] * 1e-3
        self.full_share = share["full_share_ma"] * 1e-3
        pairs = sorted(zip(share["out_v"], share["share_ma"]))
        out_table = np.array([p[0] for p in pairs])
        share_table = np.clip(np.array([1e-3 * p[1] for p in pairs]), self.min_share, self.full_share)
        self.out_low = float(out_table[0])
        out_grid = np.arange(self.out_low, out_table[-1] + OUT_STEP, OUT_STEP)
        self.share_by_out = np.interp(out_grid, out_table, share_table).tolist()
        self.ota_rate = 2 * math.pi * share["ota_pole_hz"]
        self.ota_delay_steps = int(round(share["ota_delay_ns"] * 1e-9 / self.time_step))
        # Lag network: k + (1 - k) / (1 + s/p), k the gain above it over the DC gain
        self.ota_fraction = share["ota_hf_fraction"]
        self.lag_rate = 2 * math.pi * share["ota_lag_hz"]
        share_grid = np.arange(0, self.full_share + SHARE_STEP, SHARE_STEP)
        inner_share = 1e-3 * np.array(share["inner_share_ma"])
        self.rate_by_share = (2 * math.pi * np.interp(share_grid, inner_share, share["inner_pole_hz"])).tolist()
        self.delay_by_share = np.rint(np.interp(share_grid, inner_share, share["inner_delay_ns"])
                                      * 1e-9 / self.time_step).astype(int).tolist()
        self.sat_trip = share["sat_trip_ma"] * 1e-3

    # TABLE LOOKUPS
    def index(self, vreg):
        position = (vreg - self.table_low) / TABLE_STEP
        if position < 0 or position > len(self.unit_on) - 1:
            raise ModelError(f"VREG {vreg:.4f} V leaves the block benches' range "
                             f"{self.table_low:.3f} to {self.table_high:.3f} V")
        low = min(int(position), len(self.unit_on) - 2)
        return low, position - low

    @staticmethod
    def lookup(table, low, fraction):
        return table[low] + fraction * (table[low + 1] - table[low])

    def share_target(self, out):
        position = (out - self.out_low) / OUT_STEP
        if position <= 0:
            return self.share_by_out[0]
        if position >= len(self.share_by_out) - 1:
            return self.share_by_out[-1]
        low = int(position)
        return self.lookup(self.share_by_out, low, position - low)

    def inner_pole_rate(self, share):
        position = share / SHARE_STEP
        if position >= len(self.rate_by_share) - 1:
            return self.rate_by_share[-1]
        low = int(position)
        return self.lookup(self.rate_by_share, low, position - low)

    def inner_delay_steps(self, share):
        return self.delay_by_share[min(int(share / SHARE_STEP), len(self.delay_by_share) - 1)]

    def ota_step(self, fast, slow, target):
        """One step of OUT = k F + (1 - k) S: F follows the delayed target through the output pole,
        S follows F through the lag's pole p."""
        dt = self.time_step
        fast += dt * self.ota_rate * (target - fast)
        slow += dt * self.lag_rate * (fast - slow)
        return fast, slow, self.ota_fraction * fast + (1 - self.ota_fraction) * slow

    def register(self, units_on):
        """en and half for a count of units in half units (4.5 is en[3:0] and the half unit)."""
        whole = int(units_on)
        half = units_on - whole
        if units_on < 0 or half not in (0, 0.5) or whole > self.whole_units or (half and not self.half_unit):
            raise ModelError(f"{units_on} units: not a count that the register holds")
        return (1 << whole) - 1, int(half == 0.5)

    def equilibrium(self, load, units_on=0):
        """VREG, OUT and share where the units and the analog path carry the load."""
        low, high = self.table_low + TABLE_STEP, self.table_high - TABLE_STEP
        en, half = self.register(units_on)
        whole = bin(en).count("1")

        def excess(vreg):
            i, f = self.index(vreg)
            units = (whole * self.lookup(self.unit_on, i, f)
                     + (self.whole_units - whole) * self.lookup(self.unit_off, i, f)
                     + self.lookup(self.half_on if half else self.half_off, i, f))
            share = self.share_target(self.lookup(self.out_static, i, f)) if self.analog else 0.0
            return units + share - load

        if excess(low) < 0 or excess(high) > 0:
            raise ModelError(f"no operating point for {load * 1e3:.3f} mA with {units_on} units on")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        vreg = 0.5 * (low + high)
        i, f = self.index(vreg)
        out = self.lookup(self.out_static, i, f)
        return vreg, out, self.share_target(out) if self.analog else 0.0

    # SIMULATION
    def run(self, load, stop, reset=None, record_step=RECORD_STEP, start_units=0, start_vreg=None):
        """Integrate from t = 0 to stop, settled at load(0) with start_units on.

        load(t) is in A; reset(k) gives rst_n during clock cycle k. start_units counts in half
        units (4.5 is four whole units and the half unit). start_vreg starts VREG there instead,
        with the analog path at its static share. Returns the waveform (time, vreg, iload, share,
        units, the half unit counted as half) and one row a clock cycle.
        """
        dt = self.time_step
        controller = Controller(self.k, self.shed_edges, self.whole_units)
        controller.en, controller.half = self.register(start_units)
        if start_vreg is None:
            vreg, out, share = self.equilibrium(load(0.0), start_units)
        else:
            vreg = start_vreg
            i, f = self.index(vreg)
            out = self.lookup(self.out_static, i, f)
            share = self.share_target(out) if self.analog else 0.0
        # OTA states, both at the static OUT
        fast = slow = out
        # Conduction, 0 to 1, of en[0] to en[N-1] and then the half unit
        levels = [float(b) for b in controller.bits()]
        conducting, half_conducting = sum(levels[:-1]), levels[-1]
        switches = []                        # (time of the 50% point, bit, turning on)
        lo = mid = hi = 0
        sat = 0
        rst_n = 1 if reset is None else reset(0)

        def schedule(before, t):
            when = t + self.output_delay
            for bit, (was, now) in enumerate(zip(before, controller.bits())):
                if was != now:
                    cell = self.cells[bit]
                    switches.append((when + (cell["on_delay"] if now else cell["off_delay"]), bit, now))

        steps_per_record = max(1, int(round(record_step / dt)))
        steps_per_period = int(round(self.period / dt))
        sample_offset = int(round(self.sample_delay / dt))
        fall_offset = int(round((self.period / 2 + self.fall_delay) / dt))
        total = int(round(stop / dt))
        next_rise = int(round(self.first_rise / dt))
        sample_at = fall_at = None
        cycle = 0

        times, vregs, loads, shares, counts, rows = [], [], [], [], [], []
        # OTA targets and OUT, one a step, for the delays (index = step)
        out_history = []
        outs = [out]
        unit_on, unit_off, capacitance, out_static = self.unit_on, self.unit_off, self.capacitance, self.out_static
        half_on, half_off, whole_units = self.half_on, self.half_off, self.whole_units

        for step in range(total + 1):
            t = step * dt

            # RISING EDGE
            # SAT into the synchroniser (held clear if reset was low), then this cycle's reset
            if step == next_rise:
                sat = int(share >= self.sat_trip)
                controller.rising(rst_n, sat)
                rst_n = 1 if reset is None else reset(cycle)
                if not rst_n:
                    before = controller.bits()
                    controller.clear()
                    schedule(before, t)
                sample_at, fall_at = step + sample_offset, step + fall_offset
                next_rise += steps_per_period

            # DECISIONS
            # MID is clocked only while the clock buffer's latch holds SAT high
            if step == sample_at:
                lo = int(vreg < self.lo_trip)
                hi = int(vreg > self.hi_trip)
                if sat:
                    mid = int(vreg < self.mid_trip)

            # FALLING EDGE
            if step == fall_at:
                before = controller.bits()
                controller.falling(rst_n, lo, mid, hi)
                schedule(before, t)
                rows.append({"cycle": cycle, "rst_n": rst_n, "lo": lo, "mid": mid, "hi": hi,
                             "sat": sat, "en": controller.en, "half": controller.half,
                             "gated": int(controller.gated), "vreg": vreg, "share": share})
                cycle += 1

            # UNIT CONDUCTION
            if switches:
                kept = []
                for middle, bit, on in switches:
                    cell = self.cells[bit]
                    ramp = cell["on_ramp"] if on else cell["off_ramp"]
                    level = min(max((t - middle) / ramp + 0.5, 0.0), 1.0)
                    levels[bit] = level if on else 1.0 - level
                    if level < 1.0:
                        kept.append((middle, bit, on))
                switches = kept
                conducting, half_conducting = sum(levels[:-1]), levels[-1]

            # CURRENTS AT VREG
            position = (vreg - self.table_low) / TABLE_STEP
            i = int(position)
            if position < 0 or i >= len(unit_on) - 1:
                raise ModelError(f"VREG {vreg:.4f} V at {t * 1e9:.2f} ns leaves the block benches' "
                                 f"range {self.table_low:.3f} to {self.table_high:.3f} V")
            f = position - i
            iu = unit_on[i] + f * (unit_on[i + 1] - unit_on[i])
            ioff = unit_off[i] + f * (unit_off[i + 1] - unit_off[i])
            ih = half_on[i] + f * (half_on[i + 1] - half_on[i])
            ihoff = half_off[i] + f * (half_off[i + 1] - half_off[i])
            iload = load(t)
            current = (conducting * iu + (whole_units - conducting) * ioff
                       + half_conducting * ih + (1.0 - half_conducting) * ihoff + share - iload)

            if step % steps_per_record == 0:
                times.append(t)
                vregs.append(vreg)
                loads.append(iload)
                shares.append(share)
                counts.append(conducting + 0.5 * half_conducting)

            # INTEGRATION
            # Each analog block is a pole behind its excess delay: OUT follows VREG as it was one
            # OTA delay ago, and then the lag network; the share follows OUT as it was one inner
            # delay ago
            cap = capacitance[i] + f * (capacitance[i + 1] - capacitance[i])
            if self.analog:
                out_history.append(out_static[i] + f * (out_static[i + 1] - out_static[i]))
                out_target = out_history[max(step - self.ota_delay_steps, 0)]
                delayed_out = outs[max(step - self.inner_delay_steps(share), 0)]
                share += dt * self.inner_pole_rate(share) * (self.share_target(delayed_out) - share)
                fast, slow, out = self.ota_step(fast, slow, out_target)
                outs.append(out)
            vreg += dt * current / cap

        waveform = {"time": np.array(times), "vreg": np.array(vregs), "iload": np.array(loads),
                    "share": np.array(shares), "units": np.array(counts)}
        return waveform, rows


class Controller:
    """rtl/kumrel_ctrl.sv, edge by edge: en, whole units in thermometer code, and the half unit.

    The register counts half units, v = (en's ones) + half / 2, from 0 to N + 0.5. LO adds a
    whole unit and keeps the half unit, and at N whole units sets the half unit; SAT with MID adds
    a half unit after K cycles; HI sheds a half unit on one edge in shed_edges.
    """

    def __init__(self, k, shed_edges, units):
        self.k, self.shed_edges, self.units = k, shed_edges, units
        self.top = 1 << (units - 1)
        self.clear()

    def clear(self):
        self.en = 0
        self.half = 0
        self.count = 0
        self.shed_wait = 0
        self.sync = [0, 0]
        self.gated = True

    def value(self):
        """The register's count in units."""
        return bin(self.en).count("1") + 0.5 * self.half

    def bits(self):
        """en[0] to en[N-1], then the half unit."""
        return [(self.en >> bit) & 1 for bit in range(self.units)] + [self.half]

    def up(self):
        """en with the next whole unit on."""
        return ((self.en << 1) | 1) & ((self.top << 1) - 1)

    def rising(self, rst_n, sat):
        # Two flip-flops on the free clock; held clear while reset was low at this edge
        if rst_n:
            self.sync = [sat, self.sync[0]]

    def falling(self, rst_n, lo, mid, hi):
        if not rst_n:
            self.clear()
            return
        sat_mid = self.sync[1] and mid
        enable = lo or hi or sat_mid or self.count != 0 or self.shed_wait != 0
        self.gated = not enable
        if not enable:
            return
        full = bool(self.en & self.top) and self.half
        empty = not (self.en & 1) and not self.half
        if lo:
            # A whole unit up, the half unit kept; at N whole units the half unit
            if self.en & self.top:
                self.half = 1
            else:
                self.en = self.up()
            self.count = self.shed_wait = 0
        elif hi:
            # Half a unit down on the first edge of each shed_edges: the half unit off, or the
            # last whole unit traded for it
            if self.shed_wait == 0 and not empty:
                if self.half:
                    self.half = 0
                else:
                    self.en >>= 1
                    self.half = 1
            self.count = 0
            self.shed_wait = 0 if self.shed_wait == self.shed_edges - 1 else self.shed_wait + 1
        elif sat_mid and self.count == self.k - 1:
            # Half a unit up: the half unit on, or traded for the next whole unit
            if not full:
                if self.half:
                    self.en = self.up()
                    self.half = 0
                else:
                    self.half = 1
            self.count = self.shed_wait = 0
        elif sat_mid:
            self.count += 1
            self.shed_wait = 0
        else:
            self.count = self.shed_wait = 0


# THE SPECIFIED STEP

def piecewise(times, values):
    """A PWL source: times in s, values held past both ends."""

    def value(t):
        if t <= times[0]:
            return values[0]
        for index in range(1, len(times)):
            if t <= times[index]:
                span = times[index] - times[index - 1]
                return values[index - 1] + (values[index] - values[index - 1]) * (t - times[index - 1]) / span
        return values[-1]

    return value


def step_load(parameters, phase=None):
    """The droop deck's load step, moved to another clock phase if asked."""
    step = parameters.get("step")
    keys = ("time_ns", "load_ma", "stop_ns", "phase")
    if (not isinstance(step, dict) or any(key not in step for key in keys)
            or not isinstance(step["time_ns"], list) or not isinstance(step["load_ma"], list)
            or len(step["time_ns"]) != len(step["load_ma"]) or len(step["time_ns"]) < 2):
        raise ModelError("parameters: no load step (step.time_ns, load_ma, stop_ns, phase)")
    shift = 0.0 if phase is None else (phase - step["phase"]) * parameters["clock"]["period_ns"]
    times = [1e-9 * (t + shift if index else t) for index, t in enumerate(step["time_ns"])]
    loads = [1e-3 * i for i in step["load_ma"]]
    return piecewise(times, loads), 1e-9 * (step["stop_ns"] + shift)


def droop_tool():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
    import droop
    return droop


def itae(time, vreg, step, final):
    """Integral of (t - step) |VREG - final| dt from the step to the end of the run, in V ns^2.

    The error is taken from the run's final value (droop.py's flat last 200 ns), so the static
    error, which the steady rows judge, does not grow with t here.
    """
    after = time >= step
    t, error = (time[after] - step) * 1e9, np.abs(vreg[after] - final)
    weighted = t * error
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(t)))


def measure_step(waveform):
    droop = droop_tool()
    try:
        step = droop.find_step(waveform["time"], waveform["iload"])
        figures = droop.measure(waveform["time"], waveform["vreg"], step)
    except droop.WaveformError as error:
        raise ModelError(f"droop measurement: {error}")
    final_window = waveform["time"] >= waveform["time"][-1] - droop.FINAL_SPAN
    final = droop.time_mean(waveform["time"][final_window], waveform["vreg"][final_window])
    figures.append(("itae", itae(waveform["time"], waveform["vreg"], step, final)))
    return figures


def droop_figures(parameters, phase=None, **options):
    load, stop = step_load(parameters, phase)
    waveform, _ = Loop(parameters, **options).run(load, stop)
    return measure_step(waveform)


# TRACES FOR THE CONTROLLER'S BENCH
# Every scenario starts with four cycles in reset, settled at its first load

def ramp(points):
    """PWL from (ns, mA) pairs."""
    return piecewise([1e-9 * t for t, _ in points], [1e-3 * i for _, i in points])


SCENARIOS = {
    # The specified step at 100 ns and its recovery
    "droop": (ramp([(0, 0.2), (99.5, 0.2), (100.5, 5)]), 700e-9, ()),
    # Up to 5 mA, then back to 0.2 mA: HI holds and the units go one in three edges
    "shed": (ramp([(0, 0.2), (49.5, 0.2), (50.5, 5), (399.5, 5), (400.5, 0.2)]), 1000e-9, ()),
    # A slow ramp takes the share through SAT's trip with MID high, so SAT adds half a unit at a
    # time; before it, a 2 ns load pulse from below the trip lifts the share over it for less than
    # a cycle (3.4 ns at tt)
    "sat_hold": (ramp([(0, 0.2), (50, 0.2), (300, 0.45), (399, 0.45), (400, 2.2), (401, 0.45),
                       (600, 0.45), (2000, 2.5)]), 2200e-9, ()),
    # Load moves inside the dead zone only, below SAT's trip: no shift, the register's clock stays
    # gated
    "zone": (ramp([(0, 0.2), (99.5, 0.2), (100.5, 0.5), (599.5, 0.5), (600.5, 0.3)]), 1000e-9, ()),
    # Reset for 8 cycles in the middle of a run at 5 mA: every unit off while VREG falls, then back
    "reset": (ramp([(0, 0.2), (49.5, 0.2), (50.5, 5)]), 800e-9, range(80, 88)),
}
RESET_CYCLES = 4
# One row a cycle: the inputs, then the register after the falling edge (en in hex, half 0 or 1)
TRACE_HEADER = ["cycle", "rst_n", "lo", "mid", "hi", "sat", "en", "half"]


def trace(parameters, scenario):
    if scenario not in SCENARIOS:
        raise ModelError(f"no scenario {scenario!r} (scenarios: {', '.join(SCENARIOS)})")
    load, stop, held = SCENARIOS[scenario]
    held = set(held)

    def reset(cycle):
        return 0 if cycle < RESET_CYCLES or cycle in held else 1

    _, rows = Loop(parameters).run(load, stop, reset=reset)
    return rows


def write_trace(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TRACE_HEADER)
        for row in rows:
            writer.writerow([row["cycle"], row["rst_n"], row["lo"], row["mid"], row["hi"], row["sat"],
                             f"{row['en']:04x}", row["half"]])


def main():
    parser = argparse.ArgumentParser(description="KUMREL loop model")
    commands = parser.add_subparsers(dest="command", required=True)
    droop = commands.add_parser("droop", help="droop, recovery, settling and ITAE of the specified step")
    droop.add_argument("--params", required=True)
    droop.add_argument("--phase", type=float, help="clock phase of the step (default: the file's)")
    traced = commands.add_parser("trace", help="one row a clock cycle for the controller's bench")
    traced.add_argument("--params", required=True)
    traced.add_argument("--scenario", required=True, choices=sorted(SCENARIOS))
    traced.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        parameters = load_parameters(arguments.params)
        if arguments.command == "droop":
            for name, value in droop_figures(parameters, arguments.phase):
                print(f"{name} = {value:.6g}")
        else:
            write_trace(trace(parameters, arguments.scenario), arguments.out)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
