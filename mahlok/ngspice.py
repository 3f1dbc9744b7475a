import math
import os
import re
import selectors
import subprocess
import time
from pathlib import Path

import numpy as np

from mahlok.trimsearch import FULL_SCALE, NUMBER

ROOT = Path(__file__).resolve().parents[1]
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


class SimulationError(RuntimeError):
    pass


# DECK TEXT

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


def range_source(rng):
    """The rng pin's source through 1 kOhm, at VDD for the second range."""
    return f"Vrng rng_src 0 {{{rng}*vdd}}\nRrng rng_src rng 1k"


def range_command(rng, vdd):
    return f"alter vrng dc={vdd * rng:g}"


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


# SETTINGS FROM SIGNOFF

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; signoff runs this bench")
    return value


def range_setting():
    """The range that a row asks for: SIGNOFF_RNG is set only for rows that name rng, and its absence means 0."""
    value = os.environ.get("SIGNOFF_RNG")
    if value is None:
        return 0
    try:
        number = float(value)
    except ValueError:
        number = None
    if number not in (0.0, 1.0):
        raise SimulationError(f"SIGNOFF_RNG is {value!r}; the range is 0 (10 kOhm) or 1 (2.5 kOhm)")
    return int(number)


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


