# ============================================================================
# model_bench.py   block simulations behind the model, and its figures
# ============================================================================

import json
import math
import subprocess
import sys

import numpy as np

from rudquench import measure, model, noise, onset, testbench, trim
from rudquench.spice import StepPlan

# The rise time is judged at typical only, so only there does the on-time
# run at the 20 ps step of the burst bench. At 60 ps the trapezoidal rule
# slows the growth of a 2.44 GHz envelope by about 18%, against about 2% at
# 20 ps; the knees and slopes need neither.
RISE_CORNERS     = ("tt",)
RISE_STEP        = 20e-12
KNEE_STEP        = onset.SEARCH_STEP
COARSE_STEP      = 500e-12
STEP_LEAD_NS     = 5
SAMPLE_STEP      = 50e-12
SHORT_RAMP_SHARE = 0.8
MODEL_SCRIPT     = testbench.ROOT / "python" / "rudquench" / "model.py"

LABELS = {
    "dual_gain_db":    "model: K_r of the measured quench over K_r with the slow source at the fast slope",
    "sigma_ns":        "model: Gaussian width of the sensitivity window at onset",
    "rise_error_pct":  "model against transistors: envelope rise time from -40 dBm to -10 dBm at the port",
    "nf_db":           "estimate: noise figure from .noise at the onset bias",
    "sensitivity_dbm": "model, estimate: input power for 3 dB SNR in the window's noise bandwidth",
}


# ----------------------------------------------------------------------------
# Searched code without the search
# ----------------------------------------------------------------------------

def run_code(i_onset):
    """Code on which the search would end, from the onset current.

    The onset flag sets where a code's held breakpoint passes onset by
    FLAG_EXCESS, and the search keeps the highest unflagged code less the
    margin. The held breakpoint is the straight line of the onset bench
    (HELD_ZERO plus HELD_STEP a code), so the code can differ by one or two
    from a search run on the transistors.
    """
    if not (math.isfinite(i_onset) and i_onset > 0):
        raise measure.MeasureError(f"no code for an onset current of {i_onset}")
    highest = math.floor((i_onset + onset.FLAG_EXCESS - onset.HELD_ZERO) / onset.HELD_STEP)
    highest = min(max(highest, -1), (1 << onset.CODE_BITS) - 1)
    code, range_err = onset.search_result(highest)
    if range_err:
        raise measure.MeasureError(f"the search would end with range_err at {i_onset * 1e3:.3f} mA")
    return code


# ----------------------------------------------------------------------------
# One on-time on the whole macro
# ----------------------------------------------------------------------------

def on_time(session, corner, bank, code, true_frequency, step):
    """Tail current and port voltage of one on-time at code, the -75 dBm input on."""
    frequency = measure.trapezoidal_simulated_frequency(true_frequency, step)
    testbench.load(session, "run", onset.trial_body(bank, code, 0, frequency))
    session.checked(f"alterparam vdd={corner.vdd}")
    for bit in range(onset.CODE_BITS):
        session.checked(f"alterparam code{bit}={(code >> bit) & 1}")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    session.checked("save " + onset.SAVED + " " + onset.tail_saves())
    start, stop = onset.on_start(0), onset.on_end(0)
    plan = StepPlan(COARSE_STEP, [(start - STEP_LEAD_NS * 1e-9, stop + 2e-9, step)])
    session.tran(plan, stop + 2e-9)
    time = session.vector("time")
    port = session.vector("v(ant_p)") - session.vector("v(ant_n)")
    tail = measure.period_mean(time, onset.tail_current(session), 1.0 / frequency)
    return time, tail, port, frequency


def quench_segments(time, tail):
    """Breakpoint time and current, fast slope and clamp of the measured quench.

    The fast slope is fitted over the last milliampere before the break, or
    over the part of the ramp below the break, less its ends, where the
    break sits less than that above the ramp's start (ff_cold). Where no
    slow segment is found, or no fast slope below it, the measured quench is
    its own single slope: the break is put at the end of the on-time, so the
    single-slope reference equals the measured tail and the dual-slope gain
    reads 0 dB.
    """
    start, stop = onset.on_start(0), onset.on_end(0)
    on = (time >= start) & (time <= stop)
    i_max = float(tail[on].max())

    def own_single_slope(reason):
        print(f"no slow segment read ({reason}), so the quench is taken as its own single slope")
        slope = np.diff(tail[on]) / np.diff(time[on])
        return {"t_break_s": stop, "i_break_a": float(tail[on][-1]),
                "fast_slope_a_s": float(np.percentile(slope, 98)), "i_max_a": i_max}

    above = np.nonzero(on & (tail > onset.KNEE_SHARE * i_max))[0]
    try:
        t_break, i_break, t_end, i_end, _, _ = measure.ramp_knees(time, tail, start - 5e-9,
                                                                  float(time[above[0]]))
    except measure.MeasureError as error:
        return own_single_slope(error)
    try:
        fast, slow = measure.slope_ratio_parts(time, tail, t_break, i_break, t_end)
    except measure.MeasureError as error:
        span = SHORT_RAMP_SHARE * (i_break - float(np.interp(start, time, tail)))
        try:
            fast, slow = measure.slope_ratio_parts(time, tail, t_break, i_break, t_end, span=span)
        except measure.MeasureError as short:
            return own_single_slope(f"{error}, and over the ramp below the break: {short}")
        print(f"fast slope fitted over {span * 1e3:.2f} mA below the break ({error})")
    print(f"quench: break at {(t_break - start) * 1e9:.1f} ns and {i_break * 1e3:.3f} mA, slow "
          f"segment {(t_end - t_break) * 1e9:.1f} ns to {i_end * 1e3:.3f} mA, fast "
          f"{fast * 1e-6:.3f} mA/ns, slow {slow * 1e-6:.4f} mA/ns, ratio {fast / slow:.1f}, "
          f"clamp {i_max * 1e3:.2f} mA")
    return {"t_break_s": t_break, "i_break_a": i_break, "fast_slope_a_s": fast, "i_max_a": i_max}


def port_rise(time, port, frequency):
    """Transistor envelope at the port, in dBm, and its rise time from -40 dBm to -10 dBm."""
    grid, envelope = measure.envelope(time, port, frequency)
    keep = grid >= onset.on_start(0)
    power = model.dbm(envelope[keep])
    try:
        rise = model.rise_time(grid[keep], power)
    except model.ModelError as error:
        raise measure.MeasureError(f"transistor envelope: {error}") from error
    return grid[keep], power, rise


# ----------------------------------------------------------------------------
# Large-signal compression of the net conductance
# ----------------------------------------------------------------------------
# With the quench held high, a short current pulse kicks the tank and the
# envelope grows at a fixed tail current until the pair's compression
# stops it. The growth rate at each amplitude gives G_net there, and its
# rise over the small-signal value is the compression. It is read at two
# tail currents above onset: the lower one near the end of the slow
# segment, where compression at a given amplitude is about 1.4 times that
# at the upper one, and the upper one far enough above onset that its
# envelope settles above the -10 dBm level.

COMPRESSION_ABOVE = (0.6e-3, 1.25e-3)
COMPRESSION_NS    = 40
KICK_NS           = 1
FIT_NS            = 1.0
FIT_PITCH_NS      = 0.25
SETTLED_SHARE     = 0.05

KICK = """
* tank kick of about 5 mV for the compression transient, idle at DC and in ac
ikick    xdut.tank_n xdut.tank_p dc 0 pulse(0 50u 1n 0.1n 0.1n 0.2n 1)
"""


def growth_table(time, tank_volts, capacitance, start, stop):
    """(amplitude, G_net) of a growing tank from the rate of its log envelope.

    The rate is fitted over FIT_NS about each point. The table ends where
    the rate falls below SETTLED_SHARE of its first value, or the envelope
    stops rising, since a settled envelope has no rate to read.
    """
    frequency = measure.frequency(time, tank_volts, start, stop)
    grid, envelope = measure.envelope(time, tank_volts, frequency)
    amplitudes, rates = [], []
    for centre in np.arange(start + 0.5 * FIT_NS * 1e-9, stop - 0.5 * FIT_NS * 1e-9,
                            FIT_PITCH_NS * 1e-9):
        near = np.abs(grid - centre) <= 0.5 * FIT_NS * 1e-9
        logs = np.log(np.maximum(envelope[near], 1e-12))
        rate = float(np.polyfit(grid[near], logs, 1)[0])
        amplitude = float(np.exp(logs.mean()))
        if rates and (rate < SETTLED_SHARE * rates[0] or amplitude <= amplitudes[-1]):
            break
        amplitudes.append(amplitude)
        rates.append(rate)
    if len(amplitudes) < 4 or rates[0] <= 0:
        raise measure.MeasureError("fewer than 4 points of growth in the compression transient")
    return np.array(amplitudes), -2.0 * capacitance * np.array(rates)


def compression(session, corner, bank, points, target, capacitance, step):
    """Tail current, amplitudes and added conductance of the compression at one held tail current.

    Each transient runs on a freshly loaded deck. An operating point taken
    after a transient on the same deck can settle on another state of the
    macro's latches, which moved the tail by 1% at one bias.
    """
    ordered = sorted(points.values(), key=lambda point: point["tail"])
    tails = [point["tail"] for point in ordered]
    iref_ua = float(np.interp(target, tails, [point["iref_ua"] for point in ordered]))
    small = float(np.interp(target, tails, [point["conductance"] for point in ordered]))
    testbench.load(session, "compression", noise.small_signal_body(bank, KICK))
    session.checked(f"alter iiref dc = {iref_ua * 1e-6:.9g}")
    session.checked(f"option temp={corner.temp}")
    session.checked("save xdut.tank_p xdut.tank_n " + onset.tail_saves())
    session.tran(StepPlan(step), COMPRESSION_NS * 1e-9)
    time = session.vector("time")
    volts = session.vector("v(xdut.tank_p)") - session.vector("v(xdut.tank_n)")
    tail = float(np.median(onset.tail_current(session)[time > (KICK_NS + 1) * 1e-9]))
    amplitudes, conductances = growth_table(time, volts, capacitance, (KICK_NS + 1) * 1e-9,
                                            COMPRESSION_NS * 1e-9)
    print(f"compression at {tail * 1e3:.3f} mA: small-signal G_net {small * 1e3:+.4f} mS by ac, "
          f"{conductances[0] * 1e3:+.4f} mS at {amplitudes[0] * 1e3:.1f} mV by growth, "
          f"{conductances[-1] * 1e3:+.4f} mS at {amplitudes[-1] * 1e3:.1f} mV")
    return {"tail_a": tail, "amplitude_v": amplitudes.tolist(),
            "conductance_s": (conductances - conductances[0]).tolist()}


def compression_tables(session, corner, bank, points, tail_on, capacitance, step, top_volts):
    tables = [compression(session, corner, bank, points, tail_on + above, capacitance, step)
              for above in COMPRESSION_ABOVE]
    if tables[-1]["amplitude_v"][-1] < top_volts:
        raise measure.MeasureError(f"the compression table ends at "
                                   f"{tables[-1]['amplitude_v'][-1] * 1e3:.1f} mV, below the "
                                   f"{top_volts * 1e3:.1f} mV of the rise's top")
    return tables


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def tank_parameters(points, tail_on):
    ordered = sorted(points, key=lambda point: point["tail"])
    tails = [point["tail"] for point in ordered]
    if np.any(np.diff(tails) <= 0):
        raise measure.MeasureError("the tail current does not rise with the reference current")

    def at_onset(name):
        return float(np.interp(tail_on, tails, [point[name] for point in ordered]))

    return {
        "tail_a":        tails,
        "conductance_s": [point["conductance"] for point in ordered],
        "resonance_hz":  [point["resonance"] for point in ordered],
        "capacitance_f": at_onset("capacitance"),
        "omega0_rad_s":  2.0 * math.pi * at_onset("resonance"),
        "port_per_tank": at_onset("port"),
        "onset_a":       tail_on,
    }


def run_model(folder, parameters):
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    done = subprocess.run([sys.executable, str(MODEL_SCRIPT), str(path), str(folder)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"model.py failed: {done.stderr.strip()}")
    return json.loads((folder / "model_figures.json").read_text())


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(corner):
    session = testbench.open_session("trim", testbench.free_running_bench())
    trimmed = trim.run_in(session, corner, span=False)
    bank, true_frequency = trimmed["bank_code"], trimmed["freq_ghz"] * 1e9
    print(f"bank code {bank}, free-running {true_frequency / 1e9:.4f} GHz")

    # small-signal tank and noise at the onset bias
    factor, tail_on, iref_on, tank, points = noise.onset_noise(session, corner, bank, true_frequency,
                                                               KICK)
    for iref_ua in noise.MODEL_GRID_UA:
        if iref_ua not in points:
            points[iref_ua] = tank.point(iref_ua)
    drive = testbench.EMF_75DBM * tank.drive(iref_on, true_frequency)
    tank_table = tank_parameters(points.values(), tail_on)
    print(f"tank at onset: {tail_on * 1e3:.3f} mA, C {tank_table['capacitance_f'] * 1e12:.4f} pF, "
          f"resonance {tank_table['omega0_rad_s'] / 2e9 / math.pi:.4f} GHz, port/tank "
          f"{tank_table['port_per_tank']:.3f}, drive {drive * 1e6:.3f} uA at -75 dBm")

    judged = corner.name in RISE_CORNERS
    rise = {"judged": judged}
    if judged:
        top = measure.peak_from_dbm(model.RISE_TO_DBM) / tank_table["port_per_tank"]
        rise["compression"] = compression_tables(session, corner, bank, points, tail_on,
                                                 tank_table["capacitance_f"], RISE_STEP, top)

    # quench at the predicted searched code
    code = run_code(tail_on)
    step = RISE_STEP if judged else KNEE_STEP
    print(f"run on-time at DAC code {code}, {step * 1e12:.0f} ps step")
    time, tail, port, frequency = on_time(session, corner, bank, code, true_frequency, step)
    segments = quench_segments(time, tail)
    end = onset.on_end(0)
    samples = np.arange(0.0, end, SAMPLE_STEP)
    quench = {"time_s": samples.tolist(), "tail_a": np.interp(samples, time, tail).tolist(),
              "on_start_s": onset.on_start(0), "on_end_s": end, **segments}

    parameters = {
        "corner": corner.name,
        "tank":   tank_table,
        "drive":  {"current_a": drive, "frequency_hz": true_frequency},
        "quench": quench,
        "noise":  {"factor": factor, "temperature_k": corner.temp + 273.15},
        "rise":   rise,
    }
    figures = run_model(corner.folder, parameters)
    print(f"model: K_r (zeta0 omega0 times the integral of s) {figures['kr_dual_db']:.2f} dB "
          f"dual slope, {figures['kr_single_db']:.2f} dB single slope; K_s (exp of -omega0 "
          f"times the integral of zeta from onset to the end of the on-time, linear) "
          f"{figures['ks_dual_db']:.1f} dB and {figures['ks_single_db']:.1f} dB; window "
          f"{figures['sigma_ns']:.2f} ns against {figures['sigma_single_ns']:.2f} ns, onset "
          f"{figures['onset_ns']:.1f} ns into the on-time, noise bandwidth "
          f"{figures['bandwidth_mhz']:.2f} MHz")

    result = {
        "dual_gain_db":    figures["dual_gain_db"],
        "sigma_ns":        figures["sigma_ns"],
        "nf_db":           figures["nf_db"],
        "sensitivity_dbm": figures["sensitivity_dbm"],
    }
    if judged:
        grid, power, rise = port_rise(time, port, frequency)
        error = 100.0 * (figures["rise_ns"] * 1e-9 - rise) / rise
        print(f"rise time -40 dBm to -10 dBm: model {figures['rise_ns']:.2f} ns, transistors "
              f"{rise * 1e9:.2f} ns, {error:+.1f}%")
        result["rise_error_pct"] = abs(error)
        np.savez_compressed(corner.folder / "transistor_envelope.npz", time=grid, dbm=power,
                            start=onset.on_start(0))
    return result


def main():
    return testbench.bench_main("model", run, LABELS)


if __name__ == "__main__":
    sys.exit(main())
