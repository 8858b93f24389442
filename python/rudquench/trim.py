# ============================================================================
# trim.py   tester trim step 1, bank code from free-running frequency
# ============================================================================

import sys

from rudquench import measure, testbench
from rudquench.spice import StepPlan

TARGET_HZ   = 2.440e9
BANK_BITS   = 5
TRIM_TEMP   = 27.0
TRIM_VDD    = 1.80
READ_NS     = 11
WINDOW_NS   = 6
READ_STEP   = 20e-12


def search_bank(read, target=TARGET_HZ, bits=BANK_BITS):
    """Bank code whose frequency is nearest the target; frequency falls as the code rises.

    A binary search finds the largest code still above the target, then the
    code and both neighbours are compared. Returns (code, frequency, reads).
    """
    cache = {}

    def frequency(code):
        if code not in cache:
            cache[code] = read(code)
        return cache[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if frequency(trial) > target:
            code = trial
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c < (1 << bits)]
    best = min(candidates, key=lambda c: abs(frequency(c) - target))
    return best, frequency(best), dict(cache)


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
    """Trim at 27 C and 1.8 V, then read the held code at the corner's own conditions."""
    reader = FrequencyReader(session, TRIM_VDD, TRIM_TEMP)
    code, f_trim, reads = search_bank(reader)
    if (corner.vdd, corner.temp) == (TRIM_VDD, TRIM_TEMP):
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
        reader.vdd, reader.temp = corner.vdd, corner.temp
        f_top = reader(0)
        f_bottom = reader((1 << BANK_BITS) - 1)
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
