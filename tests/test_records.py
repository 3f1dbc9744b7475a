import numpy as np
import pytest

from mahlok import records
from mahlok.model import Network
from mahlok.ngspice import SimulationError

NETWORK = Network(Rf=5e3, Cf=1.5e-12, C_sh=0.0, C_dac=0.0, C_pd=1e-12, R_pd=1e30, C_L=0.5e-12)


def test_code_currents_from_bit_weights():
    row = np.array([0, 0, 0, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 0.0, 0.0, 0.0, 0.0])
    codes, currents = records.synthetic_currents(row, {-40: 1.0, 27: 1.0, 125: 1.0})
    assert np.allclose(currents[27], codes * 1e-9)


def test_code_currents_scale_and_offset_with_temperature():
    row = np.array([0, 0, 0, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 0.5e-9, 0.0, 0.1e-9, 20e-9])
    codes, currents = records.synthetic_currents(row, {-40: 1.1, 27: 1.0, 125: 0.9})
    index = {code: place for place, code in enumerate(codes)}
    assert currents[27][index[0]] == pytest.approx(0.1e-9)
    assert currents[27][index[5]] == pytest.approx(0.1e-9 + 5.5e-9)
    assert currents[27][index[-5]] == pytest.approx(0.1e-9 - 4.5e-9)
    assert currents[125][index[31]] == pytest.approx(20e-9 + 31.5e-9 * 0.9)
    assert currents[-40][index[-31]] == pytest.approx(-30.5e-9 * 1.1)


@pytest.mark.parametrize("V_os, code", [(2.6e-3, -3), (-2.6e-3, 3)])
def test_trim_of_a_model_part_in_both_directions(V_os, code):
    codes = np.arange(-31, 32)
    step = 0.9e-3 / NETWORK.Rf  # 0.9 mV at the output a code
    currents = {temp: codes * step for temp in records.TEMPS}
    networks = {temp: NETWORK for temp in records.TEMPS}
    check, offsets = records.trimmed_offsets({temp: V_os for temp in records.TEMPS}, 1e9, codes, currents, networks)
    assert check.code == code
    assert check.verdict == "pass"
    assert offsets[27] == pytest.approx((V_os + code * 0.9e-3) * 1e3, rel=1e-6)


def test_sample_folders_in_numeric_order(tmp_path):
    for number in (1, 2, 10, 3, 4, 5, 6, 7, 8, 9):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "tt").mkdir()
    names = [path.name for path in records.sample_folders(tmp_path, "tt")]
    assert names == [f"tt_sample_{number}" for number in range(1, 11)]


def test_sample_folders_fail_on_a_gap_or_none(tmp_path):
    with pytest.raises(SimulationError, match="no tt_sample_N"):
        records.sample_folders(tmp_path, "tt")
    for number in (1, 3):
        (tmp_path / f"tt_sample_{number}").mkdir()
    with pytest.raises(SimulationError, match="are not 1 to 2"):
        records.sample_folders(tmp_path, "tt")


def test_printed_figure(tmp_path):
    (tmp_path / "command.log").write_text("# search at 27 C: 0 -> 1.0 mV\noffset_mv = 0.4131\ntrim_code = -1\n")
    assert records.printed(tmp_path, "offset_mv") == pytest.approx(0.4131)
    assert records.printed(tmp_path, "trim_code") == -1


@pytest.mark.parametrize("text", ["trim_code = 1\n", "offset_mv = 0.4\noffset_mv = 0.5\n", "offset_mv = nan\n",
                                  "offset_mv = 0.4 mV\n"])
def test_printed_figure_missing_or_garbled(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(SimulationError, match="offset_mv"):
        records.printed(tmp_path, "offset_mv")


def test_single_folder_takes_the_main_range(tmp_path):
    for name in ("tt_temp_125.0", "tt_rng_1_temp_125.0"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "ota.log").write_text("")
    assert records.single_folder(tmp_path).name == "tt_temp_125.0"

    (tmp_path / "tt_temp_27.0").mkdir()
    (tmp_path / "tt_temp_27.0" / "ota.log").write_text("")
    with pytest.raises(SimulationError, match="exactly one run folder, not 2"):
        records.single_folder(tmp_path)
