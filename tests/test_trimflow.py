import subprocess
import sys
from pathlib import Path

import pytest

from mahlok import trim
from mahlok.trimsearch import OffsetsError, OffsetsFile, TrimResult, read_offsets, trim_part, verify

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trim"


def linear(dark, step):
    return lambda code: dark + step * code


def searched(code, part, lo=-31, hi=31):
    return TrimResult(code, part(code), True, [(0, part(0)), (lo, part(lo)), (hi, part(hi)), (code, part(code))])


def write(tmp_path, text):
    path = tmp_path / "part.txt"
    path.write_text(text)
    return path


# CASES FROM FILES

@pytest.mark.parametrize("name, code, verdict, residue, step, step_error", [
    ("in_range.txt", 7, "pass", 0.07, 54.37 / 62, 0.89 - 54.37 / 62),
    ("rising.txt", -11, "pass", -0.05, 54.52 / 62, 0.89 - 54.52 / 62),
    ("full_scale_crossed.txt", 31, "pass", -0.18, 55.49 / 62, 55.49 / 62 - 0.89),
    ("carry_step_back.txt", 15, "pass", -0.17, 52.28 / 62, 0.56 + 52.28 / 62),
    ("beyond_positive.txt", 31, "fail", 3.92, 54.71 / 62, 0.89 - 54.71 / 62),
    ("beyond_negative.txt", -31, "fail", -2.92, 54.73 / 62, 54.73 / 62 - 0.88),
])
def test_case(name, code, verdict, residue, step, step_error):
    result, check = trim_part(OffsetsFile(CASES / name))

    assert result.code == check.code == code
    assert check.verdict == verdict
    assert check.residue == pytest.approx(residue, abs=1e-9)
    assert check.step == pytest.approx(step, abs=1e-9)
    assert check.step_error == pytest.approx(step_error, abs=1e-9)


def test_in_range_verifies_both_neighbours():
    result, check = trim_part(OffsetsFile(CASES / "in_range.txt"))

    assert [code for code, _ in result.evaluations] == [0, -31, 31, 7, 8, 6]
    assert check.evaluations == [(6, 0.96), (7, 0.07), (8, -0.82)]
    assert check.dark == 6.23
    assert check.reason == ""


def test_sign_orders_pick_opposite_codes():
    falling = trim_part(OffsetsFile(CASES / "in_range.txt"))[1]
    rising = trim_part(OffsetsFile(CASES / "rising.txt"))[1]

    assert falling.dark > 0 and rising.dark > 0
    assert falling.code > 0 > rising.code


def test_full_scale_has_one_neighbour():
    assert trim_part(OffsetsFile(CASES / "beyond_positive.txt"))[1].evaluations == [(30, 4.81), (31, 3.92)]
    assert trim_part(OffsetsFile(CASES / "beyond_negative.txt"))[1].evaluations == [(-31, -2.92), (-30, -3.80)]


@pytest.mark.parametrize("name, code, residue", [
    ("beyond_positive.txt", 31, "+3.920"),
    ("beyond_negative.txt", -31, "-2.920"),
])
def test_beyond_span_fails_at_full_scale(name, code, residue):
    check = trim_part(OffsetsFile(CASES / name))[1]

    assert f"code {code} is at full scale and leaves {residue} mV on the dark offset's side" in check.reason
    assert f"the residue of {residue} mV exceeds" in check.reason


def test_step_back_counts_against_the_nominal_step():
    check = trim_part(OffsetsFile(CASES / "carry_step_back.txt"))[1]

    assert check.evaluations == [(14, 0.72), (15, -0.17), (16, 0.39)]
    assert check.limit == pytest.approx(52.28 / 124 + 0.56 + 52.28 / 62)


def test_missing_code_raises():
    with pytest.raises(OffsetsError, match="missing_code.txt holds no offset at code 7"):
        trim_part(OffsetsFile(CASES / "missing_code.txt"))


def test_garbled_file_raises():
    with pytest.raises(OffsetsError, match="line 7 is not a code and an offset: '6 0.96 7 0.07'"):
        OffsetsFile(CASES / "garbled.txt")


# VERIFICATION RULES

def test_residue_within_half_step_passes():
    part = linear(0.40, -0.88)
    check = verify(part, searched(0, part))

    assert check.verdict == "pass"
    assert check.step == pytest.approx(0.88)
    assert check.step_error == pytest.approx(0.0, abs=1e-12)
    assert check.limit == pytest.approx(0.44)


@pytest.mark.parametrize("drift, verdict", [(0.35, "pass"), (0.45, "fail")])
def test_offset_moved_since_the_search(drift, verdict):
    part = linear(6.21, -0.88)
    result = searched(7, part)

    check = verify(lambda code: part(code) + drift, result)

    assert result.offset == pytest.approx(0.05)
    assert check.residue == pytest.approx(0.05 + drift)
    assert check.step_error == pytest.approx(0.0, abs=1e-12)
    assert check.verdict == verdict
    if verdict == "fail":
        assert check.reason == (f"the residue of +{0.05 + drift:.3f} mV exceeds 0.440 mV, half the 0.880 mV step "
                                "plus 0.000 mV of step error")


@pytest.mark.parametrize("wide", [-1, 1])
def test_wide_step_on_either_side(wide):
    def part(code):
        return 0.3 - 0.9 * code - (0.25 * wide if code * wide > 0 else 0.0)

    check = verify(part, searched(0, part))

    assert check.step == pytest.approx((part(-31) - part(31)) / 62)
    assert check.step_error == pytest.approx(1.15 - check.step)


def test_full_scale_passes_only_when_crossed():
    part = linear(27.3, -0.89)
    check = verify(part, searched(31, part))

    assert check.residue == pytest.approx(-0.29)
    assert check.verdict == "pass"

    part = linear(27.7, -0.89)
    check = verify(part, searched(31, part))

    assert check.residue == pytest.approx(0.11)
    assert check.verdict == "fail"
    assert check.reason == "code 31 is at full scale and leaves +0.110 mV on the dark offset's side"


def test_dac_that_does_not_move_fails():
    def part(code):
        return 2.0

    check = verify(part, searched(31, part))

    assert check.verdict == "fail"
    assert "the DAC does not move it" in check.reason


def test_verify_needs_the_full_scale_ends():
    with pytest.raises(ValueError, match="no offset at code 31"):
        verify(linear(1.0, 0.9), TrimResult(-1, 0.1, True, [(0, 1.0), (-31, -26.9), (-1, 0.1)]))


def test_verification_measures_again():
    calls = []

    def part(code):
        calls.append(code)
        return 6.21 - 0.88 * code

    trim_part(part)

    assert calls == [0, -31, 31, 7, 8, 6, 6, 7, 8]


# OFFSETS FILE

def test_reader_takes_comments_and_repeats(tmp_path):
    path = write(tmp_path, "# part 12\n\n 0  1.5  # dark\n+3 -1.25\n-31 2e1\n3 -1.25\r\n")

    assert read_offsets(path) == {0: 1.5, 3: -1.25, -31: 20.0}


@pytest.mark.parametrize("text, message", [
    ("", "holds no offsets"),
    ("# code offset_mv\n\n", "holds no offsets"),
    ("0\n", "line 1 is not a code and an offset"),
    ("0 1.5 mV\n", "line 1 is not a code and an offset"),
    ("0 1.5\n1, 0.6\n", "line 2 is not a code and an offset"),
    ("zero 1.5\n", "line 1 is not a code and an offset"),
    ("0 O.5\n", "line 1 is not a code and an offset"),
    ("7.0 0.5\n", "the code 7.0 is not an integer"),
    ("1e1 0.5\n", "the code 1e1 is not an integer"),
    ("32 0.5\n", "the code 32 is outside -31..31"),
    ("0 1.0\n-32 0.5\n", "line 2: the code -32 is outside -31..31"),
    ("0 nan\n", "the offset nan is not finite"),
    ("0 -inf\n", "the offset -inf is not finite"),
    ("0 1e999\n", "the offset 1e999 is not finite"),
    ("5 0.5\n0 1.0\n5 0.6\n", "line 3: code 5 is listed again with 0.6 mV after 0.5 mV"),
])
def test_reader_rejects(tmp_path, text, message):
    with pytest.raises(OffsetsError, match=message):
        read_offsets(write(tmp_path, text))


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(OffsetsError, match="absent.txt does not exist"):
        read_offsets(tmp_path / "absent.txt")


def test_reader_rejects_a_folder(tmp_path):
    with pytest.raises(OffsetsError, match="can't be read"):
        read_offsets(tmp_path)


def test_code_not_in_file_raises(tmp_path):
    part = OffsetsFile(write(tmp_path, "0 1.0\n"))

    assert part(0) == 1.0
    with pytest.raises(OffsetsError, match="holds no offset at code -31"):
        part(-31)


# COMMAND LINE

@pytest.mark.parametrize("name, status, figures", [
    ("in_range.txt", 0, ["trim_code = 7", "residue_mv = 0.0700", "step_mv = 0.8769", "step_error_mv = 0.0131",
                         "verdict = pass"]),
    ("rising.txt", 0, ["trim_code = -11", "residue_mv = -0.0500", "step_mv = 0.8794", "step_error_mv = 0.0106",
                       "verdict = pass"]),
    ("beyond_negative.txt", 1, ["trim_code = -31", "residue_mv = -2.9200", "step_mv = 0.8827",
                                "step_error_mv = 0.0027", "verdict = fail",
                                "reason = code -31 is at full scale and leaves -2.920 mV on the dark offset's side; "
                                "the residue of -2.920 mV exceeds 0.444 mV, half the 0.883 mV step plus 0.003 mV "
                                "of step error"]),
])
def test_command_prints_verdict(capsys, name, status, figures):
    assert trim.main(["--offsets", str(CASES / name)]) == status

    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if not line.startswith("#")] == figures
    assert lines[0].startswith("# search: 0 -> ")


@pytest.mark.parametrize("name, message", [
    ("missing_code.txt", "holds no offset at code 7"),
    ("garbled.txt", "line 7 is not a code and an offset"),
    ("absent.txt", "absent.txt does not exist"),
])
def test_command_rejects_input(capsys, name, message):
    assert trim.main(["--offsets", str(CASES / name)]) == 2

    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("name, status", [
    ("carry_step_back.txt", 0),
    ("beyond_positive.txt", 1),
    ("garbled.txt", 2),
])
def test_module_exit_status(name, status):
    ran = subprocess.run([sys.executable, "-m", "mahlok.trim", "--offsets", str(CASES / name)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)

    assert ran.returncode == status
    assert ("verdict = pass" in ran.stdout, "verdict = fail" in ran.stdout) == (status == 0, status == 1)


def test_command_rejects_unknown_option(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--offset-file", "x"])

    assert stop.value.code == 2
