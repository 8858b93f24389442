# ============================================================================
# noise.py   small-signal tank and .noise estimate at the onset bias
# ============================================================================

import math

import numpy as np

from rudquench import measure, onset, testbench
from rudquench.spice import SpiceError

BOLTZMANN    = 1.380649e-23
SOURCE_OHMS  = 100.0
NOISE_POINTS = 9
NOISE_SPAN   = 0.01

# Tail currents of the model's conductance curve, by reference current. The
# tail follows iref at about 1.2 mA/uA with the quench held high.
MODEL_GRID_UA = (0.0, 0.5, 1.0, 1.5, 2.5, 3.5, 4.5, 6.0, 7.5, 9.0, 10.0)


def small_signal_body(code, extra=""):
    """Quench held high, an ac test current into the tank and an ac source in the antenna."""
    return (testbench.supplies()
            + testbench.bank_pins(code)
            + testbench.quench_held()
            + testbench.static_logic()
            + ANTENNA
            + testbench.top(onset.TANK_PROBE + extra))


ANTENNA = """
* antenna, 100 ohm differential, with a source for the drive and .noise
vant     ant_emf  0        dc 0 ac 0
rant_p   ant_emf  ant_p    50
rant_n   ant_n    0        50
"""


class Tank:
    """Small-signal reads of the loaded small-signal deck at one reference current each."""

    def __init__(self, session, corner, frequency):
        self.session = session
        self.corner = corner
        self.frequency = frequency
        self.excitation = None

    def excite(self, source):
        """Drive the ac analysis from the tank probe or from the antenna source alone."""
        if source == self.excitation:
            return
        probe, antenna = (1, 0) if source == "probe" else (0, 1)
        self.session.checked(f"alter iprobe acmag = {probe}")
        self.session.checked(f"alter vant acmag = {antenna}")
        self.excitation = source

    def bias(self, iref_ua):
        # The source is altered in place of a parameter, as in the onset
        # bench, to avoid a reset that reloads the models.
        self.session.checked(f"alter iiref dc = {iref_ua * 1e-6:.9g}")
        self.session.checked(f"option temp={self.corner.temp}")
        self.session.checked("op")
        return float(onset.tail_current_dc(self.session)[0])

    def ac(self):
        self.session.checked(f"ac lin {onset.AC_POINTS} {(1 - onset.AC_SPAN) * self.frequency} "
                             f"{(1 + onset.AC_SPAN) * self.frequency}")
        freq = np.real(self.session.vector_complex("frequency"))
        tank = (self.session.vector_complex("v(xdut.tank_p)")
                - self.session.vector_complex("v(xdut.tank_n)"))
        port = self.session.vector_complex("v(ant_p)") - self.session.vector_complex("v(ant_n)")
        return freq, tank, port

    def point(self, iref_ua):
        """Tail current, net conductance, resonance, capacitance and port share at one bias.

        The capacitance is half the slope of the tank's susceptance at
        resonance, the C of the envelope equation, so the coil's loss and
        any other reactance near the tank are counted as the envelope sees them.
        """
        self.excite("probe")
        tail = self.bias(iref_ua)
        freq, tank, port = self.ac()
        admittance = 1.0 / tank
        resonance = measure.root(freq, np.imag(admittance))
        slope = np.gradient(np.imag(admittance), 2.0 * np.pi * freq)
        return {
            "iref_ua":     iref_ua,
            "tail":        tail,
            "conductance": float(np.interp(resonance, freq, np.real(admittance))),
            "resonance":   resonance,
            "capacitance": 0.5 * float(np.interp(resonance, freq, slope)),
            "port":        float(np.interp(resonance, freq, np.abs(port / tank))),
        }

    def drive(self, iref_ua, frequency):
        """Current into the tank for 1 V of antenna EMF at frequency: V_tank(EMF) / Z_tank."""
        self.excite("probe")
        self.bias(iref_ua)
        freq, tank, _ = self.ac()
        self.excite("antenna")
        self.session.checked("op")
        _, from_antenna, _ = self.ac()
        return float(np.interp(frequency, freq, np.abs(from_antenna / tank)))

    def noise_factor(self, iref_ua, frequency):
        """F of the macro against the 100 ohm source's own 4kTR, by .noise at one bias.

        The input-referred density is read at the tank's resonance, where
        the envelope takes its noise. ngspice's KLU solver gives wrong
        .noise figures, so a run that reports it fails.
        """
        self.excite("antenna")
        self.bias(iref_ua)
        printed = self.session.checked(
            f"noise v(xdut.tank_p,xdut.tank_n) vant lin {NOISE_POINTS} "
            f"{(1 - NOISE_SPAN) * frequency} {(1 + NOISE_SPAN) * frequency}")
        if any("klu" in line.lower() for line in printed):
            raise measure.MeasureError(".noise ran with the KLU solver")
        plot = spectrum_plot(self.session)
        freq = self.session.vector(f"{plot}.frequency")
        density = self.session.vector(f"{plot}.inoise_spectrum")
        return noise_factor(float(np.interp(frequency, freq, density)), self.corner.temp)


def spectrum_plot(session):
    """Name of the newest plot that holds a noise spectrum.

    .noise leaves two plots, the spectrum and then the integrated noise,
    which becomes the current plot.
    """
    for name in session.plots():
        if name.startswith("noise"):
            try:
                session.vector(f"{name}.inoise_spectrum")
            except SpiceError:
                continue
            return name
    raise measure.MeasureError("no noise spectrum after .noise")


def noise_factor(input_density, temp_c, ohms=SOURCE_OHMS):
    """F = input-referred density squared over the source's 4kTR; the density is in V/sqrt(Hz)."""
    if not (math.isfinite(input_density) and input_density > 0):
        raise measure.MeasureError(f"no input-referred noise density: {input_density}")
    source = 4.0 * BOLTZMANN * (temp_c + 273.15) * ohms
    factor = input_density ** 2 / source
    if factor < 1.0:
        raise measure.MeasureError(f"noise factor {factor:.3f} is below 1: a device makes "
                                   "negative noise or a resistor none")
    return factor


def onset_bias(points):
    """Reference current at zero net conductance, between the two points that bracket it."""
    ordered = sorted(points, key=lambda point: point["iref_ua"])
    for low, high in zip(ordered[:-1], ordered[1:]):
        if low["conductance"] > 0 >= high["conductance"]:
            share = low["conductance"] / (low["conductance"] - high["conductance"])
            return (low["iref_ua"] + share * (high["iref_ua"] - low["iref_ua"]),
                    low["tail"] + share * (high["tail"] - low["tail"]))
    raise measure.MeasureError("the net conductance does not fall through zero")


def onset_resonance(points, tail_on):
    """Small-signal resonance of the tank at the onset tail current, from the bracketing points."""
    ordered = sorted(points, key=lambda point: point["tail"])
    if len(ordered) < 2 or not ordered[0]["tail"] <= tail_on <= ordered[-1]["tail"]:
        raise measure.MeasureError(f"no resonance at {tail_on * 1e3:.3f} mA of tail")
    return float(np.interp(tail_on, [point["tail"] for point in ordered],
                           [point["resonance"] for point in ordered]))


def onset_points(tank, grid=onset.IREF_GRID_UA, first=onset.IREF_FIRST_UA,
                 close=onset.ONSET_CLOSE):
    """Points bracketing onset to within close in tail current."""
    points = {}

    def evaluate(iref_ua):
        point = tank.point(iref_ua)
        points[iref_ua] = point
        print(f"iref {iref_ua:6.3f} uA: tail {point['tail'] * 1e3:.3f} mA, net tank conductance "
              f"{point['conductance'] * 1e3:+.4f} mS at {point['resonance'] / 1e9:.4f} GHz, "
              f"C {point['capacitance'] * 1e12:.4f} pF")
        return point["tail"], point["conductance"]

    measure.bracketed_root(evaluate, grid, first, close)
    return points


def load_tank(session, corner, bank, frequency, extra=""):
    testbench.load(session, "small_signal", small_signal_body(bank, extra))
    session.checked(f"alterparam vdd={corner.vdd}")
    session.checked("reset")
    session.checked(f"option temp={corner.temp}")
    return Tank(session, corner, frequency)


def onset_noise(session, corner, bank, frequency, extra=""):
    """Noise factor at the onset bias of the trimmed tank, an estimate from .noise.

    F is read at the tank's resonance at that bias. Returns (F, onset tail
    current, onset reference current, Tank, points), the Tank left loaded
    for further reads.
    """
    tank = load_tank(session, corner, bank, frequency, extra)
    points = onset_points(tank)
    iref_on, tail_on = onset_bias(points.values())
    resonance = onset_resonance(points.values(), tail_on)
    factor = tank.noise_factor(iref_on, resonance)
    print(f"noise estimate from .noise at the onset bias ({tail_on * 1e3:.3f} mA of tail): "
          f"F {factor:.3f}, NF {10 * math.log10(factor):.2f} dB")
    return factor, tail_on, iref_on, tank, points
