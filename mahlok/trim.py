import argparse
import re
import sys
from pathlib import Path

import numpy as np

from mahlok.ngspice import (BIT_SOURCES, Session, SimulationError, bit_commands, parse_value, range_command,
                            range_setting, range_source, schematic_includes, setting)
from mahlok.trimsearch import FULL_SCALE, NUMBER, OffsetsFile, trim_part

ROOT = Path(__file__).resolve().parents[1]
TRIM_TEMP = 27.0
SWEEP_TEMPS = np.arange(-40.0, 125.0 + 2.5, 5.0)

DECK = """Mahlok trim bench, dark differential offset against trim code
.include "{header}"
.include "{netlist}"
{blocks}
.include "{root}/spice/ambient.spice"
.include "{root}/spice/mahlok.spice"
.param amb=0 iamb=0

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {{vdd}}
Vib ibsup 0 {{vdd+0.6}}
Iib ibsup ibias 10u
Ven en_src 0 {{vdd}}
Ren en_src en 1k

* RANGE, MAIN FOR THE TRIM
{range_source}

* AMBIENT SERVO OFF
Vamb amb_src 0 {{amb*vdd}}
Ramb amb_src amb 1k

* TRIM BITS, CODE 0
{bit_sources}

Xdut inp inn outp outn ibias en rng amb t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE, DARK
Ipd inn inp dc 0
Iamb inn inp dc {{iamb}}
Cpd inp inn 1p
Rpd inp inn 10meg
.end
"""


# TRIM CODES

def trim_span(offsets):
    """Smaller full-scale shift, in the unit of offsets, from {0: ..., 31: ..., -31: ...}."""
    # Measure the span from code 0, not as the raw offset at each end: the raw end values carry the
    # sample's own offset, which would add to one side's range and take from the other, and whether a
    # sample trims to zero is judged by the residual offset after the search.
    return min(abs(offsets[FULL_SCALE] - offsets[0]), abs(offsets[-FULL_SCALE] - offsets[0]))


# PARSING

def parse_sweep(text, temps=SWEEP_TEMPS):
    """Temperatures and values from a two-column wrdata file, checked against the expected sweep."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"sweep line {number} is not two numbers: {line.strip()!r}")
        rows.append([float(word) for word in words])
    data = np.array(rows).reshape(-1, 2)
    if len(data) != len(temps) or not np.allclose(data[:, 0], temps, atol=1e-6):
        raise SimulationError(f"the sweep has {len(data)} points, not {len(temps)} from {temps[0]:g} to {temps[-1]:g} C")
    if not np.all(np.isfinite(data[:, 1])):
        raise SimulationError("the sweep holds a value that is not finite")
    return data[:, 0], data[:, 1]


# MEASUREMENTS

class Bench:
    def __init__(self, session, vdd, folder):
        self.session = session
        self.vdd = vdd
        self.folder = Path(folder)

    def set_temperature(self, temp):
        self.session.run([f"option temp={temp:g}"])

    def offset_mv(self, code):
        """Dark differential output offset at a code, in mV."""
        # Destroy the old plots first, so that an op that does not converge leaves no vector to read.
        text = self.session.run([*bit_commands(code, self.vdd), "destroy all", "op",
                                 "let offset = v(outp)-v(outn)", "print offset"])
        return parse_value(text, "offset") * 1e3

    def sweep_mv(self, code, temps=SWEEP_TEMPS):
        """Dark offset in mV at each temperature of the sweep."""
        path = self.folder / "sweep.txt"
        path.unlink(missing_ok=True)
        step = temps[1] - temps[0]
        self.session.run([*bit_commands(code, self.vdd), "destroy all",
                          f"dc temp {temps[0]:g} {temps[-1]:g} {step:g}",
                          "let offset = v(outp)-v(outn)", f"wrdata {path} offset"])
        if not path.exists():
            raise SimulationError(f"ngspice wrote no {path}")
        temps, offsets = parse_sweep(path.read_text(), temps)
        return temps, offsets * 1e3


# COMMAND

def deck_text(header, netlist):
    """The trim deck around signoff's cell netlist."""
    for path in (header, netlist, ROOT / "spice/ambient.spice", ROOT / "spice/mahlok.spice"):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    blocks = "\n".join(schematic_includes(netlist))
    return DECK.format(header=header.resolve(), netlist=netlist.resolve(), blocks=blocks, root=ROOT,
                       range_source=range_source(0), bit_sources=BIT_SOURCES)


def measure(rng=0):
    header, netlist, folder = Path(setting("HEADER")), Path(setting("NETLIST")), Path(setting("DIR")).resolve()
    vdd = float(setting("VDD"))
    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist))

    with Session(deck, folder / "trim.log") as session:
        session.run(["set num_threads=1"])
        bench = Bench(session, vdd, folder)

        # SPAN AT THE CORNER
        ends = {code: bench.offset_mv(code) for code in (0, FULL_SCALE, -FULL_SCALE)}

        # PRODUCTION TRIM AND VERIFICATION
        bench.set_temperature(TRIM_TEMP)
        result, check = trim_part(bench.offset_mv)

        # TRIMMED OVER TEMPERATURE, IN THE RANGE OF THE ROW
        # Production trims the main range only, so the second range keeps the main range's code.
        if rng:
            session.run([range_command(rng, vdd)])
        temps, offsets = bench.sweep_mv(result.code)
        session.close()

    return ends, result, check, temps, offsets


def listing(evaluations):
    return ", ".join(f"{code} -> {offset:.3f} mV" for code, offset in evaluations)


def bench_main():
    try:
        rng = range_setting()
        ends, result, check, temps, offsets = measure(rng)
    except (SimulationError, OSError, ValueError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1

    worst = int(np.argmax(np.abs(offsets)))
    print(f"# search at 27 C: {listing(result.evaluations)}")
    print(f"# verification at 27 C: {listing(check.evaluations)}")
    print(f"# nominal step {check.step:.3f} mV, step error {check.step_error:.3f} mV, residue limit {check.limit:.3f} mV")
    if not result.in_range:
        print(f"# trim out of range: code {result.code} leaves {result.offset:.3f} mV at 27 C")
    if check.verdict != "pass":
        print(f"# verification failed: {check.reason}")
    if rng:
        print("# offset over temperature in the second range, with the code trimmed in the main range")
    print(f"# worst trimmed offset at {temps[worst]:g} C")
    print(f"span_mv = {trim_span(ends):.4f}")
    print(f"trim_code = {result.code}")
    print(f"offset_mv = {abs(offsets[worst]):.4f}")
    print(f"dark_mv = {check.dark:.4f}")
    print(f"residue_mv = {check.residue:.4f}")
    print(f"trim_verified = {int(check.verdict == 'pass')}")
    return 0


def file_main(path):
    """Production trim on offsets read from a file. Returns 0 for a part that passes, 1 for a part that fails
    verification and 2 for input that can't be read."""
    try:
        result, check = trim_part(OffsetsFile(path))
    except ValueError as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 2

    print(f"# search: {listing(result.evaluations)}")
    print(f"# verification: {listing(check.evaluations)}")
    print(f"trim_code = {check.code}")
    print(f"residue_mv = {check.residue:.4f}")
    print(f"step_mv = {check.step:.4f}")
    print(f"step_error_mv = {check.step_error:.4f}")
    print(f"verdict = {check.verdict}")
    if check.verdict != "pass":
        print(f"reason = {check.reason}")
        return 1
    return 0


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m mahlok.trim",
                                     description="Production trim. Without arguments, the signoff command bench.")
    parser.add_argument("--offsets", metavar="FILE", type=Path,
                        help="run the trim on a part's offsets, one 'code offset_mv' pair a line")
    arguments = parser.parse_args(argv)
    if arguments.offsets is not None:
        return file_main(arguments.offsets)
    return bench_main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
