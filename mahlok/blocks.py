import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mahlok.model import Network, Ota
from mahlok.ngspice import (BIT_SOURCES, BLOCKS, SimulationError, bit_commands, failures, parse_value, range_source,
                            schematic_includes)
from mahlok.trimsearch import FULL_SCALE, NUMBER

ROOT = Path(__file__).resolve().parents[1]
DECK_SECONDS = 600  # ngspice time-out for one block deck

# Frequencies at which the small-signal parameters are read off the block runs
F_CONDUCTANCE = 10e3
F_TRANSCONDUCTANCE = 100e3
F_CAPACITANCE = 10e6
F_NULLING = 100e6

AC_SWEEP = "dec 20 1k 1g"
NOISE_SWEEP = "dec 50 1k 10meg"
DRIFT_TEMPS = (-40, 27, 125)
C_PD = 1e-12    # bench photodiode, across the inputs
R_PD = 10e6
C_LOAD = 0.5e-12

SUPPLY = """
* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {vdd}
Vib ibsup 0 {vdd+0.6}
Iib ibsup ibias 10u
Ven en_src 0 {vdd}
Ren en_src en 1k
"""


OTA_DECK = """Mahlok OTA open loop, block run
{includes}
.param vg=0 sh1=1e-18 sho=1e-18 i1=0 io=0
{supply}
* OTA WITH ITS BIAS, CMFB AND ANTI-LOCKUP PAIR, 0.5 PF ON EACH OUTPUT
Xbias ibias en enb nb pb vcmref vb2 vdd 0 mahlok_bias
Xota gp gn o1p o1n tail outp outn cmg nb pb enb vdd 0 mahlok_ota
Xal tail o1p o1n vb2 mahlok_antilock
Xcmfb outp outn vcmref cmg pb nb vdd 0 mahlok_cmfb
Clp outp 0 0.5p
Cln outn 0 0.5p

* DC SERVO
* The gates follow the opposite outputs through 10 MOhm and 1 F, so the loop is closed at DC only,
* as Rf closes it in the front end. A larger resistor turns the pair's gate leakage into offset.
Rsp outn gp 10meg noisy=0
Rsn outp gn 10meg noisy=0
Csp gp xp 1
Csn gn xn 1
Vmp dp xp 0
Vmn dn xn 0
Vin vin 0 dc 0 ac {{vg}}
Ep dp 0 vin 0 0.5
En dn 0 vin 0 -0.5

* DIFFERENTIAL AC SHORTS AND CURRENT PROBES
C1s o1p x1 {{sh1}}
V1s x1 o1n 0
Cos outp xo {{sho}}
Vos xo outn 0
I1p 0 o1p dc 0 ac {{i1/2}}
I1n 0 o1n dc 0 ac {{-i1/2}}
Iop 0 outp dc 0 ac {{io/2}}
Ion 0 outn dc 0 ac {{-io/2}}

.control
set wr_singlescale
op
let vos = v(outp)-v(outn)
print vos

* OPEN LOOP
alterparam vg=1
reset
ac {ac}
wrdata ota_open.txt v(outp)-v(outn) v(o1p)-v(o1n)

* GATES DRIVEN, FIRST STAGE SHORTED
alterparam sh1=1
reset
ac {ac}
wrdata ota_input.txt i(v1s) i(vmp)

* CURRENT INTO THE OUTPUTS, FIRST STAGE SHORTED
alterparam vg=0
alterparam io=1
reset
ac {ac}
wrdata ota_output.txt v(outp)-v(outn)

* CURRENT INTO THE FIRST STAGE, OUTPUTS SHORTED
alterparam sh1=1e-18
alterparam io=0
alterparam sho=1
alterparam i1=1
reset
ac {ac}
wrdata ota_first.txt v(o1p)-v(o1n) i(vos)

* INPUT-REFERRED NOISE
alterparam sho=1e-18
alterparam i1=0
alterparam vg=1
reset
noise v(outp,outn) vin {noise}
setplot previous
wrdata ota_noise.txt inoise_spectrum
setplot const

* OFFSET OVER TEMPERATURE
{drift}
.endc
.end
"""

FEEDBACK_DECK = """Mahlok feedback network, block run
{includes}
.param vo=0 vs=0

* OUTPUTS AND SUMMING NODES HELD AT A THIRD OF VDD
Vcm cm 0 {{vdd/3}}
Vop outp cm dc 0 ac {{vo/2}}
Von outn cm dc 0 ac {{-vo/2}}
Vsp sp cm dc 0 ac {{vs/2}}
Vsn sn cm dc 0 ac {{-vs/2}}
{range}
Xfb outp outn sp sn rng 0 mahlok_feedback

.control
set wr_singlescale
alterparam vo=1
reset
ac {ac}
wrdata feedback_through.txt i(vsn) i(vop)
alterparam vo=0
alterparam vs=1
reset
ac {ac}
wrdata feedback_shunt.txt i(vsp)

* RF OVER TEMPERATURE, 10 MV ACROSS
alter vop dc=10m
alter vsn dc=0
{drift}
.endc
.end
"""

DAC_DECK = """Mahlok trim DAC, block run
{includes}
.param va=0
{supply}
* TRIM BITS
{bits}

* DAC WITH ITS BIAS, SUMMING NODES HELD AT VCMREF
Xbias ibias en enb nb pb vcmref vb2 vdd 0 mahlok_bias
Xdac t0 t1 t2 t3 t4 t5 inp inn pb vdd 0 mahlok_trimdac
Ehold hold 0 vcmref 0 1
Vmp inp hold dc 0 ac {{va}}
Vmn inn hold dc 0 ac {{va}}
Hp np 0 vmp 1
Hn nn 0 vmn 1
Vref nref 0 dc 0 ac 1
Rref nref 0 1k noisy=0

.control
set wr_singlescale
{codes}

* OUTPUT CAPACITANCE AT CODE 0
{code_zero}
alterparam va=1
reset
ac {ac}
wrdata dac_admittance.txt i(vmp) i(vmn)

* CURRENT NOISE AT FULL SCALE, 1 OHM PER AMPERE
alterparam va=0
reset
{code_full}
noise v(np,nn) vref {noise}
setplot previous
wrdata dac_noise.txt onoise_spectrum
setplot const

* END CODES OVER TEMPERATURE
{drift}
.endc
.end
"""

FRONT_END_DECK = """Mahlok front end, the transistors beside the model
{includes}
.include "{root}/spice/ambient.spice"
.include "{root}/spice/mahlok.spice"
.param amb=0 iamb=0
{supply}
{range}

* AMBIENT SERVO OFF
Vamb amb_src 0 {{amb*vdd}}
Ramb amb_src amb 1k

* TRIM BITS
{bits}

Xdut inp inn outp outn ibias en rng amb t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE
Ipd inn inp dc 0 ac 1
Iamb inn inp dc {{iamb}}
Cpd inp inn 1p
Rpd inp inn 10meg

.control
set wr_singlescale
op
let dark = v(outp)-v(outn)
print dark
ac dec 100 10k 1g
wrdata front_end_ac.txt v(outp)-v(outn)

* FULL SCALE, THE NOISIEST CODE
{code_full}
op
let full_plus = v(outp)-v(outn)
print full_plus
noise v(outp,outn) ipd {noise}
setplot previous
wrdata front_end_noise.txt inoise_spectrum
setplot const
{code_minus}
op
let full_minus = v(outp)-v(outn)
print full_minus
.endc
.end
"""


# DECK TEXT

def includes(header, netlist, names):
    """Header, netlist, and the schematic of each named block that the netlist does not define."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    return "\n".join([f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
                      *schematic_includes(netlist, names)])


def code_name(code):
    return f"{'m' if code < 0 else 'p'}{abs(code):02d}"


def temp_name(temp):
    return f"{'m' if temp < 0 else 't'}{abs(temp)}"


def ota_deck(header, netlist, vdd):
    drift = []
    for temp in DRIFT_TEMPS:
        drift += [f"option temp={temp}", "op", f"let vos_{temp_name(temp)} = v(outp)-v(outn)", f"print vos_{temp_name(temp)}"]
    names = ("mahlok_ota", "mahlok_antilock", "mahlok_cmfb", "mahlok_bias")
    return OTA_DECK.format(includes=includes(header, netlist, names), supply=SUPPLY, ac=AC_SWEEP, noise=NOISE_SWEEP,
                           drift="\n".join(drift))


def feedback_deck(header, netlist, vdd, rng=0):
    drift = []
    for temp in DRIFT_TEMPS:
        drift += [f"option temp={temp}", "op", f"let rf_{temp_name(temp)} = 10m/i(vsn)", f"print rf_{temp_name(temp)}"]
    return FEEDBACK_DECK.format(includes=includes(header, netlist, ("mahlok_feedback",)), ac=AC_SWEEP,
                                range=range_source(rng), drift="\n".join(drift))


def dac_deck(header, netlist, vdd):
    codes = []
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        name = code_name(code)
        codes += [*bit_commands(code, vdd), "op", f"let ip_{name} = i(vmp)", f"let in_{name} = i(vmn)",
                  f"print ip_{name} in_{name}"]
    drift = []
    for temp in DRIFT_TEMPS:
        for code in (0, FULL_SCALE, -FULL_SCALE):
            name = f"{code_name(code)}_{temp_name(temp)}"
            drift += [f"option temp={temp}", *bit_commands(code, vdd), "op", f"let id_{name} = i(vmp)-i(vmn)",
                      f"print id_{name}"]
    return DAC_DECK.format(includes=includes(header, netlist, ("mahlok_bias", "mahlok_trimdac")), supply=SUPPLY,
                           bits=BIT_SOURCES, codes="\n".join(codes), code_zero="\n".join(bit_commands(0, vdd)),
                           code_full="\n".join(bit_commands(FULL_SCALE, vdd)), ac=AC_SWEEP, noise=NOISE_SWEEP,
                           drift="\n".join(drift))


def front_end_deck(header, netlist, vdd, rng=0):
    names = tuple(BLOCKS)
    return FRONT_END_DECK.format(includes=includes(header, netlist, names), root=ROOT, supply=SUPPLY,
                                 range="* RANGE\n" + range_source(rng), bits=BIT_SOURCES,
                                 code_full="\n".join(bit_commands(FULL_SCALE, vdd)),
                                 code_minus="\n".join(bit_commands(-FULL_SCALE, vdd)), noise=NOISE_SWEEP)


# RUNS

def run_deck(folder, name, text, seconds=DECK_SECONDS):
    """Run one deck in batch mode in folder; returns what ngspice printed. Any failure raises SimulationError."""
    folder = Path(folder)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=os.environ | {"HOME": str(folder)},
                              capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice gave no answer within {seconds} s") from None
    log.write_text(done.stdout + "".join(f"stderr: {line}\n" for line in done.stderr.splitlines()))
    if found := failures(done.stdout) + failures(done.stderr):
        raise SimulationError(f"{name}: ngspice reported '{found[0]}'; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice ended with exit code {done.returncode}; see {log}")
    return done.stdout


# RESULTS

def table(path, vectors, kind=complex):
    """Frequency and one column a vector from a wr_singlescale wrdata file; complex vectors take two columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    width = 1 + vectors * (2 if kind is complex else 1)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"{path.name} line {number} is not {width} numbers")
        rows.append([float(word) for word in words])
    data = np.array(rows, dtype=float).reshape(-1, width)
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path.name} holds no rising frequency sweep of finite values")
    columns = data[:, 1::2] + 1j * data[:, 2::2] if kind is complex else data[:, 1:]
    return data[:, 0], [columns[:, index] for index in range(vectors)]


def at(f, values, frequency):
    """A sweep's value at one frequency, interpolated on a log scale."""
    if not f[0] <= frequency <= f[-1]:
        raise SimulationError(f"the sweep from {f[0]:g} to {f[-1]:g} Hz does not reach {frequency:g} Hz")
    x = np.log(f)
    return np.interp(math.log(frequency), x, values.real) + 1j * np.interp(math.log(frequency), x, values.imag)


@dataclass
class OtaRun:
    ota: Ota
    gain: float            # DC differential gain, loop open
    vos: dict              # differential input-referred offset at each drift temperature, V
    noise_f: np.ndarray
    noise: np.ndarray      # differential input-referred voltage noise, V/sqrt(Hz)


def ota_parameters(text, folder):
    folder = Path(folder)
    f, (open_out, _) = table(folder / "ota_open.txt", 2)
    _, (short_current, gate_current) = table(folder / "ota_input.txt", 2)
    _, (out_volts,) = table(folder / "ota_output.txt", 1)
    _, (first_volts, out_short) = table(folder / "ota_first.txt", 2)
    noise_f, (noise,) = table(folder / "ota_noise.txt", 1, kind=float)
    w = 2 * math.pi * F_CAPACITANCE

    # Each run drives the two sides in antiphase: half a volt or half an ampere on each, so a
    # half-circuit admittance is the side's current over half the differential voltage.
    input_admittance = 2 * short_current
    gm1 = -at(f, input_admittance, F_TRANSCONDUCTANCE).real
    Cgd1 = at(f, input_admittance, F_CAPACITANCE).imag / w
    C_g = at(f, 2 * gate_current, F_CAPACITANCE).imag / w

    # outputs shorted: the short takes -gm2 v1 plus the Miller branch
    transfer = out_short / (first_volts / 2)
    gm2 = -at(f, transfer, F_TRANSCONDUCTANCE).real
    miller = transfer + gm2
    Z_miller = 1 / at(f, miller, F_NULLING)
    Rz = Z_miller.real
    Cc = -1 / (2 * math.pi * F_NULLING * Z_miller.imag)

    first = 1 / first_volts - miller
    g1 = at(f, first, F_CONDUCTANCE).real
    C1 = at(f, first, F_CAPACITANCE).imag / w
    output = 1 / out_volts - miller
    g2 = at(f, output, F_CONDUCTANCE).real
    C2 = at(f, output, F_CAPACITANCE).imag / w - C_LOAD

    ota = Ota(gm1=gm1, g1=g1, C1=C1, Cgd1=Cgd1, C_g=C_g, gm2=gm2, g2=g2, C2=C2, Cc=Cc, Rz=Rz)
    for name, number in ota.__dict__.items():
        if not number > 0:
            raise SimulationError(f"ota: {name} = {number:g} from the block run, which is not positive")
    gain = abs(open_out[0])
    vos = {temp: parse_value(text, f"vos_{temp_name(temp)}") * (1 + 1 / gain) for temp in DRIFT_TEMPS}
    return OtaRun(ota, gain, vos, noise_f, noise.real)


@dataclass
class FeedbackRun:
    Rf: float
    Cf: float
    C_sh: float
    Rf_at: dict
    C_out: float


def feedback_parameters(text, folder):
    folder = Path(folder)
    f, (through, driven) = table(folder / "feedback_through.txt", 2)
    _, (shunt,) = table(folder / "feedback_shunt.txt", 1)
    w = 2 * math.pi * F_CAPACITANCE
    Yf = 2 * through
    Ysh = -2 * shunt - Yf
    Rf = 1 / at(f, Yf, F_CONDUCTANCE).real
    Cf = at(f, Yf, F_CAPACITANCE).imag / w
    C_sh = at(f, Ysh, F_CAPACITANCE).imag / w
    # the output's source delivers -i(vop) into the Rf side and the output shunt
    C_out = at(f, -2 * driven - Yf, F_CAPACITANCE).imag / w
    Rf_at = {temp: parse_value(text, f"rf_{temp_name(temp)}") for temp in DRIFT_TEMPS}
    if not (Rf > 0 and Cf > 0 and C_sh >= 0 and C_out >= 0 and all(r > 0 for r in Rf_at.values())):
        raise SimulationError(f"feedback: Rf {Rf:g}, Cf {Cf:g}, C_sh {C_sh:g}, C_out {C_out:g} from the block run")
    return FeedbackRun(Rf, Cf, C_sh, Rf_at, C_out)


@dataclass
class DacRun:
    current: dict          # code to (current into inp) - (current into inn), A
    C_dac: float
    noise_f: np.ndarray
    noise: np.ndarray      # differential output current noise at full scale, A/sqrt(Hz)
    end_at: dict           # (code, temp) to differential current, A


def dac_parameters(text, folder):
    folder = Path(folder)
    current = {}
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        name = code_name(code)
        current[code] = parse_value(text, f"ip_{name}") - parse_value(text, f"in_{name}")
    f, (admittance_p, _) = table(folder / "dac_admittance.txt", 2)
    noise_f, (noise,) = table(folder / "dac_noise.txt", 1, kind=float)
    # the holding source sees the DAC's admittance as current leaving through it, so the sign flips
    C_dac = -at(f, admittance_p, F_CAPACITANCE).imag / (2 * math.pi * F_CAPACITANCE)
    end_at = {(code, temp): parse_value(text, f"id_{code_name(code)}_{temp_name(temp)}")
              for temp in DRIFT_TEMPS for code in (0, FULL_SCALE, -FULL_SCALE)}
    if not C_dac >= 0:
        raise SimulationError(f"dac: output capacitance {C_dac:g} F from the block run")
    return DacRun(current, C_dac, noise_f, noise.real, end_at)


def network(feedback, dac):
    return Network(Rf=feedback.Rf, Cf=feedback.Cf, C_sh=feedback.C_sh, C_dac=dac.C_dac, C_pd=C_PD, R_pd=R_PD,
                   C_L=C_LOAD, C_out=feedback.C_out)


@dataclass
class FrontEndRun:
    zt: float              # Ohm at 10 kHz
    bw: float              # Hz
    dark: float            # V, code 0
    full_plus: float
    full_minus: float
    noise_f: np.ndarray
    noise: np.ndarray      # input-referred, A/sqrt(Hz)


def front_end_figures(text, folder):
    folder = Path(folder)
    f, (zt,) = table(folder / "front_end_ac.txt", 1)
    magnitude = np.abs(zt)
    if f[0] != 10e3:
        raise SimulationError("front_end_ac.txt does not start at 10 kHz")
    corner = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if not len(below):
        raise SimulationError("the front end's |Zt| stays above its -3 dB level to 1 GHz")

    # linear between the two points around the level, as ngspice's meas does
    k = below[0]
    bw = f[k - 1] + (corner - magnitude[k - 1]) * (f[k] - f[k - 1]) / (magnitude[k] - magnitude[k - 1])
    noise_f, (noise,) = table(folder / "front_end_noise.txt", 1, kind=float)
    return FrontEndRun(magnitude[0], bw, parse_value(text, "dark"), parse_value(text, "full_plus"),
                       parse_value(text, "full_minus"), noise_f, noise.real)
