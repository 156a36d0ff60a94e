"""Error and noise model of wraref.

VREF(T) = VREFC(T) + Vbuffer(T), the core's output and the offset of the unity-gain buffer, with

VREFC(T) = VBE4(IP + IC) + IP * (R2a + Rtrim(code)) + (IP + IC) * R2b

with the core current from the clamped delta-VBE loop,

    IB * R0 = VBE0(IA) - VBE1(IB) - Voffset,    IA = IB * (1 + mirror_a),    IP = IB * (1 + mirror_o)

and the tap current from the bias loop,

    Ib * Rb = VBEb(Ib) + bias_offset,    IC = Ib * (1 + copy_error)

Every parameter is fitted at one corner from a block bench of bench/model.py, named beside it.
"""

import math
import sys
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "netlist"))

from units import CORE, NPN, TRIM_UNIT  # noqa: E402

BOLTZMANN = 8.617333262e-5
KELVIN = 273.15
T_NOMINAL = 27.0

# npn13G2 units of each diode, as drawn; qb is in the bias block at q0's density
DIODES = {name: count for name, _, count, _, _ in NPN}
UNITS_Q0 = DIODES["Q0"]
UNITS_Q1 = DIODES["Q1"]
UNITS_Q4 = DIODES["Q4"]
UNITS_QB = 2

# unit resistors of each chain, from the table that types out the netlists
CORE_UNITS = {name: (series, parallel) for name, _, _, _, series, parallel, _, _ in CORE}
CHAINS = {name: series / parallel for name, (series, parallel) in CORE_UNITS.items()}
TRIM_CHAINS = frozenset(name for name, _, _, length, *_ in CORE if length == TRIM_UNIT)
TRIM_SEGMENTS = ("RT0", "RT1", "RT2", "RT3", "RT4")

# polynomial fits in (T - 27 C) / 100 C
ORDER = 3


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Counts:
    """npn13G2 units of each diode, and each chain's unit resistors as (series, parallel)."""

    q0: int = UNITS_Q0
    q1: int = UNITS_Q1
    q4: int = UNITS_Q4
    qb: int = UNITS_QB
    chains: dict = field(default_factory=lambda: dict(CORE_UNITS))

    def ratio(self, name):
        series, parallel = self.chains[name]
        return series / parallel


DRAWN = Counts()


def kelvin(celsius):
    return np.asarray(celsius, dtype=float) + KELVIN


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius)


def scaled(celsius):
    return (np.asarray(celsius, dtype=float) - T_NOMINAL) / 100.0


@dataclass(frozen=True)
class Npn:
    """One npn13G2 unit, diode-connected (npn bench).

    VBE = NF(T) * VT * ln(IC / IS(T)) + I * RE, IC = (I - Ileak(T)) / (1 + base_share * T / T0)
    NF(T) = NF * (1 + TNF * (T - T0))
    IS(T) = IS * (T / T0) ** (XIS / NF) * exp(EA / (NF * k) * (1 / T0 - 1 / T))
    Ileak(T) = ILEAK * exp(EL / k * (1 / T0 - 1 / T)), the collector-substrate junction's leakage
    """

    ln_is: float
    nf: float
    tnf: float
    ea: float
    xis: float
    re: float
    ln_base_share: float
    ln_leak: float
    leak_ea: float

    def vbe(self, current, celsius, units=1, ln_area=0.0):
        """VBE of `units` units in parallel carrying `current` in all; ln_area is the log of their mean area draw."""
        t = kelvin(celsius)
        t0 = kelvin(T_NOMINAL)
        per_unit = np.asarray(current, dtype=float) / units
        leak = np.exp(self.ln_leak + self.leak_ea / BOLTZMANN * (1 / t0 - 1 / t))
        if np.any(per_unit <= leak):
            raise ModelError("an npn carries no more than its own leakage")
        nf = self.nf * (1 + self.tnf * (t - t0))
        ln_is = self.ln_is + ln_area + self.xis / self.nf * np.log(t / t0) + self.ea / (self.nf * BOLTZMANN) * (1 / t0 - 1 / t)
        collector = (per_unit - leak) / (1 + math.exp(self.ln_base_share) * t / t0)
        return nf * BOLTZMANN * t * (np.log(collector) - ln_is) + per_unit * self.re

    def current(self, vbe, celsius, units=1):
        """Current of `units` units at a given VBE, by Newton steps on vbe()."""
        vbe = np.asarray(vbe, dtype=float)
        current = np.full(np.broadcast(vbe, np.asarray(celsius)).shape, 1e-6)
        for _ in range(50):
            present = self.vbe(current, celsius, units)
            error = present - vbe
            slope = (self.vbe(current * 1.001, celsius, units) - present) / (current * 0.001)
            current = np.clip(current - error / slope, current / 4, current * 4)
            if np.all(np.abs(error) < 1e-9):
                return current
        raise ModelError("npn current did not converge")

    @classmethod
    def fit(cls, currents, celsius, vbe):
        """Fit to VBE measured at each current (rows) and temperature (columns)."""
        currents = np.asarray(currents, dtype=float)[:, None]
        celsius = np.asarray(celsius, dtype=float)[None, :]
        vbe = np.asarray(vbe, dtype=float)
        if vbe.shape != (currents.shape[0], celsius.shape[1]) or not np.all(np.isfinite(vbe)):
            raise ModelError(f"npn bench gave {vbe.shape} readings for {currents.shape[0]} currents at {celsius.shape[1]} temperatures")
        start = [math.log(1.2e-17), 1.018, 1.5e-4, 1.056, 2.3, 30.0, math.log(0.004), math.log(1e-15), 1.0]
        scale = [1, 0.01, 1e-4, 0.01, 0.1, 10, 1, 1, 0.1]
        result = least_squares(lambda p: (cls(*p).vbe(currents, celsius) - vbe).ravel(), start, x_scale=scale)
        return cls(*result.x), float(np.abs(result.fun).max())


@dataclass(frozen=True)
class Quadratic:
    """value(T) = R27 * (1 + TC1 * dT + TC2 * dT**2), dT from 27 C."""

    r27: float
    tc1: float
    tc2: float

    def at(self, celsius):
        delta = np.asarray(celsius, dtype=float) - T_NOMINAL
        return self.r27 * (1 + self.tc1 * delta + self.tc2 * delta**2)

    @classmethod
    def fit(cls, celsius, values):
        delta = np.asarray(celsius, dtype=float) - T_NOMINAL
        values = np.asarray(values, dtype=float)
        if delta.size < 3 or values.shape != delta.shape or not np.all(np.isfinite(values)):
            raise ModelError(f"a quadratic fit needs three or more readings, got {values.size} for {delta.size} temperatures")
        c2, c1, c0 = np.polyfit(delta, values, 2)
        return cls(c0, c1 / c0, c2 / c0)


class Resistor(Quadratic):
    """One rhigh unit, 2 um by 4.725 um or the trim unit, 2 um by 2.665 um (resistor and trim benches)."""

    def chain(self, name, celsius, factor=1.0, counts=DRAWN):
        return counts.ratio(name) * self.at(celsius) * factor


class Switch(Quadratic):
    """One trim switch fully on with its source near 1.0 V (switch bench)."""


@dataclass(frozen=True)
class Loop:
    """Systematic terms of the core and bias loops (loop bench, code 0), each a cubic in (T - 27 C) / 100 C.

    mirror_a is the lever's IA/IB - 1, mirror_o the output's IP/IB - 1, clamp_offset VA - VB,
    bias_offset the drop on Rb minus VBE(QB), copy_error IC/Ib - 1, buffer_offset VREF - VREFC.
    """

    mirror_a: tuple
    mirror_o: tuple
    clamp_offset: tuple
    bias_offset: tuple
    copy_error: tuple
    buffer_offset: tuple

    def at(self, name, celsius):
        return np.polyval(getattr(self, name), scaled(celsius))

    @classmethod
    def fit(cls, celsius, **terms):
        x = scaled(celsius)
        return cls(**{name: tuple(np.polyfit(x, np.asarray(terms[name], dtype=float), ORDER)) for name in (f.name for f in fields(cls))})


@dataclass
class Draw:
    """Random offsets of one die, from the mismatch table. Zero is the nominal die.

    Areas are the log of each diode's mean unit area, resistors the factor on each chain, and the
    loop terms polynomials in (T - 27 C) / 100 C added to the fitted ones.
    """

    ln_area_q0: float = 0.0
    ln_area_q1: float = 0.0
    ln_area_q4: float = 0.0
    ln_area_qb: float = 0.0
    resistors: dict = field(default_factory=dict)
    clamp_offset: tuple = (0.0,)
    mirror_a: tuple = (0.0,)
    mirror_o: tuple = (0.0,)
    bias_offset: tuple = (0.0,)
    copy_error: tuple = (0.0,)
    buffer_offset: tuple = (0.0,)

    def resistor(self, name):
        return self.resistors.get(name, 1.0)

    def at(self, name, celsius):
        return np.polyval(getattr(self, name), scaled(celsius))


NOMINAL = Draw()


def settle(step, start, name):
    """Fixed-point steps current = step(current) until they move it by under 1 ppb."""
    current = start
    for _ in range(100):
        updated = step(current)
        if np.all(np.abs(updated - current) < 1e-9 * np.abs(current)):
            return updated
        current = updated
    raise ModelError(f"{name} did not converge")


@dataclass(frozen=True)
class Model:
    npn: Npn
    resistor: Resistor
    trim: Resistor
    switch: Switch
    loop: Loop
    counts: Counts = DRAWN

    def chain(self, name, celsius, draw):
        unit = self.trim if name in TRIM_CHAINS else self.resistor
        return unit.chain(name, celsius, draw.resistor(name), self.counts)

    def core_current(self, celsius, draw=NOMINAL):
        """IB from IB * R0 = VBE0(IA) - VBE1(IB) - Voffset, by fixed-point steps."""
        celsius = np.asarray(celsius, dtype=float)
        r0 = self.chain("R0", celsius, draw)
        ratio = 1 + self.loop.at("mirror_a", celsius) + draw.at("mirror_a", celsius)
        offset = self.loop.at("clamp_offset", celsius) + draw.at("clamp_offset", celsius)

        def step(current):
            delta_vbe = self.npn.vbe(current * ratio, celsius, self.counts.q0, draw.ln_area_q0) - self.npn.vbe(current, celsius, self.counts.q1, draw.ln_area_q1)
            return (delta_vbe - offset) / r0

        return settle(step, 1.018 * thermal_voltage(celsius) * math.log(self.counts.q1 / self.counts.q0) / r0, "core current")

    def output_current(self, celsius, draw=NOMINAL):
        mirror = 1 + self.loop.at("mirror_o", celsius) + draw.at("mirror_o", celsius)
        return self.core_current(celsius, draw) * mirror

    def bias_current(self, celsius, draw=NOMINAL):
        """Ib from Ib * Rb = VBEb(Ib) + bias_offset, by fixed-point steps."""
        celsius = np.asarray(celsius, dtype=float)
        rb = self.chain("RB", celsius, draw)
        offset = self.loop.at("bias_offset", celsius) + draw.at("bias_offset", celsius)
        return settle(lambda current: (self.npn.vbe(current, celsius, self.counts.qb, draw.ln_area_qb) + offset) / rb, np.full(celsius.shape, 1e-6), "bias current")

    def tap_current(self, celsius, draw=NOMINAL):
        error = 1 + self.loop.at("copy_error", celsius) + draw.at("copy_error", celsius)
        return self.bias_current(celsius, draw) * error

    def trim_resistance(self, code, celsius, draw=NOMINAL):
        """Segments whose bit is high, the rest shunted by their switch."""
        if not 0 <= int(code) <= 31:
            raise ModelError(f"trim code {code} is outside 0..31")
        total = 0.0
        for bit, name in enumerate(TRIM_SEGMENTS):
            segment = self.chain(name, celsius, draw)
            if int(code) >> bit & 1:
                total = total + segment
            else:
                switch = self.switch.at(celsius)
                total = total + segment * switch / (segment + switch)
        return total

    def core_output(self, celsius, code, draw=NOMINAL):
        celsius = np.asarray(celsius, dtype=float)
        output = self.output_current(celsius, draw)
        tap = self.tap_current(celsius, draw)
        upper = self.chain("R2a", celsius, draw) + self.trim_resistance(code, celsius, draw)
        lower = self.chain("R2b", celsius, draw)
        return self.npn.vbe(output + tap, celsius, self.counts.q4, draw.ln_area_q4) + output * upper + (output + tap) * lower

    def vref(self, celsius, code, draw=NOMINAL):
        offset = self.loop.at("buffer_offset", celsius) + draw.at("buffer_offset", celsius)
        return self.core_output(celsius, code, draw) + offset

    def to_dict(self):
        return {"npn": asdict(self.npn), "resistor": asdict(self.resistor), "trim": asdict(self.trim), "switch": asdict(self.switch),
                "loop": {name: list(value) for name, value in asdict(self.loop).items()}}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(Npn(**data["npn"]), Resistor(**data["resistor"]), Resistor(**data["trim"]), Switch(**data["switch"]),
                       Loop(**{name: tuple(value) for name, value in data["loop"].items()}))
        except (KeyError, TypeError) as error:
            raise ModelError(f"model parameters are incomplete ({error})") from None


@dataclass(frozen=True)
class Noise:
    """Output noise density from spot values of .noise (noise bench).

    S(f) = (white + flicker * (1 Hz / f) ** slope) / (1 + (f / pole) ** 2), in V^2/Hz. The pole is the
    clamp loop's bandwidth, which filters the core current noise.
    """

    white: float
    flicker: float
    slope: float
    pole: float

    def density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return (self.white + self.flicker * frequency ** -self.slope) / (1 + (frequency / self.pole) ** 2)

    def integrated(self, low=10.0, high=100e3):
        frequency = np.geomspace(low, high, 4001)
        return float(math.sqrt(np.trapezoid(self.density(frequency), frequency)))

    @classmethod
    def fit(cls, frequency, density):
        """Fit to four or more spot densities in V/sqrt(Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        power = np.asarray(density, dtype=float) ** 2
        if frequency.size < 4 or power.shape != frequency.shape or not np.all(np.isfinite(power)) or np.any(power <= 0):
            raise ModelError("the noise fit needs four or more positive spot densities")

        def residual(p):
            return np.log(cls(np.exp(p[0]), np.exp(p[1]), p[2], np.exp(p[3])).density(frequency)) - np.log(power)

        start = [math.log(power[-2]), math.log(power[0] * frequency[0]), 1.0, math.log(frequency[-1])]
        result = least_squares(residual, start)
        white, flicker, slope, pole = result.x
        return cls(float(np.exp(white)), float(np.exp(flicker)), float(slope), float(np.exp(pole)))
