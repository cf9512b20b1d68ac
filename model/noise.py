"""Noise model of the apus-mux channel"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares

from model.errors import ModelError, measure

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BANDS = {"lfp": (1.0, 300.0), "eap": (300.0, 5000.0)}


def _check(instance, positive=(), non_negative=()):
    for item in fields(instance):
        value = getattr(instance, item.name)
        if item.type is not float:
            if not isinstance(value, item.type):
                raise ModelError(f"{type(instance).__name__}.{item.name} must be a {item.type.__name__}")
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{type(instance).__name__}.{item.name} is {value!r}, not a finite number")
        if item.name in positive and value <= 0:
            raise ModelError(f"{type(instance).__name__}.{item.name} must be above zero, not {value!r}")
        if item.name in non_negative and value < 0:
            raise ModelError(f"{type(instance).__name__}.{item.name} must not be negative, not {value!r}")


def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim > 1 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError("frequencies must be finite and above zero")
    return frequency


def _omega(frequency):
    return 2 * math.pi * _frequency(frequency)


def thermal(temperature, resistance):
    """4kTR, in V^2/Hz, of a resistance at a temperature in degrees Celsius."""
    for value in (temperature, resistance):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{value!r} is not a finite number")
    if temperature <= -ZERO_CELSIUS:
        raise ModelError(f"{temperature!r} C is not a temperature")
    if resistance < 0:
        raise ModelError(f"{resistance!r} Ohm is not a resistance")
    return 4 * BOLTZMANN * (temperature + ZERO_CELSIUS) * resistance


# densities

@dataclass(frozen=True)
class Density:
    """One-sided noise density S(f) = white + flicker / f**exponent (A^2/Hz or V^2/Hz, flicker at 1 Hz)."""

    white: float
    flicker: float = 0.0
    exponent: float = 1.0

    def __post_init__(self):
        _check(self, positive=("exponent",), non_negative=("white", "flicker"))
        if self.exponent > 3:
            raise ModelError(f"a flicker exponent of {self.exponent} is not a device's")

    def at(self, frequency):
        frequency = _frequency(frequency)
        return self.white + self.flicker / frequency ** self.exponent


def fit_density(frequency, power):
    """The Density that fits a measured power density best, judged on its logarithm."""
    frequency = _frequency(frequency)
    power = np.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.size < 4 or np.any(np.diff(frequency) <= 0):
        raise ModelError("a density fit needs four rising frequencies at least, each with a value")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ModelError("a density to fit must be finite and not negative")
    if np.all(power == 0):
        return Density(0.0)
    if np.any(power == 0):
        raise ModelError("a density to fit is zero at some frequencies only")

    # start from the top of the sweep for the white part and the bottom for the flicker part
    white = float(np.min(power))
    flicker = max(float(power[0] - white), white * 1e-6) * frequency[0]

    def residual(parameters):
        model = np.exp(parameters[0]) + np.exp(parameters[1]) / frequency ** parameters[2]
        return np.log(model / power)

    result = least_squares(residual, [math.log(white), math.log(flicker), 1.0],
                           bounds=([-np.inf, -np.inf, 0.05], [np.inf, np.inf, 3.0]))
    if not result.success:
        raise ModelError(f"the density fit failed: {result.message}")
    white, flicker, exponent = math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])

    # drop a flicker part that stays under a thousandth of the white part in the sweep
    if flicker / frequency[0] ** exponent < 1e-3 * white:
        flicker, exponent = 0.0, 1.0
    return Density(white, flicker, exponent)


# electrode and sites

@dataclass(frozen=True)
class Coupling:
    """A resistance in series with a capacitance, from a source to a site gate."""

    resistance: float
    capacitance: float

    def __post_init__(self):
        _check(self, positive=("capacitance",), non_negative=("resistance",))

    def admittance(self, frequency):
        omega = _omega(frequency)
        return 1 / (self.resistance + 1 / (1j * omega * self.capacitance))


def electrode(resistance=125e3, diffuse=35.9e-12, helmholtz=17.3e-12, oxide=3.3e-12):
    """The electrolyte's R_E, then the diffuse, Helmholtz and oxide capacitances in series.

    The values are those of Table 1 of "Detection of <12 uVrms Extracellular Action Potential and Local
    Field Potential by Optimum Design of a Single Pixel Electrolyte-Oxide-MOSFET Interface in CMOS 28 nm"
    (Section 2), as in benches/electrode.spice.
    """
    for name, value in (("diffuse", diffuse), ("helmholtz", helmholtz), ("oxide", oxide)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"the electrode's {name} capacitance is {value!r}")
    return Coupling(resistance, 1 / (1 / diffuse + 1 / helmholtz + 1 / oxide))


@dataclass(frozen=True)
class Site:
    """A source follower whose gate is a site's plate, with its current source, pseudo-resistor and reset switch."""

    gm: float                # follower, S
    conductance: float       # follower and current source at the output, S
    bootstrapped: float      # gate to source and well (C_gs + C_gb), F
    grounded: float          # gate to ground (C_gd, pseudo-resistor, reset switch, wire), F
    leak: float              # gate to ground, S
    follower: Density        # drain current, A^2/Hz
    source: Density          # drain current, A^2/Hz
    pseudo: Density          # pseudo-resistor current into the gate, A^2/Hz
    reset: Density           # reset switch current into the gate, off, A^2/Hz

    def __post_init__(self):
        _check(self, positive=("gm",), non_negative=("conductance", "bootstrapped", "grounded", "leak"))
        if self.grounded + self.bootstrapped <= 0:
            raise ModelError("a site gate needs some capacitance")


def follower_gain(site):
    """A = gm / (gm + g_out), from the gate to the output at low frequency."""
    return site.gm / (site.gm + site.conductance)


def gate_admittance(frequency, site):
    """Y_in = G + jw (C_grounded + C_bootstrapped (1 - A))."""
    omega = _omega(frequency)
    return site.leak + 1j * omega * (site.grounded + site.bootstrapped * (1 - follower_gain(site)))


def interface_transfer(frequency, coupling, site):
    """v_gate / v_source = Y_c / (Y_c + Y_in)."""
    coupled = coupling.admittance(frequency)
    return coupled / (coupled + gate_admittance(frequency, site))


def feedback_share(frequency, coupling, site):
    """k = v_gate / v_out for a current into the output: jw C_b / (Y_c + G + jw (C_g + C_b))."""
    omega = _omega(frequency)
    booted = 1j * omega * site.bootstrapped
    return booted / (coupling.admittance(frequency) + site.leak + 1j * omega * site.grounded + booted)


def output_to_gate(frequency, coupling, site):
    """Gate-referred volts per ampere into the output: 1 / ((gm (1 - k) + g_out) A)."""
    share = feedback_share(frequency, coupling, site)
    return np.abs(1 / ((site.gm * (1 - share) + site.conductance) * follower_gain(site)))


def site_noise(frequency, coupling, site):
    """Noise of one site referred to its own gate, V^2/Hz, by source."""
    at_output = output_to_gate(frequency, coupling, site) ** 2
    at_gate = 1 / np.abs(coupling.admittance(frequency) + gate_admittance(frequency, site)) ** 2
    return {
        "follower": site.follower.at(frequency) * at_output,
        "current source": site.source.at(frequency) * at_output,
        "pseudo-resistor": site.pseudo.at(frequency) * at_gate,
        "gate reset": site.reset.at(frequency) * at_gate,
    }


# LNA

@dataclass(frozen=True)
class Lna:
    """Capacitive-feedback LNA: a pfet pair with a degenerated nfet mirror and a Miller second stage."""

    input_capacitance: float     # C1, F
    feedback_capacitance: float  # C2, F
    gate_capacitance: float      # one side of the pair (C_gs + C_gb + C_gd) and wiring, F
    leak_n: float                # gn to the output, S
    leak_p: float                # gp to vcm_lna, S
    pair_gm: float               # one side, S
    pair_p: Density              # gp side, A^2/Hz
    pair_n: Density              # gn side, A^2/Hz
    mirror_gm: float             # gm + gmb of one side, S
    degeneration: float          # source resistor of one side, Ohm
    mirror_diode: Density        # A^2/Hz
    mirror_out: Density          # A^2/Hz
    resistor_diode: Density      # across the resistor, A^2/Hz
    resistor_out: Density        # A^2/Hz
    first_conductance: float     # at the first stage's output d1, S
    first_capacitance: float     # at d1, F
    miller_capacitance: float    # F
    nulling_resistance: float    # Ohm
    second_gm: float             # S
    second: Density              # second stage and its load at the output, A^2/Hz
    pseudo_n: Density            # pseudo-resistor and switch across C2, A^2/Hz
    pseudo_p: Density            # pseudo-resistor and switch from gp to vcm_lna, A^2/Hz
    gain: float                  # mid-band, from mo to the output
    low_corner: float            # Hz
    high_corner: float           # Hz

    def __post_init__(self):
        _check(self,
               positive=("input_capacitance", "feedback_capacitance", "pair_gm", "mirror_gm", "second_gm",
                         "miller_capacitance", "gain", "low_corner", "high_corner"),
               non_negative=("gate_capacitance", "leak_n", "leak_p", "degeneration", "first_conductance",
                             "first_capacitance", "nulling_resistance"))
        if self.low_corner >= self.high_corner:
            raise ModelError("the LNA's low corner must lie below its high corner")


def lna_input_gain(frequency, lna):
    """From the OTA's input to mo: (G_n + jw (C1 + C2 + C_in)) / (jw C1).

    C_in is a side's whole gate capacitance. The loop holds both sides' currents, so ts follows the
    quiet input and does not bootstrap the side whose noise is referred.
    """
    omega = _omega(frequency)
    total = lna.input_capacitance + lna.feedback_capacitance + lna.gate_capacitance
    return (lna.leak_n + 1j * omega * total) / (1j * omega * lna.input_capacitance)


def lna_transfer(frequency, lna):
    """From mo to the output: gain, a first-order high-pass at low_corner and a low-pass at high_corner."""
    frequency = _frequency(frequency)
    high_pass = (1j * frequency / lna.low_corner) / (1 + 1j * frequency / lna.low_corner)
    return lna.gain * high_pass / (1 + 1j * frequency / lna.high_corner)


def lna_noise(frequency, lna):
    """Noise of the LNA referred to mo, V^2/Hz, by source."""
    omega = _omega(frequency)
    to_input = np.abs(lna_input_gain(frequency, lna)) ** 2
    per_gm = 1 / lna.pair_gm ** 2

    # mirror: a degenerated device passes i_d / (1 + gR) and its resistor v_R g / (1 + gR)
    loop = 1 + lna.mirror_gm * lna.degeneration
    devices = (lna.mirror_diode.at(frequency) + lna.mirror_out.at(frequency)) / loop ** 2
    resistors = ((lna.resistor_diode.at(frequency) + lna.resistor_out.at(frequency))
                 * (lna.degeneration * lna.mirror_gm / loop) ** 2)

    # second stage: short-circuit output current per input volt is gm1 (gm2 - Y_c) / (g_1 + Y_c + jw C_1)
    miller = 1 / (lna.nulling_resistance + 1 / (1j * omega * lna.miller_capacitance))
    first = lna.first_conductance + miller + 1j * omega * lna.first_capacitance
    second = lna.second.at(frequency) * np.abs(first / (lna.pair_gm * (lna.second_gm - miller))) ** 2

    # pseudo-resistors: at gn the current returns through C2, at gp it divides against gp's capacitance
    total = lna.input_capacitance + lna.feedback_capacitance + lna.gate_capacitance
    across_n = 1 / (omega * lna.input_capacitance) ** 2
    across_p = np.abs((lna.leak_n + 1j * omega * total)
                      / ((lna.leak_p + 1j * omega * total) * 1j * omega * lna.input_capacitance)) ** 2

    return {
        "LNA input pair": (lna.pair_p.at(frequency) + lna.pair_n.at(frequency)) * per_gm * to_input,
        "LNA mirror load": (devices + resistors) * per_gm * to_input,
        "LNA second stage": second * to_input,
        "LNA pseudo-resistors": lna.pseudo_n.at(frequency) * across_n + lna.pseudo_p.at(frequency) * across_p,
    }


# channel

@dataclass(frozen=True)
class Channel:
    """The selected site, the reference site, both gates, the LNA, the low-pass filter and the bias."""

    temperature: float               # C
    electrode: Coupling
    reference_coupling: Coupling
    site: Site
    reference: Site
    gate: Density                    # selected gate's noise voltage, V^2/Hz
    reference_gate: Density          # always-on gate's, V^2/Hz
    lna: Lna
    lpf: Density                     # at the filter's input, V^2/Hz
    tail: Density                    # LNA tail and the rest of the LNA, at mo, V^2/Hz
    bias: Density                    # at mo, V^2/Hz

    def __post_init__(self):
        _check(self)
        thermal(self.temperature, 0.0)


def sources(frequency, channel):
    """Every noise source of the channel referred to the selected site's gate, V^2/Hz, by name."""
    frequency = _frequency(frequency)
    gain = follower_gain(channel.site)

    # the reference path reaches the LNA through its own follower, so its gate noise is scaled by A_r / A
    own = site_noise(frequency, channel.electrode, channel.site)
    reference = site_noise(frequency, channel.reference_coupling, channel.reference)
    to_own = (follower_gain(channel.reference) / gain) ** 2

    # noise at mo and mr reaches the gate through the follower's gain
    at_mo = 1 / gain ** 2
    lna = lna_noise(frequency, channel.lna)
    to_filter = at_mo / np.abs(lna_transfer(frequency, channel.lna)) ** 2

    result = {
        "site follower": own["follower"],
        "reference follower": reference["follower"] * to_own,
        "site current source": own["current source"],
        "reference current source": reference["current source"] * to_own,
        "site pseudo-resistor": own["pseudo-resistor"],
        "reference pseudo-resistor": reference["pseudo-resistor"] * to_own,
        "site gate reset": own["gate reset"],
        "reference gate reset": reference["gate reset"] * to_own,
        "selected gate": channel.gate.at(frequency) * at_mo,
        "reference gate": channel.reference_gate.at(frequency) * at_mo,
    }
    for name, density in lna.items():
        result[name] = density * at_mo
    result["LNA tail"] = channel.tail.at(frequency) * at_mo
    result["low-pass filter"] = channel.lpf.at(frequency) * to_filter
    result["bias"] = channel.bias.at(frequency) * at_mo
    return result


def electrolyte(frequency, channel):
    """The electrolyte's 4kTR_E at the gate, V^2/Hz: 4kTR_E |v_gate / v_source|^2."""
    transfer = interface_transfer(frequency, channel.electrode, channel.site)
    return thermal(channel.temperature, channel.electrode.resistance) * np.abs(transfer) ** 2


def at_electrode(frequency, channel, total):
    """A gate-referred density referred to the electrode's source, with R_E's own noise added."""
    transfer = interface_transfer(frequency, channel.electrode, channel.site)
    return total / np.abs(transfer) ** 2 + thermal(channel.temperature, channel.electrode.resistance)


# bands and shares

@dataclass(frozen=True)
class Share:
    name: str
    rms: dict       # band -> V rms
    fraction: dict  # band -> share of the total power


def rms(frequency, power, low, high):
    """RMS from low to high of a power density (V^2/Hz), by trapezoids."""
    power = np.asarray(power, dtype=float)
    if np.any(power < 0):
        raise ModelError("a power density cannot be negative")
    return measure.band_rms(frequency, np.sqrt(power), low, high)


def band_rms(frequency, power, band):
    if band not in BANDS:
        raise ModelError(f"no band named {band}")
    return rms(frequency, power, *BANDS[band])


def shares(frequency, densities):
    """Each source's rms and share of power in every band, largest 300 Hz to 5 kHz share first."""
    if not densities:
        raise ModelError("no noise sources")
    frequency = _frequency(frequency)
    for name, power in densities.items():
        power = np.asarray(power, dtype=float)
        if power.shape != frequency.shape or not np.all(np.isfinite(power)) or np.any(power < 0):
            raise ModelError(f"the density of {name} is not a finite, non-negative vector on the grid")
    total = sum(np.asarray(power, dtype=float) for power in densities.values())
    totals = {band: band_rms(frequency, total, band) for band in BANDS}
    if any(value <= 0 for value in totals.values()):
        raise ModelError("the total noise is zero in a band")

    rows = []
    for name, power in densities.items():
        values = {band: band_rms(frequency, np.asarray(power, dtype=float), band) for band in BANDS}
        rows.append(Share(name, values, {band: (values[band] / totals[band]) ** 2 for band in BANDS}))
    rows.sort(key=lambda row: row.rms["eap"], reverse=True)
    return rows, totals


def share_lines(rows, totals):
    """A table of the shares in uVrms and percent of power."""
    lines = [f"{'source':<28}{'300 Hz-5 kHz':>20}{'1-300 Hz':>20}"]
    for row in rows:
        lines.append(f"{row.name:<28}"
                     f"{row.rms['eap'] * 1e6:>10.3f} uV{row.fraction['eap'] * 100:>6.1f} %"
                     f"{row.rms['lfp'] * 1e6:>10.3f} uV{row.fraction['lfp'] * 100:>6.1f} %")
    lines.append(f"{'total':<28}{totals['eap'] * 1e6:>10.3f} uV{100:>6.1f} %"
                 f"{totals['lfp'] * 1e6:>10.3f} uV{100:>6.1f} %")
    return lines
