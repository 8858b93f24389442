# ============================================================================
# logic.py   rudq_ctrl beside the analog transient
# ============================================================================

import bisect
import ctypes

from rudquench.spice import SpiceError
from rudquench.testbench import ROOT

LIBRARY   = ROOT / "build" / "rtl" / "rudq_ctrl_step.so"
INPUTS    = ("clk_ctrl", "rst_n", "start", "pd", "onset")
OUTPUTS   = ("code0", "code1", "code2", "code3", "code4", "code5", "hold", "done", "range_err")
DRIVEN    = ("code0", "code1", "code2", "code3", "code4", "code5", "hold")

# Input thresholds, delay and output edge as the XSPICE bridges had them
LOW_SHARE   = 0.4
HIGH_SHARE  = 0.6
DELAY       = 110e-12
EDGE        = 100e-12
EDGE_STEP   = 25e-12

# tester's start, after the first clk_ctrl edge of the run
START_DELAY = 1e-9


def require():
    if not LIBRARY.exists():
        raise SpiceError(f"{LIBRARY} is not built (make rtl)")


def deck(reset_ns):
    """Tester levels for the logic and one external source for each of its outputs."""
    lines = ["* tester levels for the logic, start raised by the tester at a clk_ctrl edge",
             f"vrst     rst_n    0        pwl(0 0 {reset_ns}n 0 {reset_ns + 0.1}n {{vdd}})",
             "vstart   start    0        dc 0 external",
             "",
             "* search logic outputs, from rudq_ctrl run beside the transient",
             "* code and hold reach the macro through 100 ohm, as in the static benches"]
    for name in OUTPUTS:
        if name in DRIVEN:
            lines += [f"v{name:<8} {name + '_pin':<10} 0         dc 0 external",
                      f"r{name:<8} {name + '_pin':<10} {name:<9} 100"]
        else:
            lines.append(f"v{name:<8} {name:<10} 0         dc 0 external")
    return "\n" + "\n".join(lines) + "\n"


class Output:
    """Level of one logic output as a function of time: ramps of EDGE from each change."""

    def __init__(self, level):
        self.starts = [0.0]
        self.levels = [level]

    def change(self, time, level):
        if time < self.starts[-1]:
            raise SpiceError(f"logic output changed at {time:g} s, before its last change")
        self.starts.append(time)
        self.levels.append(level)

    def at(self, time):
        index = bisect.bisect_right(self.starts, time) - 1
        if index <= 0:
            return self.levels[0]
        share = min((time - self.starts[index]) / EDGE, 1.0)
        before = self.levels[index - 1]
        return before + share * (self.levels[index] - before)


class Logic:
    """The Verilated rudq_ctrl, fed the levels of its input nets at every accepted point.

    An input reads high above HIGH_SHARE of vdd and low below LOW_SHARE, and
    keeps its level in between. Each output changes DELAY after the point at
    which the logic saw the input change, which is where an event-driven
    bridge sees it too, and ramps over EDGE; the step plan gets a short
    window there so that the ramp is resolved.
    """

    nets = INPUTS

    def __init__(self, vdd, plan):
        require()
        self._lib = ctypes.CDLL(str(LIBRARY))
        self._lib.ctrl_new.restype = ctypes.c_void_p
        self._lib.ctrl_free.argtypes = [ctypes.c_void_p]
        self._lib.ctrl_eval.argtypes = [ctypes.c_void_p] + [ctypes.c_int] * len(INPUTS)
        self._lib.ctrl_eval.restype = ctypes.c_uint32
        self._handle = self._lib.ctrl_new()
        self.vdd = vdd
        self.plan = plan
        self.levels = None
        self.word = self._lib.ctrl_eval(self._handle, *([0] * len(INPUTS)))
        self.outputs = {name: Output(self._bit(self.word, bit) * vdd)
                        for bit, name in enumerate(OUTPUTS)}
        self.evaluations = 0

    def close(self):
        if self._handle:
            self._lib.ctrl_free(self._handle)
            self._handle = None

    @staticmethod
    def _bit(word, bit):
        return (word >> bit) & 1

    def _read(self, volts):
        if self.levels is None:
            return [int(v > 0.5 * self.vdd) for v in volts]
        levels = list(self.levels)
        for index, v in enumerate(volts):
            if v > HIGH_SHARE * self.vdd:
                levels[index] = 1
            elif v < LOW_SHARE * self.vdd:
                levels[index] = 0
        return levels

    def on_point(self, time, volts):
        levels = self._read(volts)
        if levels == self.levels:
            return
        self.levels = levels
        word = self._lib.ctrl_eval(self._handle, *levels)
        self.evaluations += 1
        if word == self.word:
            return
        when = time + DELAY
        for bit, name in enumerate(OUTPUTS):
            if self._bit(word, bit) != self._bit(self.word, bit):
                self.outputs[name].change(when, self._bit(word, bit) * self.vdd)
        self.word = word
        if self.plan is not None:
            self.plan.add_event(when, when + EDGE + EDGE_STEP, EDGE_STEP)

    def source(self, name, time):
        output = self.outputs.get(name[1:] if name.startswith("v") else name)
        if output is None:
            raise SpiceError(f"no logic output for the external source {name}")
        return output.at(time)


class StartOnEdge:
    """Tester beside the logic: start rises START_DELAY after the first clk_ctrl edge after a time.

    The edge is where clk_ctrl crosses half of vdd, interpolated between the
    accepted points on either side.
    """

    def __init__(self, logic, after):
        self.logic = logic
        self.after = after
        self.nets = logic.nets
        self.clock = logic.nets.index("clk_ctrl")
        self.edge = None
        self.start = Output(0.0)
        self._last = None

    def on_point(self, time, volts):
        if self.edge is None:
            level = volts[self.clock]
            half = 0.5 * self.logic.vdd
            if self._last is not None and time > self.after:
                before_time, before = self._last
                if before < half <= level:
                    self.edge = before_time + (half - before) / (level - before) * (time - before_time)
                    when = self.edge + START_DELAY
                    self.start.change(when, self.logic.vdd)
                    if self.logic.plan is not None:
                        self.logic.plan.add_event(when, when + EDGE + EDGE_STEP, EDGE_STEP)
            self._last = (time, level)
        self.logic.on_point(time, volts)

    def source(self, name, time):
        if name == "vstart":
            return self.start.at(time)
        return self.logic.source(name, time)
