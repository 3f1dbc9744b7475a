import sys

import numpy as np
import pytest

from mahlok import modelbench, ngspice, trim
from mahlok.ngspice import Session, SimulationError
from mahlok.trim import Bench
from mahlok.trimsearch import TrimResult, Verification

FAKE_NGSPICE = r"""
import sys
reply = sys.argv[1].replace("|", "\n")
for line in sys.stdin:
    command = line.strip()
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "print offset":
        print(reply, flush=True)
    elif command == "quit":
        sys.exit(int(sys.argv[2]) if len(sys.argv) > 2 else 0)
"""

OP_BLOCK = """alter vt0 dc=1.2
ngspice 147 -> alter vt1 dc=0
ngspice 152 -> destroy all
ngspice 153 -> op
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
ngspice 154 -> let offset = v(outp)-v(outn)
ngspice 155 -> print offset
offset = -1.910027194e-04
ngspice 156 -> echo @block3
@block3
"""

QUIET_STDERR = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Warning: singular matrix:  check nodes n.xdut.xbias.xrb3.nr1#i2 and xdut.xbias.vr2
OSDI(debug) n.xdut.xbias.xrt2.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
"""


def fake_session(tmp_path, reply, exit_code=0, seconds=10):
    command = [sys.executable, "-c", FAKE_NGSPICE, reply, str(exit_code)]
    return Session(tmp_path / "trim.sp", tmp_path / "trim.log", command=command, seconds=seconds)


def sweep_text(temps, values):
    return "".join(f"{temp:.10e} {value:.10e} \n" for temp, value in zip(temps, values))


# CODE TO BITS

@pytest.mark.parametrize("code", range(-31, 32))
def test_code_bits_every_code(code):
    bits = ngspice.code_bits(code)
    magnitude = sum(bit << place for place, bit in enumerate(bits[:5]))

    assert len(bits) == 6 and set(bits) <= {0, 1}
    assert magnitude == abs(code)
    assert bits[5] == (code < 0)
    assert (-magnitude if bits[5] else magnitude) == code


@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0, 0, 0)),
    (1, (1, 0, 0, 0, 0, 0)),
    (-1, (1, 0, 0, 0, 0, 1)),
    (16, (0, 0, 0, 0, 1, 0)),
    (-22, (0, 1, 1, 0, 1, 1)),
    (31, (1, 1, 1, 1, 1, 0)),
    (-31, (1, 1, 1, 1, 1, 1)),
])
def test_code_bits_examples(code, bits):
    assert ngspice.code_bits(code) == bits


@pytest.mark.parametrize("code", [32, -32, 1.0, True, "3", None])
def test_code_bits_rejects(code):
    with pytest.raises(ValueError, match="trim code"):
        ngspice.code_bits(code)


def test_bit_commands_drive_pins_to_rail():
    assert ngspice.bit_commands(-5, 1.08) == [
        "alter vt0 dc=1.08", "alter vt1 dc=0", "alter vt2 dc=1.08",
        "alter vt3 dc=0", "alter vt4 dc=0", "alter vt5 dc=1.08"]


# SPAN

def test_span_is_shift_from_code_zero():
    assert trim.trim_span({0: -2.0, 31: 50.0, -31: -58.0}) == pytest.approx(52.0)
    assert trim.trim_span({0: 3.0, 31: 50.0, -31: -40.0}) == pytest.approx(43.0)


# PARSING

def test_parse_value_from_op_block():
    assert ngspice.parse_value(OP_BLOCK, "offset") == pytest.approx(-1.910027194e-04)


@pytest.mark.parametrize("text, message", [
    ("ngspice 155 -> print offset\n@block3\n", "found 0"),
    ("offset = 1e-3\noffset = 2e-3\n", "found 2"),
    ("offset = nan\n", "not a number"),
    ("offset = 1.2e-0x\n", "not a number"),
    ("offset = inf\n", "not a number"),
    ("offset = \n", "not a number"),
])
def test_parse_value_rejects(text, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.parse_value(text, "offset")


def test_failures_pass_normal_output():
    assert ngspice.failures(OP_BLOCK, ["alter vt0 dc=1.2", "op"]) == []
    assert ngspice.failures(QUIET_STDERR) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut.xcore.xcmfb outp outn mahlok_cmfb",
    'Too many parameters for subcircuit type "sg13_lv_pmos" (instance: xxdut.xcore.xota.xmt)',
    "op simulation(s) aborted",
    "Warning from checkvalid: vector outp is not available or has zero length.",
    "Error on line 12 :",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "ngspice 12 -> Error: no such vector outp",
])
def test_failures_find_errors(line):
    assert ngspice.failures(f"{OP_BLOCK}{line}\n") == [line.split("-> ")[-1]]


def test_sweep_parsed():
    offsets = np.linspace(-2e-4, 1e-4, len(trim.SWEEP_TEMPS))
    temps, values = trim.parse_sweep(sweep_text(trim.SWEEP_TEMPS, offsets))

    assert len(temps) == 34 and temps[0] == -40 and temps[-1] == 125
    assert values == pytest.approx(offsets)


@pytest.mark.parametrize("text, message", [
    ("", "0 points"),
    (sweep_text(trim.SWEEP_TEMPS[:-1], np.zeros(33)), "33 points"),
    (sweep_text(trim.SWEEP_TEMPS + 1, np.zeros(34)), "34 points"),
    (sweep_text(trim.SWEEP_TEMPS, np.zeros(34)) + "1.3e+02 4.2e-05 extra\n", "line 35"),
    ("-4.0e+01 nan\n", "line 1"),
    (sweep_text(trim.SWEEP_TEMPS[:-1], np.zeros(33)) + "1.25e+02 1.0e+400\n", "not finite"),
])
def test_sweep_rejects(text, message):
    with pytest.raises(SimulationError, match=message):
        trim.parse_sweep(text)


# SESSION AGAINST A STAND-IN PROCESS

def test_offset_read_in_mv(tmp_path):
    with fake_session(tmp_path, "offset = 1.5e-3") as session:
        assert Bench(session, 1.2, tmp_path).offset_mv(3) == pytest.approx(1.5)
        session.close()

    sent = (tmp_path / "trim.log").read_text()
    assert "> alter vt1 dc=1.2\n> alter vt2 dc=0\n" in sent
    assert "> destroy all\n> op\n" in sent


@pytest.mark.parametrize("reply, message", [
    ("", "found 0"),
    ("offset = 1.5e-3x", "not a number"),
    ("Error: no convergence in op|offset = 1e-3", "Error: no convergence"),
    ("op simulation(s) aborted", "aborted"),
])
def test_failed_or_garbled_output_raises(tmp_path, reply, message):
    with fake_session(tmp_path, reply) as session:
        with pytest.raises(SimulationError, match=message):
            Bench(session, 1.2, tmp_path).offset_mv(0)


def test_early_exit_raises(tmp_path):
    command = [sys.executable, "-c", "import sys; sys.exit(3)"]
    with Session(tmp_path / "trim.sp", tmp_path / "trim.log", command=command) as session:
        with pytest.raises(SimulationError, match="stopped"):
            session.run(["op"])


def test_time_out_raises(tmp_path):
    command = [sys.executable, "-c", "import time; time.sleep(60)"]
    with Session(tmp_path / "trim.sp", tmp_path / "trim.log", command=command, seconds=1) as session:
        with pytest.raises(SimulationError, match="within 1 s"):
            session.run(["op"])


def test_exit_code_on_quit_raises(tmp_path):
    with fake_session(tmp_path, "offset = 0", exit_code=2) as session:
        session.run(["set num_threads=1"])
        with pytest.raises(SimulationError, match="exit code 2"):
            session.close()


def test_missing_sweep_file_raises(tmp_path):
    with fake_session(tmp_path, "offset = 0") as session:
        with pytest.raises(SimulationError, match="wrote no"):
            Bench(session, 1.2, tmp_path).sweep_mv(0)


# SESSION AGAINST NGSPICE

def divider_deck(tmp_path, extra=""):
    deck = tmp_path / "divider.sp"
    deck.write_text(f"Divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n{extra}.end\n")
    return deck


def test_ngspice_session(tmp_path):
    with Session(divider_deck(tmp_path), tmp_path / "divider.log") as session:
        session.run(["set num_threads=1"])
        text = session.run(["destroy all", "op", "let offset = v(b)", "print offset"])
        assert ngspice.parse_value(text, "offset") == pytest.approx(0.75)

        session.run(["alter v1 dc=2", "destroy all", "dc temp -40 125 5", f"wrdata {tmp_path / 'sweep.txt'} v(b)"])
        temps, values = trim.parse_sweep((tmp_path / "sweep.txt").read_text())
        assert values == pytest.approx(np.full(34, 1.5))

        with pytest.raises(SimulationError, match="not available"):
            session.run(["destroy all", "print v(nowhere)"])
        session.close()


def test_ngspice_bad_deck_raises(tmp_path):
    deck = divider_deck(tmp_path, f'.include "{tmp_path}/absent.spice"\n')
    with Session(deck, tmp_path / "divider.log") as session:
        with pytest.raises(SimulationError, match="ngspice"):
            session.run(["set num_threads=1"])
            session.run(["op", "print v(b)"])


# COMMAND

def run_main(monkeypatch, capsys, result, check):
    monkeypatch.delenv("SIGNOFF_RNG", raising=False)
    ends = {0: -1.0, 31: 53.0, -31: -56.0}
    offsets = np.linspace(-0.4, 0.2, 34)
    monkeypatch.setattr(trim, "measure", lambda rng=0: (ends, result, check, trim.SWEEP_TEMPS, offsets))
    assert trim.main() == 0
    return capsys.readouterr().out.splitlines()


def test_main_prints_figures(monkeypatch, capsys):
    result = TrimResult(1, 0.7, True, [(0, -1.0), (-31, -56.0), (31, 53.0), (1, 0.7)])
    check = Verification(1, -1.0, 0.7, 1.758, 0.04, "pass", "", [(0, -1.0), (1, 0.7), (2, 2.5)])
    lines = run_main(monkeypatch, capsys, result, check)

    figures = [line for line in lines if not line.startswith("#")]
    assert figures == ["span_mv = 54.0000", "trim_code = 1", "offset_mv = 0.4000",
                       "dark_mv = -1.0000", "residue_mv = 0.7000", "trim_verified = 1"]
    assert "# search at 27 C: 0 -> -1.000 mV, -31 -> -56.000 mV, 31 -> 53.000 mV, 1 -> 0.700 mV" in lines
    assert "# verification at 27 C: 0 -> -1.000 mV, 1 -> 0.700 mV, 2 -> 2.500 mV" in lines
    assert "# nominal step 1.758 mV, step error 0.040 mV, residue limit 0.919 mV" in lines
    assert not any("out of range" in line or "failed" in line for line in lines)


def test_main_notes_trim_out_of_range(monkeypatch, capsys):
    result = TrimResult(31, 4.0, False, [(0, 60.0), (-31, 115.0), (31, 4.0)])
    check = Verification(31, 60.0, 4.0, 1.79, 0.01, "fail", "code 31 is at full scale", [(30, 5.8), (31, 4.0)])
    lines = run_main(monkeypatch, capsys, result, check)

    assert "# trim out of range: code 31 leaves 4.000 mV at 27 C" in lines
    assert "# verification failed: code 31 is at full scale" in lines
    assert "trim_code = 31" in lines and "offset_mv = 0.4000" in lines
    assert "dark_mv = 60.0000" in lines and "residue_mv = 4.0000" in lines
    assert "trim_verified = 0" in lines


def test_main_fails_without_settings(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)

    assert trim.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER is not set" in captured.err


def test_main_fails_on_missing_header(monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    assert trim.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "header.spice does not exist" in captured.err


# BLOCK SOURCES

def write_inputs(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return header, netlist


def test_deck_takes_every_block_from_its_schematic_when_the_netlist_has_none(tmp_path):
    header, netlist = write_inputs(tmp_path, "* no cells\n")

    text = trim.deck_text(header, netlist)
    for schematic in ("ota", "feedback", "cmfb", "antilock", "mahlok_core", "bias", "trimdac"):
        assert f'.include "{trim.ROOT}/spice/{schematic}.spice"' in text
    assert f'.include "{netlist.resolve()}"' in text


def test_deck_leaves_out_the_schematic_of_a_block_in_the_netlist(tmp_path):
    header, netlist = write_inputs(tmp_path, "* extracted\n.SUBCKT mahlok_core gp gn sp sn\n.ENDS\n")

    text = trim.deck_text(header, netlist)
    assert "spice/mahlok_core.spice" not in text
    assert f'.include "{trim.ROOT}/spice/bias.spice"' in text
    assert f'.include "{trim.ROOT}/spice/trimdac.spice"' in text
    assert "spice/mahlok.spice" in text


def test_deck_does_not_take_a_longer_name_for_the_block(tmp_path):
    header, netlist = write_inputs(tmp_path, ".subckt mahlok_core_schematic a b\n.ends\n")

    assert f'.include "{trim.ROOT}/spice/mahlok_core.spice"' in trim.deck_text(header, netlist)


def test_deck_fails_on_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(trim.SimulationError, match="cells.spice does not exist"):
        trim.deck_text(header, tmp_path / "cells.spice")


# RANGE

@pytest.mark.parametrize("value, rng", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_range_setting(monkeypatch, value, rng):
    if value is None:
        monkeypatch.delenv("SIGNOFF_RNG", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RNG", value)
    assert ngspice.range_setting() == rng


@pytest.mark.parametrize("value", ["2", "0.5", "-1", "high", ""])
def test_range_setting_refuses_other_values(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_RNG", value)
    with pytest.raises(SimulationError, match="the range is 0"):
        ngspice.range_setting()


@pytest.mark.parametrize("command", [trim.main, modelbench.main])
def test_benches_fail_on_a_range_other_than_0_or_1(monkeypatch, capsys, tmp_path, command):
    monkeypatch.setenv("SIGNOFF_RNG", "2")
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", tmp_path), ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    assert command() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_RNG is '2'" in captured.err


def test_main_keeps_the_main_range_code_in_the_second(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RNG", "1")
    asked = []
    ends = {0: -1.0, 31: 53.0, -31: -56.0}
    result = TrimResult(0, -1.0, True, [(0, -1.0)])
    check = Verification(0, -1.0, -1.0, 1.758, 0.04, "pass", "", [(0, -1.0)])
    monkeypatch.setattr(trim, "measure", lambda rng=0: asked.append(rng) or (ends, result, check, trim.SWEEP_TEMPS,
                                                                             np.linspace(-0.4, 0.2, 34)))
    assert trim.main() == 0
    assert asked == [1]
    assert "# offset over temperature in the second range, with the code trimmed in the main range" in \
        capsys.readouterr().out.splitlines()
