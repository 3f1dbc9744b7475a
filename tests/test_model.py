import math
from dataclasses import replace

import numpy as np
import pytest

from mahlok import blocks, model
from mahlok.model import Network, Ota
from mahlok.ngspice import SimulationError

NETWORK = Network(Rf=5e3, Cf=1.5e-12, C_sh=5e-15, C_dac=10e-15, C_pd=1e-12, R_pd=10e6, C_L=0.5e-12)
OTA = Ota(gm1=0.82e-3, g1=35e-6, C1=190e-15, Cgd1=100e-15, C_g=290e-15, gm2=4.4e-3, g2=290e-6, C2=140e-15,
          Cc=1.76e-12, Rz=700.0)


def integrator(gm1, Cc):
    """A two-stage OTA that is a pure integrator gm1/(s Cc): a stiff second stage, its zero cancelled."""
    gm2 = 1e3
    return Ota(gm1=gm1, g1=1e-15, C1=0.0, Cgd1=0.0, C_g=0.0, gm2=gm2, g2=1e-15, C2=0.0, Cc=Cc, Rz=1 / gm2)


def ideal_network(Rf, Cf, C_in):
    return Network(Rf=Rf, Cf=Cf, C_sh=0.0, C_dac=0.0, C_pd=C_in / 2, R_pd=1e30, C_L=0.0)


def second_order_bandwidth(Rf, Cf, C_in, w_u):
    """-3 dB of 2 Rf w_u / (s^2 Rf (C_in + Cf) + s (1 + w_u Rf Cf) + w_u)."""
    w0 = math.sqrt(w_u / (Rf * (C_in + Cf)))
    q = 1 / (w0 * (1 + w_u * Rf * Cf) / w_u)
    a = 1 - 1 / (2 * q * q)
    return w0 * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


# BANDWIDTH OF A TWO-POLE LOOP WITH A FEEDBACK ZERO

@pytest.mark.parametrize("Cf, C_in, f_u", [(1.5e-12, 2.3e-12, 75e6), (0.5e-12, 3e-12, 200e6), (2e-12, 1e-12, 40e6)])
def test_bandwidth_matches_the_second_order_closed_form(Cf, C_in, f_u):
    Rf, Cc = 5e3, 1.76e-12
    ota = integrator(2 * math.pi * f_u * Cc, Cc)
    expected = second_order_bandwidth(Rf, Cf, C_in, 2 * math.pi * f_u)
    assert model.bandwidth(ota, ideal_network(Rf, Cf, C_in)) == pytest.approx(expected, rel=2e-3)
    assert model.dc_transimpedance(ota, ideal_network(Rf, Cf, C_in)) == pytest.approx(2 * Rf, rel=1e-3)


def test_bandwidth_sees_a_factor_of_two_and_a_swapped_pole_and_zero():
    Rf, Cf, C_in, Cc = 5e3, 1.5e-12, 2.3e-12, 1.76e-12
    ota = integrator(2 * math.pi * 75e6 * Cc, Cc)
    right = second_order_bandwidth(Rf, Cf, C_in, 2 * math.pi * 75e6)
    for wrong in (second_order_bandwidth(Rf, Cf, C_in, 2 * math.pi * 150e6),
                  second_order_bandwidth(Rf, 2 * Cf, C_in, 2 * math.pi * 75e6),
                  second_order_bandwidth(Rf, C_in, Cf, 2 * math.pi * 75e6)):
        assert abs(wrong / right - 1) > 10 * 2e-3
    assert model.bandwidth(ota, ideal_network(Rf, C_in, Cf)) != pytest.approx(right, rel=10 * 2e-3)


def test_transimpedance_follows_the_closed_form_in_frequency():
    Rf, Cf, C_in, Cc, w_u = 5e3, 1.5e-12, 2.3e-12, 1.76e-12, 2 * math.pi * 75e6
    f = np.array([1e3, 1e6, 10e6, 30e6, 100e6])
    s = 2j * np.pi * f
    expected = 2 * w_u * Rf / (s * s * Rf * (C_in + Cf) + s * (1 + w_u * Rf * Cf) + w_u)
    got = model.transimpedance(f, integrator(w_u * Cc, Cc), ideal_network(Rf, Cf, C_in))
    assert np.allclose(got, expected, rtol=2e-3)


def test_loop_gain_of_the_integrator_is_its_gain_times_the_feedback_fraction():
    Rf, Cf, C_in, Cc, w_u = 5e3, 1.5e-12, 2.3e-12, 1.76e-12, 2 * math.pi * 75e6
    f = np.array([1e5, 10e6, 100e6])
    s = 2j * np.pi * f
    Yf = 1 / Rf + s * Cf
    expected = (w_u / s) * Yf / (Yf + s * C_in)
    got = model.loop_gain(f, integrator(w_u * Cc, Cc), ideal_network(Rf, Cf, C_in))
    assert np.allclose(got, expected, rtol=2e-3)


def test_phase_margin_of_the_integrator_loop():
    Rf, Cf, C_in, Cc, w_u = 5e3, 1.5e-12, 2.3e-12, 1.76e-12, 2 * math.pi * 75e6
    f = np.logspace(3, 10, 7001)
    s = 2j * np.pi * f
    Yf = 1 / Rf + s * Cf
    gain = (w_u / s) * Yf / (Yf + s * C_in)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    expected = 180 + math.degrees(np.angle(gain[k]))
    got = model.phase_margin(integrator(w_u * Cc, Cc), ideal_network(Rf, Cf, C_in))
    assert got == pytest.approx(expected, abs=0.2)
    assert 60 < got < 90


def test_bandwidth_fails_when_the_response_never_falls():
    ota = integrator(1.0, 1e-12)
    with pytest.raises(ValueError, match="stays above"):
        model.bandwidth(ota, ideal_network(5e3, 1e-18, 1e-18), f_high=1e6)


def test_textbook_figures():
    assert model.unity_gain_frequency(OTA) == pytest.approx(0.82e-3 / (2 * math.pi * 1.76e-12))
    assert model.feedback_zero(NETWORK) == pytest.approx(1 / (2 * math.pi * 5e3 * 1.5e-12))
    assert model.miller_zero(OTA) < 0  # Rz above 1/gm2 puts it in the left half plane


# NOISE

def test_noise_integral_of_a_flat_density():
    f = np.logspace(3, 7, 201)
    assert model.integrated_noise(f, np.full(f.shape, 2e-12)) == pytest.approx(2e-12 * math.sqrt(1e7 - 1e3), rel=1e-9)


def test_noise_of_the_feedback_resistors_alone():
    f = np.logspace(3, 7, 201)
    quiet = np.zeros(f.shape)
    density = model.input_noise_density(f, OTA, replace(NETWORK, R_pd=1e30), 27.0, quiet, quiet)
    # two resistors of 5 kOhm, each at one summing node, count half each: sqrt(2 k T / Rf)
    expected = math.sqrt(2 * model.K_BOLTZMANN * 300.15 / 5e3) * math.sqrt(1e7 - 1e3)
    assert model.integrated_noise(f, density) == pytest.approx(expected, rel=1e-6)
    assert expected * 1e9 == pytest.approx(4.07, abs=0.01)


def test_noise_of_the_dac_counts_half_at_the_input():
    f = np.logspace(3, 7, 11)
    network = replace(NETWORK, R_pd=1e30, Rf=1e30)
    density = model.input_noise_density(f, OTA, network, 27.0, np.zeros(f.shape), np.full(f.shape, 4e-12))
    assert np.allclose(density, 2e-12, rtol=1e-6)


def test_noise_of_the_ota_rises_with_the_summing_node():
    f = np.array([1e3, 1e7])
    network = replace(NETWORK, R_pd=1e30, Rf=1e30, Cf=0.0)
    density = model.input_noise_density(f, OTA, network, 27.0, np.full(f.shape, 10e-9), np.zeros(f.shape))
    C_sum = 2 * network.C_pd + OTA.C_g + network.C_dac + network.C_sh
    assert density == pytest.approx(5e-9 * 2 * np.pi * f * C_sum, rel=1e-3)


def test_noise_integral_rejects_a_bad_grid():
    with pytest.raises(ValueError):
        model.integrated_noise([1e3], [1e-12])
    with pytest.raises(ValueError):
        model.integrated_noise([1e3, 1e3], [1e-12, 1e-12])
    with pytest.raises(ValueError):
        model.integrated_noise([1e3, 1e4, 1e5], [1e-12, 1e-12])


# OFFSET AND TRIM

def test_offset_of_a_pair_with_a_known_mismatch():
    # 2 mV of threshold mismatch in the input pair, a gain of 1000 and the 10 MOhm shunt
    assert model.output_offset(2e-3, 1e3, 0.0, NETWORK) == pytest.approx(2e-3 * 1.001 * 1000 / 1001, rel=1e-9)
    # 100 nA more into the summing node of gp raises the output by Rf times it, and the other way round
    assert model.output_offset(0.0, 1e9, 100e-9, NETWORK) == pytest.approx(0.5e-3, rel=1e-6)
    assert model.output_offset(0.0, 1e9, -100e-9, NETWORK) == pytest.approx(-0.5e-3, rel=1e-6)


@pytest.mark.parametrize("offset, code, residue", [(4.0e-3, -5, -0.4e-3), (-4.0e-3, 5, 0.4e-3), (0.3e-3, 0, 0.3e-3),
                                                   (40e-3, -31, 40e-3 - 31 * 0.88e-3)])
def test_trim_residue(offset, code, residue):
    got_code, got_residue = model.trim_residue(offset, 0.88e-3)
    assert got_code == code
    assert got_residue == pytest.approx(residue, abs=1e-12)


# PARAMETERS FROM BLOCK RUNS

GRID = np.logspace(3, 9, 121)


def write_table(path, f, columns):
    lines = []
    for index, frequency in enumerate(f):
        words = [f"{frequency:.10e}"]
        for column in columns:
            value = complex(column[index])
            words += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" ".join(words) + " \n")
    path.write_text("".join(lines))


def write_ota_runs(folder, ota, C_L=0.5e-12):
    """The four AC runs and the noise run of the OTA deck, as the half circuit of ota gives them."""
    s = 2j * np.pi * GRID
    Yc = s * ota.Cc / (1 + s * ota.Rz * ota.Cc)
    Y1 = ota.g1 + s * ota.C1 + Yc
    Yo = ota.g2 + s * (ota.C2 + C_L) + Yc

    # open loop, gates at +-0.5 V
    v1 = np.empty(GRID.shape, dtype=complex)
    vo = np.empty(GRID.shape, dtype=complex)
    for index in range(len(GRID)):
        matrix = np.array([[Y1[index], -Yc[index]], [ota.gm2 - Yc[index], Yo[index]]])
        v1[index], vo[index] = np.linalg.solve(matrix, [-(ota.gm1 - s[index] * ota.Cgd1) * 0.5, 0])
    write_table(folder / "ota_open.txt", GRID, [2 * vo, 2 * v1])
    write_table(folder / "ota_input.txt", GRID, [-(ota.gm1 - s * ota.Cgd1) * 0.5, s * ota.C_g * 0.5])
    write_table(folder / "ota_output.txt", GRID, [2 * 0.5 / Yo])
    first = 0.5 / Y1
    write_table(folder / "ota_first.txt", GRID, [2 * first, -(ota.gm2 - Yc) * first])
    noise_f = np.logspace(3, 7, 201)
    (folder / "ota_noise.txt").write_text("".join(f"{x:.10e} {5e-9:.10e} \n" for x in noise_f))
    return "vos = 1e-3\nvos_m40 = 1.1e-3\nvos_t27 = 1.0e-3\nvos_t125 = 0.8e-3\n"


def test_ota_parameters_from_its_block_runs(tmp_path):
    text = write_ota_runs(tmp_path, OTA)
    run = blocks.ota_parameters(text, tmp_path)
    for name, expected in OTA.__dict__.items():
        assert getattr(run.ota, name) == pytest.approx(expected, rel=1e-3), name
    assert run.vos[27] == pytest.approx(1.0e-3 * (1 + 1 / run.gain))
    assert run.gain > 100


def test_ota_parameters_fail_on_a_missing_run(tmp_path):
    text = write_ota_runs(tmp_path, OTA)
    (tmp_path / "ota_first.txt").unlink()
    with pytest.raises(SimulationError, match="ota_first.txt was not written"):
        blocks.ota_parameters(text, tmp_path)


def test_ota_parameters_fail_on_a_garbled_run(tmp_path):
    text = write_ota_runs(tmp_path, OTA)
    path = tmp_path / "ota_output.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="ota_output.txt line 41"):
        blocks.ota_parameters(text, tmp_path)


def test_ota_parameters_fail_on_a_missing_offset(tmp_path):
    text = write_ota_runs(tmp_path, OTA).replace("vos_t125 = 0.8e-3\n", "")
    with pytest.raises(SimulationError, match="vos_t125"):
        blocks.ota_parameters(text, tmp_path)


def test_ota_parameters_fail_on_a_value_that_is_not_a_number(tmp_path):
    text = write_ota_runs(tmp_path, OTA).replace("vos_t27 = 1.0e-3", "vos_t27 = nan")
    with pytest.raises(SimulationError, match="not a number"):
        blocks.ota_parameters(text, tmp_path)


def test_ota_parameters_fail_on_a_negative_capacitance(tmp_path):
    text = write_ota_runs(tmp_path, replace(OTA, C2=-0.4e-12))
    with pytest.raises(SimulationError, match="C2"):
        blocks.ota_parameters(text, tmp_path)


def test_front_end_bandwidth_of_a_single_pole(tmp_path):
    f = np.logspace(4, 9, 501)
    zt = 1e4 / (1 + 1j * f / 20e6)
    write_table(tmp_path / "front_end_ac.txt", f, [zt])
    noise_f = np.logspace(3, 7, 201)
    (tmp_path / "front_end_noise.txt").write_text("".join(f"{x:.10e} {1e-12:.10e} \n" for x in noise_f))
    run = blocks.front_end_figures("dark = 1e-4\nfull_plus = 0.0275\nfull_minus = -0.027\n", tmp_path)
    assert run.bw == pytest.approx(20e6, rel=2e-3)
    assert run.zt == pytest.approx(1e4, rel=1e-6)


def test_front_end_figures_fail_without_a_fall(tmp_path):
    f = np.logspace(4, 9, 501)
    write_table(tmp_path / "front_end_ac.txt", f, [np.full(f.shape, 1e4)])
    with pytest.raises(SimulationError, match="stays above"):
        blocks.front_end_figures("dark = 0\nfull_plus = 0\nfull_minus = 0\n", tmp_path)


def write_feedback_runs(folder, Rf, Cf, C_sh, C_out):
    """The two AC runs of the feedback deck, each side's source at half a volt in antiphase."""
    s = 2j * np.pi * GRID
    Yf = 1 / Rf + s * Cf
    write_table(folder / "feedback_through.txt", GRID, [Yf * 0.5, -(Yf + s * C_out) * 0.5])
    write_table(folder / "feedback_shunt.txt", GRID, [-(Yf + s * C_sh) * 0.5])
    return "".join(f"rf_{name} = {Rf * scale:.6e}\n" for name, scale in (("m40", 0.97), ("t27", 1.0), ("t125", 1.02)))


@pytest.mark.parametrize("Rf", [5e3, 1.25e3])
def test_feedback_parameters_from_its_block_runs(tmp_path, Rf):
    text = write_feedback_runs(tmp_path, Rf, 1.5e-12, 40e-15, 150e-15)
    run = blocks.feedback_parameters(text, tmp_path)
    assert run.Rf == pytest.approx(Rf, rel=1e-3)
    assert run.Cf == pytest.approx(1.5e-12, rel=1e-3)
    assert run.C_sh == pytest.approx(40e-15, rel=1e-3)
    assert run.C_out == pytest.approx(150e-15, rel=1e-3)
    assert run.Rf_at[125] == pytest.approx(1.02 * Rf)


def test_feedback_parameters_fail_on_a_run_without_the_output_current(tmp_path):
    text = write_feedback_runs(tmp_path, 5e3, 1.5e-12, 40e-15, 150e-15)
    path = tmp_path / "feedback_through.txt"
    path.write_text("".join(" ".join(line.split()[:3]) + "\n" for line in path.read_text().splitlines()))
    with pytest.raises(SimulationError, match="feedback_through.txt line 1 is not 5 numbers"):
        blocks.feedback_parameters(text, tmp_path)


def test_output_shunt_slows_the_loop():
    loaded = Network(**{**NETWORK.__dict__, "C_out": 0.3e-12})
    assert model.second_pole(OTA, loaded) < model.second_pole(OTA, NETWORK)
    assert model.bandwidth(OTA, loaded) != pytest.approx(model.bandwidth(OTA, NETWORK), rel=1e-4)
