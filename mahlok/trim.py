import argparse
import math
import os
import re
import selectors
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from mahlok.trimsearch import FULL_SCALE, NUMBER, OffsetsFile, trim_part

ROOT = Path(__file__).resolve().parents[1]
TRIM_TEMP = 27.0
SWEEP_TEMPS = np.arange(-40.0, 125.0 + 2.5, 5.0)
BLOCK_SECONDS = 300  # ngspice time-out for one group of commands

FAILURE = re.compile(
    r"error|abort|fatal|timestep too small|no such (command|vector)|not a valid|unable to open|"
    r"not available|too (few|many) parameters|undefined|no circuit|cannot|can't",
    re.I)
BLOCKS = {  # subcircuit and its schematic, in include order
    "mahlok_ota": "spice/ota.spice",
    "mahlok_feedback": "spice/feedback.spice",
    "mahlok_cmfb": "spice/cmfb.spice",
    "mahlok_antilock": "spice/antilock.spice",
    "mahlok_core": "spice/mahlok_core.spice",
    "mahlok_bias": "spice/bias.spice",
    "mahlok_trimdac": "spice/trimdac.spice",
}

DECK = """Mahlok trim bench, dark differential offset against trim code
.include "{header}"
.include "{netlist}"
{blocks}
.include "{root}/spice/mahlok.spice"

* SUPPLY, REFERENCE AND ENABLE
Vdd vdd 0 {{vdd}}
Vib ibsup 0 {{vdd+0.6}}
Iib ibsup ibias 10u
Ven en_src 0 {{vdd}}
Ren en_src en 1k

* TRIM BITS, CODE 0
{bit_sources}

Xdut inp inn outp outn ibias en t0 t1 t2 t3 t4 t5 vdd 0 mahlok
Clp outp 0 0.5p
Cln outn 0 0.5p

* PHOTODIODE, DARK
Ipd inn inp dc 0
Cpd inp inn 1p
Rpd inp inn 10meg
.end
"""


class SimulationError(RuntimeError):
    pass


# TRIM CODES

BIT_SOURCES = "\n".join([f"Vt{bit} ts{bit} 0 0" for bit in range(6)]
                        + [f"Rt{bit} ts{bit} t{bit} 1k" for bit in range(6)])


def code_bits(code):
    """Pin levels (trim0..trim5) for a sign-magnitude code; trim5 high steers the current into inn."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or abs(code) > FULL_SCALE:
        raise ValueError(f"trim code {code!r} is not an integer in -{FULL_SCALE}..{FULL_SCALE}")
    magnitude = abs(int(code))
    return tuple((magnitude >> bit) & 1 for bit in range(5)) + (int(code < 0),)


def bit_commands(code, vdd):
    return [f"alter vt{bit} dc={vdd * level:g}" for bit, level in enumerate(code_bits(code))]


def trim_span(offsets):
    """Smaller full-scale shift, in the unit of offsets, from {0: ..., 31: ..., -31: ...}."""
    # Measure the span from code 0, not as the raw offset at each end: the raw end values carry the
    # sample's own offset, which would add to one side's range and take from the other, and whether a
    # sample trims to zero is judged by the residual offset after the search.
    return min(abs(offsets[FULL_SCALE] - offsets[0]), abs(offsets[-FULL_SCALE] - offsets[0]))


# PARSING

def failures(text, commands=()):
    """Lines of ngspice output that void the results, less the echo of the commands sent."""
    found = []
    for line in text.splitlines():
        said = re.sub(r"^ngspice \d+ -> ", "", line).strip()
        if FAILURE.search(said) and said not in commands:
            found.append(said)
    return found


def parse_value(text, name):
    """The one number that 'print NAME' wrote into text."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = number' from ngspice, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(value := float(found[0])):
        raise SimulationError(f"ngspice printed '{name} = {found[0]}', which is not a number")
    return value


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


# NGSPICE SESSION

class Session:
    """An interactive ngspice fed one group of commands at a time, so that the circuit and its mismatch draw are loaded once."""

    def __init__(self, deck, log, command=None, seconds=BLOCK_SECONDS):
        self.log = open(log, "w")
        self.seconds = seconds
        self.blocks = 0
        command = command or ["ngspice", "-p", str(deck)]
        self.log.write(f"$ {' '.join(command)}\n")
        # In pipe mode ngspice keeps a command history in $HOME, so give it the work folder as home.
        folder = Path(deck).parent
        self.process = subprocess.Popen(command, cwd=folder, env=os.environ | {"HOME": str(folder)}, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ, "stdout")
        self.selector.register(self.process.stderr, selectors.EVENT_READ, "stderr")

    def __enter__(self):
        return self

    def __exit__(self, *_):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.selector.close()
        self.log.close()

    def run(self, commands):
        """Send commands and return what ngspice printed on stdout; any failure raises SimulationError."""
        self.blocks += 1
        mark = f"@block{self.blocks}"
        commands = [*commands, f"echo {mark}"]
        self._send(commands)
        return self._check(self._read(rf"(?m)^{mark}\r?$".encode()), commands)

    def close(self):
        self._send(["quit"])
        self.process.stdin.close()
        self._check(self._read(None), ["quit"])
        if self.process.wait() != 0:
            raise SimulationError(f"ngspice ended with exit code {self.process.returncode}; see {self.log.name}")

    def _send(self, commands):
        self.log.write("".join(f"> {line}\n" for line in commands))
        self.log.flush()
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands).encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped before '{commands[0]}'; see {self.log.name}") from None

    def _read(self, mark):
        """Both streams, until the mark shows on stdout, or until ngspice closes them when there is no mark."""
        chunks = {"stdout": b"", "stderr": b""}
        deadline = time.monotonic() + self.seconds
        while self.selector.get_map() and not (mark and re.search(mark, chunks["stdout"])):
            left = deadline - time.monotonic()
            if left <= 0:
                self._write(chunks)
                raise SimulationError(f"ngspice gave no answer within {self.seconds} s; see {self.log.name}")
            self._take(chunks, left)
        if mark and not re.search(mark, chunks["stdout"]):
            self._write(chunks)
            raise SimulationError(f"ngspice stopped early with exit code {self.process.wait()}; see {self.log.name}")

        # Messages on stderr come before the mark on stdout, but may still sit in the pipe.
        while self.selector.get_map() and self._take(chunks, 0.05):
            pass
        return self._write(chunks)

    def _take(self, chunks, seconds):
        ready = self.selector.select(seconds)
        for key, _ in ready:
            data = os.read(key.fd, 65536)
            chunks[key.data] += data
            if not data:
                self.selector.unregister(key.fileobj)
        return ready

    def _write(self, chunks):
        streams = {name: data.decode(errors="replace") for name, data in chunks.items()}
        self.log.write(streams["stdout"] + "\n" * (not streams["stdout"].endswith("\n")))
        self.log.write("".join(f"stderr: {line}\n" for line in streams["stderr"].splitlines()))
        self.log.flush()
        return streams

    def _check(self, streams, commands):
        if found := failures(streams["stdout"], commands) + failures(streams["stderr"]):
            raise SimulationError(f"ngspice reported '{found[0]}'; see {self.log.name}")
        return streams["stdout"]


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

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; signoff runs this bench")
    return value


def schematic_includes(netlist, names=tuple(BLOCKS)):
    """An .include of each named block's schematic that signoff's netlist does not define."""
    # Signoff's netlist holds the listed cells only, the core extracted once it is drawn. Every
    # other block comes from its schematic, and a block in the netlist must not be defined twice.
    defined = Path(netlist).read_text()
    includes = []
    for name, schematic in BLOCKS.items():
        if name not in names or re.search(rf"^\s*\.subckt\s+{name}\s", defined, re.I | re.M):
            continue
        path = ROOT / schematic
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
        includes.append(f'.include "{path}"')
    return includes


def deck_text(header, netlist):
    """The trim deck around signoff's cell netlist."""
    for path in (header, netlist, ROOT / "spice/mahlok.spice"):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    blocks = "\n".join(schematic_includes(netlist))
    return DECK.format(header=header.resolve(), netlist=netlist.resolve(), blocks=blocks, root=ROOT,
                       bit_sources=BIT_SOURCES)


def measure():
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

        # TRIMMED OVER TEMPERATURE
        temps, offsets = bench.sweep_mv(result.code)
        session.close()

    return ends, result, check, temps, offsets


def listing(evaluations):
    return ", ".join(f"{code} -> {offset:.3f} mV" for code, offset in evaluations)


def bench_main():
    try:
        ends, result, check, temps, offsets = measure()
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
