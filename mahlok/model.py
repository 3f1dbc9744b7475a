import math
from dataclasses import dataclass, replace

import numpy as np

K_BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


@dataclass(frozen=True)
class Ota:
    """Small-signal half circuit of the two-stage Miller OTA, differential mode."""
    gm1: float   # input pair, S
    g1: float    # first-stage output conductance, S
    C1: float    # first-stage node to ground, F (includes Cgd1)
    Cgd1: float  # input gate to first-stage node, F
    C_g: float   # input gate to ground, F (includes Cgd1)
    gm2: float   # second-stage driver, S
    g2: float    # output conductance, S
    C2: float    # output node to ground, OTA and CMFB sense only, F
    Cc: float    # Miller capacitor, F
    Rz: float    # nulling resistor, Ohm


@dataclass(frozen=True)
class Network:
    """Feedback network and what else hangs on a summing node, per side."""
    Rf: float     # feedback resistor, Ohm
    Cf: float     # feedback capacitor, F
    C_sh: float   # shunt of the feedback network at the summing node, F
    C_dac: float  # trim DAC output, F
    C_pd: float   # photodiode, across the inputs, F
    R_pd: float   # photodiode shunt, across the inputs, Ohm
    C_L: float    # load on each output, F
    C_out: float = 0.0  # shunt of the feedback network at the output (range switch), F


# ADMITTANCES

def feedback_admittance(s, net):
    return 1 / net.Rf + s * net.Cf


def miller_admittance(s, ota):
    return s * ota.Cc / (1 + s * ota.Rz * ota.Cc)


def summing_admittance(s, ota, net):
    """Summing node to AC ground: the photodiode counts twice in the half circuit."""
    return s * (2 * net.C_pd + ota.C_g + net.C_dac + net.C_sh) + 2 / net.R_pd


# CLOSED LOOP

def node_matrix(s, ota, net):
    """Nodal equations of the half circuit in the summing node, first-stage node and output."""
    Yf = feedback_admittance(s, net)
    Yc = miller_admittance(s, ota)
    Ys = summing_admittance(s, ota, net)
    return np.array([
        [Ys + Yf, -s * ota.Cgd1, Yf],
        [ota.gm1 - s * ota.Cgd1, ota.g1 + s * ota.C1 + Yc, -Yc],
        [Yf, ota.gm2 - Yc, ota.g2 + s * (ota.C2 + net.C_L + net.C_out) + Yc + Yf],
    ])


def transimpedance(f, ota, net):
    """Differential output over photodiode current, complex, at each frequency of f."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    zt = np.empty(f.shape, dtype=complex)
    for index, frequency in enumerate(f):
        volts = np.linalg.solve(node_matrix(2j * math.pi * frequency, ota, net), [1, 0, 0])
        zt[index] = 2 * volts[2]
    return zt


def loop_gain(f, ota, net):
    """Differential loop gain, Bode's return ratio of gm1: the determinant of the nodal equations over that with gm1 at zero, less one."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    dead = replace(ota, gm1=0.0)
    gain = np.empty(f.shape, dtype=complex)
    for index, frequency in enumerate(f):
        s = 2j * math.pi * frequency
        gain[index] = np.linalg.det(node_matrix(s, ota, net)) / np.linalg.det(node_matrix(s, dead, net)) - 1
    return gain


def phase_margin(ota, net, f_low=1e3, f_high=10e9, points_per_decade=200):
    """180 degrees plus the loop gain's phase where its magnitude falls through one."""
    decades = math.log10(f_high / f_low)
    f = np.logspace(math.log10(f_low), math.log10(f_high), int(decades * points_per_decade) + 1)
    gain = loop_gain(f, ota, net)
    below = np.nonzero(np.abs(gain) < 1)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the loop gain does not cross unity in the sweep")
    k = below[0]
    x = np.log(f[k - 1:k + 1])
    crossing = np.interp(0.0, -np.log(np.abs(gain[k - 1:k + 1])), x)
    phase = np.interp(crossing, x, np.unwrap(np.angle(gain))[k - 1:k + 1])
    return 180 + math.degrees(phase)


def dc_transimpedance(ota, net, f_low=10e3):
    return abs(transimpedance(f_low, ota, net)[0])


def bandwidth(ota, net, f_low=10e3, f_high=1e9, points_per_decade=200):
    """First frequency above f_low where |Zt| falls to 1/sqrt(2) of its value at f_low."""
    decades = math.log10(f_high / f_low)
    f = np.logspace(math.log10(f_low), math.log10(f_high), int(decades * points_per_decade) + 1)
    zt = np.abs(transimpedance(f, ota, net))
    corner = zt[0] / math.sqrt(2)
    below = np.nonzero(zt < corner)[0]
    if not len(below):
        raise ValueError(f"|Zt| stays above its -3 dB level up to {f_high:g} Hz")

    # bisect on a log scale between the last point above and the first below
    low, high = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(transimpedance(middle, ota, net)[0]) >= corner:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# TEXTBOOK FIGURES OF THE OTA

def unity_gain_frequency(ota):
    return ota.gm1 / (2 * math.pi * ota.Cc)


def second_pole(ota, net):
    """f_p2 of the Miller OTA; the output carries its load and Cf in series with the summing node."""
    C_sum = 2 * net.C_pd + ota.C_g + net.C_dac + net.C_sh
    C_out = ota.C2 + net.C_L + net.C_out + net.Cf * C_sum / (net.Cf + C_sum)
    return ota.gm2 * ota.Cc / (2 * math.pi * (ota.C1 * C_out + ota.Cc * (ota.C1 + C_out)))


def miller_zero(ota):
    """f_z; negative in the left half plane, where Rz exceeds 1/gm2."""
    return 1 / (2 * math.pi * ota.Cc * (1 / ota.gm2 - ota.Rz))


def feedback_zero(net):
    return 1 / (2 * math.pi * net.Rf * net.Cf)


# NOISE

def thermal_current_density(R, temp):
    """One-sided current noise density of a resistor, A^2/Hz."""
    return 4 * K_BOLTZMANN * (temp + CELSIUS) / R


def input_noise_parts(f, ota, net, temp, e_ota, i_dac):
    """Input-referred current noise power densities, A^2/Hz, differential, by source.

    e_ota is the OTA's differential input-referred voltage noise density and i_dac the trim DAC's
    differential output current noise density, both on the grid f. A current at one summing node
    counts half, since the photodiode current drives both.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    Yf = feedback_admittance(s, net)
    Ys = summing_admittance(s, ota, net)
    return {
        "resistors": np.full(s.shape, 2 * thermal_current_density(net.Rf, temp) / 4
                             + thermal_current_density(net.R_pd, temp)),
        "OTA": (np.asarray(e_ota) / 2) ** 2 * np.abs(Ys + Yf) ** 2,
        "DAC": (np.asarray(i_dac) / 2) ** 2,
    }


def input_noise_density(f, ota, net, temp, e_ota, i_dac):
    """Input-referred current noise density, A/sqrt(Hz), differential."""
    return np.sqrt(sum(input_noise_parts(f, ota, net, temp, e_ota, i_dac).values()))


def integrated_noise(f, density):
    """RMS over the grid f of a one-sided density in unit/sqrt(Hz), trapezoidal in the power density."""
    f = np.asarray(f, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if f.ndim != 1 or len(f) < 2 or power.shape != f.shape or np.any(np.diff(f) <= 0):
        raise ValueError("the noise grid needs two or more rising frequencies, one density each")
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))


# OFFSET AND TRIM

def output_offset(V_os, ota_gain, dI, net):
    """Dark differential output offset.

    V_os is the OTA's differential input-referred offset, ota_gain its DC differential gain, and dI
    the DAC current into the summing node of gp less that into the summing node of gn. The
    photodiode shunt adds 2 Rf / R_pd of noise gain.
    """
    closed = ota_gain / (1 + ota_gain)
    return (V_os * (1 + 2 * net.Rf / net.R_pd) + net.Rf * dI) * closed


def trim_residue(offset, step, full_scale=31):
    """Code that brings the offset nearest zero on an ideal DAC whose code adds step each, and what is left."""
    if step <= 0:
        raise ValueError("the DAC step must be positive")
    code = int(np.clip(np.round(-offset / step), -full_scale, full_scale))
    return code, offset + code * step
