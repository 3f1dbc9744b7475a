import sys
from pathlib import Path

from mahlok import blocks, model
from mahlok.ngspice import SimulationError, range_setting, setting
from mahlok.trim import trim_span
from mahlok.trimsearch import FULL_SCALE, trim_part

RUNS = (("ota", blocks.ota_deck, blocks.ota_parameters),
        ("feedback", blocks.feedback_deck, blocks.feedback_parameters),
        ("dac", blocks.dac_deck, blocks.dac_parameters),
        ("front_end", blocks.front_end_deck, blocks.front_end_figures))
RANGED = ("feedback", "front_end")  # the runs that hold the range switch


def simulate(folder, header, netlist, vdd, rng=0):
    runs = {}
    for name, deck, parameters in RUNS:
        text = blocks.run_deck(folder, name, deck(header, netlist, vdd, rng) if name in RANGED else deck(header, netlist, vdd))
        runs[name] = parameters(text, folder)
    return runs


def corner_temperature(temp):
    for drift in blocks.DRIFT_TEMPS:
        if abs(temp - drift) < 1e-6:
            return drift
    raise SimulationError(f"the corner's {temp:g} C is not one of the block runs' temperatures {blocks.DRIFT_TEMPS}")


def predict(runs, temp):
    """The model's figures from the block runs alone."""
    ota, dac = runs["ota"], runs["dac"]
    net = blocks.network(runs["feedback"], dac)
    if len(ota.noise_f) != len(dac.noise_f) or any(abs(a / b - 1) > 1e-9 for a, b in zip(ota.noise_f, dac.noise_f)):
        raise SimulationError("the OTA and DAC noise runs are not on one frequency grid")

    density = model.input_noise_density(ota.noise_f, ota.ota, net, temp, ota.noise, dac.noise)
    V_os = ota.vos[corner_temperature(temp)]
    offsets = {code: model.output_offset(V_os, ota.gain, current, net) for code, current in dac.current.items()}
    return net, {
        "zt": model.dc_transimpedance(ota.ota, net),
        "bw": model.bandwidth(ota.ota, net),
        "density": density,
        "noise": model.integrated_noise(ota.noise_f, density),
        "offsets": offsets,
    }


def report(runs, temp, rng=0):
    ota, feedback, dac, front = runs["ota"].ota, runs["feedback"], runs["dac"], runs["front_end"]
    net, fit = predict(runs, temp)
    offsets = fit["offsets"]
    _, trimmed = trim_part(lambda code: offsets[code] * 1e3, lo=-FULL_SCALE, hi=FULL_SCALE)
    front_offsets = {0: front.dark * 1e3, FULL_SCALE: front.full_plus * 1e3, -FULL_SCALE: front.full_minus * 1e3}
    step = (dac.current[FULL_SCALE] - dac.current[-FULL_SCALE]) / (2 * FULL_SCALE)

    # PARAMETERS FROM THE BLOCK RUNS
    print(f"# ota.sp: gm1 {ota.gm1 * 1e3:.4g} mS, g1 {ota.g1 * 1e6:.4g} uS, C1 {ota.C1 * 1e15:.4g} fF, "
          f"Cgd1 {ota.Cgd1 * 1e15:.4g} fF, C_g {ota.C_g * 1e15:.4g} fF, gm2 {ota.gm2 * 1e3:.4g} mS, "
          f"g2 {ota.g2 * 1e6:.4g} uS, C2 {ota.C2 * 1e15:.4g} fF, Cc {ota.Cc * 1e12:.4g} pF, Rz {ota.Rz:.4g} Ohm, "
          f"A0 {runs['ota'].gain:.4g}, Vos {runs['ota'].vos[corner_temperature(temp)] * 1e3:.4g} mV")
    if rng:
        print("# second range: the feedback run and the front end with rng high, Rf below is Rf || (Rl + Ron)")
    print(f"# feedback.sp: Rf {feedback.Rf:.5g} Ohm, Cf {feedback.Cf * 1e12:.4g} pF, "
          f"C_sh {feedback.C_sh * 1e15:.4g} fF, C_out {feedback.C_out * 1e15:.4g} fF")
    print(f"# dac.sp: step {step * 1e9:.4g} nA, full scale {dac.current[FULL_SCALE] * 1e6:.4g} and "
          f"{dac.current[-FULL_SCALE] * 1e6:.4g} uA, C_dac {dac.C_dac * 1e15:.4g} fF")
    print(f"# summing node {(2 * net.C_pd + ota.C_g + net.C_dac + net.C_sh) * 1e12:.4g} pF a side; "
          f"GBW {model.unity_gain_frequency(ota) / 1e6:.4g} MHz, f_p2 {model.second_pole(ota, net) / 1e6:.4g} MHz, "
          f"f_z {model.miller_zero(ota) / 1e6:.4g} MHz, feedback zero {model.feedback_zero(net) / 1e6:.4g} MHz")
    print(f"# model loop: phase margin {model.phase_margin(ota, net):.1f} deg")
    print(f"# model trim at this corner: code {trimmed.code}, residue {trimmed.residue:.4f} mV, "
          f"verification {trimmed.verdict} {trimmed.reason}".rstrip())

    # MODEL BESIDE THE TRANSISTORS
    error = (fit["bw"] / front.bw - 1) * 100
    print(f"model_zt_kohm = {fit['zt'] / 1e3:.4f}")
    print(f"zt_kohm = {front.zt / 1e3:.4f}")
    print(f"model_bw_mhz = {fit['bw'] / 1e6:.4f}")
    print(f"bw_mhz = {front.bw / 1e6:.4f}")
    print(f"bw_error_pct = {abs(error):.3f}")
    print(f"model_noise_na = {fit['noise'] * 1e9:.4f}")
    print(f"noise_na = {model.integrated_noise(front.noise_f, front.noise) * 1e9:.4f}")
    print(f"model_dark_mv = {offsets[0] * 1e3:.4f}")
    print(f"dark_mv = {front.dark * 1e3:.4f}")
    print(f"model_span_mv = {trim_span({code: offsets[code] * 1e3 for code in front_offsets}):.4f}")
    print(f"span_mv = {trim_span(front_offsets):.4f}")
    print(f"model_step_mv = {net.Rf * step * 1e3:.4f}")
    print(f"model_residue_mv = {abs(trimmed.residue):.4f}")
    return 0


def main():
    try:
        rng = range_setting()
        header, netlist = Path(setting("HEADER")), Path(setting("NETLIST"))
        folder = Path(setting("DIR")).resolve()
        vdd, temp = float(setting("VDD")), float(setting("TEMP"))
        return report(simulate(folder, header, netlist, vdd, rng), temp, rng)
    except (SimulationError, OSError, ValueError, ArithmeticError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
