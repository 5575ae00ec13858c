"""Gamlow's output voltage and noise from its parts.

The loop holds the amplifier's inputs apart by its offset, nb - na = Vos, so
R1 carries

    I2 = (eta VT ln(32 (1 + e1)/(1 + e2)) + Vos) / R1

where e1, e2 and e3 are the relative errors of legs 1, 2 and 3 against 4, 1
and 1 units, and eta VT ln 32 is Q1's VBE less Q2's at the nominal ratio.
Leg 3 carries I3 = I2 (1 + e3)/(1 + e2) into R2 and the VBE multiplier
(Q3 with Ra from collector to base and Rb from base to ground):

    IC3 (1 + 1/beta) = I3 - VBE3/Rb
    VBE3 = VBE3_0 + eta VT ln(IC3/IC3_0)
    VREF = k VBE3 + Ra IC3/beta + R2 I3,     k = 1 + Ra/Rb

Each noise source adds in power with its gain to VREF squared:

    S_vref = S_core + G_os^2 (S_amp + S_pair) + sum over legs G_k^2 S_ik / I_k^2

The trim moves VREF's tap along a string of equal segments above R2, so a code
adds code Rseg to R2 and code Rseg I3 to VREF. A one-time trim at 27 C removes
every error that scales with I3 (the PTAT ones). What stays over temperature
is the nominal curvature, the VBE multiplier's ratio error dk VBE3(T), the
offset's constant share G_os dVos, and the quantisation:

    VREF(T) = VREF0(T) + A I3(T) + dk VBE3(T) + G_os dVos + code Rseg I3(T)
"""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23   # J/K
CHARGE = 1.602176634e-19   # C
LN32 = math.log(32.0)
STEP = 1e-4                # relative error or volts for the gains by central difference
VBE_ITERATIONS = 50        # fixed-point steps for Q3's collector current
VBE_TOLERANCE = 1e-13      # A


class ModelError(Exception):
    """The model cannot be evaluated from the parts it was given."""


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Core:
    """The bipolar core at one temperature, from the core bench (SI units)."""

    temp_c: float
    iu: float      # unit current, leg 2 = leg 3
    vbe3: float    # Q3 at IC3_0
    eta: float     # (VBE1 - VBE2) / (VT ln 32)
    r1: float
    r2: float
    ra: float
    rb: float
    beta: float    # Q3's IC/IB

    @property
    def vt(self) -> float:
        return thermal_voltage(self.temp_c)

    @property
    def k(self) -> float:
        return 1.0 + self.ra / self.rb

    @property
    def ic3(self) -> float:
        """Q3's collector current with no errors."""
        return (self.iu - self.vbe3 / self.rb) / (1.0 + 1.0 / self.beta)


@dataclass(frozen=True)
class Errors:
    """Mirror ratio errors and the amplifier's offset (inp - inn, V)."""

    e1: float = 0.0
    e2: float = 0.0
    e3: float = 0.0
    offset: float = 0.0


def leg_currents(core: Core, errors: Errors) -> tuple[float, float]:
    """I2 and I3 that the loop sets."""
    ratio = 32.0 * (1.0 + errors.e1) / (1.0 + errors.e2)
    if ratio <= 0:
        raise ModelError(f"leg 1 to leg 2 ratio {ratio:g} is not positive")
    i2 = (core.eta * core.vt * math.log(ratio) + errors.offset) / core.r1
    i3 = i2 * (1.0 + errors.e3) / (1.0 + errors.e2)
    return i2, i3


def q3_bias(core: Core, i3: float) -> tuple[float, float]:
    """VBE3 and IC3 of the VBE multiplier carrying I3."""
    ic3_0 = core.ic3
    ic3 = ic3_0 * i3 / core.iu
    for _ in range(VBE_ITERATIONS):
        if ic3 <= 0:
            raise ModelError(f"Q3 collector current {ic3:g} A is not positive")
        vbe3 = core.vbe3 + core.eta * core.vt * math.log(ic3 / ic3_0)
        ic3_next = (i3 - vbe3 / core.rb) / (1.0 + 1.0 / core.beta)
        if abs(ic3_next - ic3) < VBE_TOLERANCE:
            return vbe3, ic3_next
        ic3 = ic3_next
    raise ModelError(f"Q3 bias did not converge in {VBE_ITERATIONS} steps")


def vref(core: Core, errors: Errors = Errors()) -> float:
    _, i3 = leg_currents(core, errors)
    vbe3, ic3 = q3_bias(core, i3)
    return core.k * vbe3 + core.ra * ic3 / core.beta + core.r2 * i3


@dataclass(frozen=True)
class Gains:
    """dVREF/dx at an operating point: V per volt of offset, V per unit error."""

    offset: float
    e1: float
    e2: float
    e3: float


def gains(core: Core, errors: Errors = Errors()) -> Gains:
    def slope(name: str) -> float:
        up = Errors(**{**errors.__dict__, name: getattr(errors, name) + STEP})
        down = Errors(**{**errors.__dict__, name: getattr(errors, name) - STEP})
        return (vref(core, up) - vref(core, down)) / (2 * STEP)

    return Gains(offset=slope("offset"), e1=slope("e1"), e2=slope("e2"), e3=slope("e3"))


@dataclass(frozen=True)
class NoiseSources:
    """Spectral densities on one frequency grid: V/rtHz, or A/rtHz for the legs."""

    freq: np.ndarray
    core_vref: np.ndarray   # R2, Ra, Rb and Q3 at VREF, leg currents held
    core_pair: np.ndarray   # R1, Q1 and Q2 as nb - na, leg currents held
    amp: np.ndarray         # amplifier, referred to its input
    legs: tuple[np.ndarray, np.ndarray, np.ndarray]
    leg_currents: tuple[float, float, float]


def noise_terms(sources: NoiseSources, gain: Gains) -> dict[str, np.ndarray]:
    """Each source's share of the VREF noise power density, V^2/Hz."""
    terms = {
        "core_vref": sources.core_vref ** 2,
        "core_pair": (gain.offset * sources.core_pair) ** 2,
        "amp": (gain.offset * sources.amp) ** 2,
    }
    leg_gains = (gain.e1, gain.e2, gain.e3)
    for index, (density, current, leg_gain) in enumerate(
            zip(sources.legs, sources.leg_currents, leg_gains), start=1):
        terms[f"leg{index}"] = (leg_gain * density / current) ** 2
    return terms


def vref_noise(sources: NoiseSources, gain: Gains) -> np.ndarray:
    """VREF noise density, V/rtHz."""
    return np.sqrt(sum(noise_terms(sources, gain).values()))


def spread(values: np.ndarray) -> float:
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"need at least two finite samples, got {values.size}")
    return float(np.std(values, ddof=1))


# Trim

CODE_MIN, CODE_MAX = -32, 31
TRIM_TEMP_C = 27.0


def vref_at_code(core: Core, errors: Errors, code: int, rseg: float) -> float:
    """VREF with the tap moved by code segments of rseg above R2's code-0 point."""
    return vref(replace(core, r2=core.r2 + code * rseg), errors)


@dataclass(frozen=True)
class Drift:
    """The nominal reference over temperature (ascending temperatures)."""

    temps: np.ndarray
    vref: np.ndarray
    vbe3: np.ndarray
    i3: np.ndarray

    def at(self, temp_c: float) -> tuple[float, float, float]:
        """VREF, VBE3 and I3 at one temperature, by linear interpolation."""
        if not self.temps[0] <= temp_c <= self.temps[-1]:
            raise ModelError(f"{temp_c:g} C lies outside the drift's "
                             f"{self.temps[0]:g} to {self.temps[-1]:g} C")
        return tuple(float(np.interp(temp_c, self.temps, values))
                     for values in (self.vref, self.vbe3, self.i3))


def drift(cores: list[Core], errors: list[Errors]) -> Drift:
    temps = np.array([core.temp_c for core in cores])
    if len(cores) < 2 or len(cores) != len(errors) or np.any(np.diff(temps) <= 0):
        raise ModelError("the drift needs two or more cores in rising temperature, "
                         "each with its errors")
    i3 = [leg_currents(core, error)[1] for core, error in zip(cores, errors)]
    return Drift(temps=temps,
                 vref=np.array([vref(core, error) for core, error in zip(cores, errors)]),
                 vbe3=np.array([q3_bias(core, current)[0]
                                for core, current in zip(cores, i3)]),
                 i3=np.array(i3))


def untrimmed(nominal: Drift, temp_c: float, delta: float, delta_k: float,
              delta_offset: float) -> np.ndarray:
    """A mismatch sample's VREF over the drift's temperatures.

    delta is the sample's VREF less the nominal at temp_c, delta_k its VBE
    multiplier's k less the nominal, and delta_offset the offset's change
    times its gain to VREF. Whatever else delta holds is PTAT."""
    _, vbe3, i3 = nominal.at(temp_c)
    ptat = (delta - delta_k * vbe3 - delta_offset) / i3
    return nominal.vref + ptat * nominal.i3 + delta_k * nominal.vbe3 + delta_offset


def trim_code(vref_at_trim: float, i3_at_trim: float, rseg: float, target: float) -> int:
    """The code whose VREF lies nearest the target, within the code range."""
    if not (rseg > 0 and i3_at_trim > 0):
        raise ModelError(f"segment {rseg:g} Ohm and I3 {i3_at_trim:g} A must be positive")
    code = round((target - vref_at_trim) / (rseg * i3_at_trim))
    return int(min(max(code, CODE_MIN), CODE_MAX))


def trimmed(nominal: Drift, curve: np.ndarray, rseg: float, target: float) -> tuple[int, np.ndarray]:
    """The code chosen at the trim temperature, and the curve with it."""
    vref_at_trim = float(np.interp(TRIM_TEMP_C, nominal.temps, curve))
    _, _, i3_at_trim = nominal.at(TRIM_TEMP_C)
    code = trim_code(vref_at_trim, i3_at_trim, rseg, target)
    return code, curve + code * rseg * nominal.i3


# Chopping

FLICKER_BAND = 10.0        # Hz, below which the amplifier's input noise is taken as flicker
FLICKER_SHARE = 0.1        # largest flicker share of the floor's power where it is read
HARMONICS_FFT = 2 ** 15    # points a period in the ripple's waveform


@dataclass(frozen=True)
class WhiteFloor:
    density: float     # V/rtHz
    freq: float        # Hz, where it was read
    corner: float      # Hz, where the flicker part meets the floor


def white_floor(freq: np.ndarray, density: np.ndarray, f_max: float) -> WhiteFloor:
    """The lowest input noise density up to f_max, checked to be white there.

    The flicker part is A/f in power, with A the mean of S^2 f below
    FLICKER_BAND. At the lowest point A/f must be under FLICKER_SHARE of S^2,
    or the sweep ends before the floor."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 3 or not np.all(np.diff(freq) > 0):
        raise ModelError("the amplifier's noise needs three or more rising frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ModelError("the amplifier's noise density must be positive and finite")
    low = freq < FLICKER_BAND
    reach = freq <= f_max * (1 + 1e-9)
    if not low.any() or np.count_nonzero(reach & ~low) < 2:
        raise ModelError(f"the amplifier's noise must cover below {FLICKER_BAND:g} Hz and "
                         f"up to {f_max:g} Hz")
    flicker = float(np.mean(density[low] ** 2 * freq[low]))
    index = int(np.argmin(np.where(reach, density, np.inf)))
    floor, at = float(density[index]), float(freq[index])
    if flicker / at > FLICKER_SHARE * floor ** 2:
        raise ModelError(f"no white floor up to {f_max:g} Hz: at {at:g} Hz the flicker part is "
                         f"{100 * flicker / at / floor ** 2:.0f}% of the density's power")
    return WhiteFloor(density=floor, freq=at, corner=flicker / floor ** 2)


def chopped(sources: NoiseSources, floor: float) -> NoiseSources:
    """The sources with the amplifier's input noise replaced by its white floor."""
    return replace(sources, amp=np.full(sources.freq.shape, float(floor)))


@dataclass(frozen=True)
class Miller:
    """The amplifier seen from its chopped offset: gm1 into the Miller branch."""

    gm1: float   # S, the pair
    cc: float    # F
    rz: float    # Ohm, the nulling resistor
    gm2: float   # S, the second stage, with its load (v(o1)/i through the branch)

    @property
    def step(self) -> float:
        """Ohm: RZ - 1/gm2, the branch's resistive part that gives the square wave."""
        return self.rz - 1.0 / self.gm2


def gate_harmonics(miller: Miller, offset: float, fch: float, orders: np.ndarray) -> np.ndarray:
    """Complex amplitudes on the gate at odd orders of fch, in the sine basis.

    The chopped offset is a square of +-Vos, sum over odd n of 4 Vos/(n pi)
    sin(n w t), and the gate answers gm1 (1/(j n w Cc) + RZ - 1/gm2) to each."""
    w = 2 * math.pi * fch * orders
    return miller.gm1 * offset * 4 / (math.pi * orders) * (-1j / (w * miller.cc) + miller.step)


def gate_swing(miller: Miller, offset: float, fch: float) -> float:
    """Peak-to-peak on the gate: the triangle gm1 Vos/(2 fch Cc) and twice the square's step."""
    return abs(miller.gm1 * offset) * (1 / (2 * fch * miller.cc) + 2 * abs(miller.step))


def one_pole(gain: float, pole: float):
    """Gate to VREF: gain / (1 + j f/pole)."""
    if not pole > 0:
        raise ModelError(f"pole {pole:g} Hz must be positive")
    return lambda f: gain / (1 + 1j * np.asarray(f) / pole)


def with_poles(transfer, poles: tuple[float, ...] = ()):
    """A transfer with more real poles after it, the remedy's low-pass for one."""
    for pole in poles:
        if not pole > 0:
            raise ModelError(f"pole {pole:g} Hz must be positive")

    def shaped(f):
        out = transfer(f)
        for pole in poles:
            out = out / (1 + 1j * np.asarray(f) / pole)
        return out
    return shaped


def swing(amplitudes: np.ndarray, orders: np.ndarray, points: int = HARMONICS_FFT) -> float:
    """Peak-to-peak of sum over n of Im(a_n e^(j n w t)), on points samples of one period."""
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    keep = orders < points // 2
    spectrum[orders[keep]] = points * amplitudes[keep] / 2j
    wave = np.fft.irfft(spectrum, points)
    return float(wave.max() - wave.min())


def ripple(miller: Miller, offset: float, fch: float, transfer,
           points: int = HARMONICS_FFT) -> float:
    """Peak-to-peak ripple at VREF: the gate's harmonics through transfer(f)."""
    if not fch > 0:
        raise ModelError(f"chopping frequency {fch:g} Hz must be positive")
    orders = np.arange(1, points // 2, 2)
    amplitudes = gate_harmonics(miller, offset, fch, orders) * transfer(fch * orders)
    return swing(amplitudes, orders, points)
