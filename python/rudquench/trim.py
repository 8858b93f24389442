# ============================================================================
# trim.py   tester trim step 1, bank code from free-running frequency
# ============================================================================

import math
import sys

from rudquench import measure, testbench
from rudquench.measure import MeasureError
from rudquench.spice import StepPlan

TARGET_HZ   = 2.440e9
BANK_BITS   = 5
TRIM_TEMP   = 27.0
TRIM_VDD    = 1.80
READ_NS     = 11
WINDOW_NS   = 6
READ_STEP   = 20e-12


# Bank spread: 1/f^2 rises by this share of its code-0 value a code, from
# the trim bench's span of 12.5% at tt (11.8% to 13.2% over the corners)
BANK_SPREAD = 0.021


def search_bank(read, target=TARGET_HZ, bits=BANK_BITS, known=None, spread=BANK_SPREAD):
    """Bank code whose frequency is nearest the target; frequency falls as the code rises.

    A walk finds the largest code still above the target, steered by 1/f^2
    taken as linear in the code, and that code and the next are compared.
    known holds reads already made under the same conditions, and spread
    the share of the bank's code-0 value of 1/f^2 added by a code where
    fewer than two reads are at hand. Returns (code, frequency, reads).
    """
    top = (1 << bits) - 1
    cache = dict(known or {})

    def frequency(code):
        if code not in cache:
            cache[code] = float(read(code))
        if not (math.isfinite(cache[code]) and cache[code] > 0):
            raise MeasureError(f"no frequency at bank code {code}: {cache[code]}")
        return cache[code]

    def decide(code):
        value = frequency(code)
        return value <= target, value

    def predict(_):
        # 1/f^2 over its value at the target, 1 at the crossing
        weight = {code: (target / frequency(code)) ** 2 for code in cache}
        nearest = sorted(weight, key=lambda code: abs(weight[code] - 1))
        if not nearest:
            return 0.5 * top
        first = nearest[0]
        slope = weight[first] * spread / (1 + spread * first)
        if len(nearest) > 1:
            second = nearest[1]
            secant = (weight[second] - weight[first]) / (second - first)
            if secant > 0:
                slope = secant
        return first + (1 - weight[first]) / slope

    highest, _ = measure.boundary_walk(decide, predict, top)
    code = max(highest, 0)
    candidates = [c for c in (code, code + 1) if c <= top]
    best = min(candidates, key=lambda c: abs(frequency(c) - target))
    return best, frequency(best), dict(cache)


def bank_spread(f_top, f_bottom, bits=BANK_BITS):
    """Spread of 1/f^2 a code from the frequencies at both ends of the bank."""
    if not (math.isfinite(f_top) and math.isfinite(f_bottom) and f_top > f_bottom > 0):
        raise MeasureError(f"no bank spread from {f_top:g} Hz and {f_bottom:g} Hz")
    return ((f_top / f_bottom) ** 2 - 1) / ((1 << bits) - 1)


class FrequencyReader:
    """Free-running reads of the whole analog top with the quench held high.

    A read runs at a fixed step and returns the true frequency, corrected for
    the trapezoidal rule. The frequency as simulated at that step is kept in
    simulated, for benches that drive the tank at the same step.
    """

    def __init__(self, session, vdd, temp, step=READ_STEP):
        self.session = session
        self.vdd = vdd
        self.temp = temp
        self.step = step
        self.reads = 0
        self.simulated = {}

    def __call__(self, code):
        for bit in range(BANK_BITS):
            self.session.checked(f"alterparam bank{bit}={(code >> bit) & 1}")
        self.session.checked(f"alterparam vdd={self.vdd}")
        self.session.checked("reset")
        # reset restores the deck's .temp, so the read temperature goes after it
        self.session.checked(f"option temp={self.temp}")
        self.session.checked("save xdut.tank_p xdut.tank_n")
        # ngspice evens out the last two steps before the stop time
        self.session.tran(StepPlan(self.step), (READ_NS + 1) * 1e-9)
        time = self.session.vector("time")
        tank = self.session.vector("v(xdut.tank_p)") - self.session.vector("v(xdut.tank_n)")
        self.reads += 1

        # settled within 5 ns of the kick, 15 periods in the window
        start, stop = (READ_NS - WINDOW_NS) * 1e-9, READ_NS * 1e-9
        measure.fixed_step(time, start, stop, self.step)
        simulated = measure.frequency(time, tank, start, stop)
        self.simulated[(code, self.vdd, self.temp)] = simulated
        return measure.trapezoidal_true_frequency(simulated, self.step)


def run_in(session, corner, span=True):
    """Trim at 27 C and 1.8 V, then read the held code at the corner's own conditions.

    With span, both ends of the bank are read first at the corner. They
    steer the trim, and at 27 C and 1.8 V they are reads of the trim itself.
    """
    reader = FrequencyReader(session, TRIM_VDD, TRIM_TEMP)
    at_trim = (corner.vdd, corner.temp) == (TRIM_VDD, TRIM_TEMP)
    known, spread = {}, BANK_SPREAD
    if span:
        reader.vdd, reader.temp = corner.vdd, corner.temp
        f_top = reader(0)
        f_bottom = reader((1 << BANK_BITS) - 1)
        spread = bank_spread(f_top, f_bottom)
        if at_trim:
            known = {0: f_top, (1 << BANK_BITS) - 1: f_bottom}
        reader.vdd, reader.temp = TRIM_VDD, TRIM_TEMP

    code, f_trim, reads = search_bank(reader, known=known, spread=spread)
    if at_trim:
        f_corner = f_trim
    else:
        reader.vdd, reader.temp = corner.vdd, corner.temp
        f_corner = reader(code)
    result = {
        "bank_code":     code,
        "trim_freq_ghz": f_trim / 1e9,
        "freq_ghz":      f_corner / 1e9,
        "sim_freq_ghz":  reader.simulated[(code, corner.vdd, corner.temp)] / 1e9,
        "neighbours":    {c: reads[c] for c in (code - 1, code + 1) if c in reads},
    }
    if span:
        result.update({
            "fmax_ghz": f_top / 1e9,
            "fmin_ghz": f_bottom / 1e9,
            "span_pct": 100.0 * (f_top - f_bottom) / (f_top + f_bottom),
        })
    result["reads"] = reader.reads
    return result


def run(corner):
    session = testbench.open_session("trim", testbench.free_running_bench())
    result = run_in(session, corner)
    for code, frequency in sorted(result.pop("neighbours").items()):
        print(f"neighbour code {code}: {frequency / 1e9:.4f} GHz at 27 C, 1.8 V")
    return result


def main():
    return testbench.bench_main("trim", run)


if __name__ == "__main__":
    sys.exit(main())
