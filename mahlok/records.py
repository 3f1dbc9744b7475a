import argparse
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mahlok import blocks, model  # noqa: E402
from mahlok.modelbench import RUNS, predict  # noqa: E402
from mahlok.ngspice import SimulationError, parse_value  # noqa: E402
from mahlok.trimsearch import FULL_SCALE, trim_part  # noqa: E402

TEMPS = blocks.DRIFT_TEMPS
BITS = 5
LIMIT_MV = 3.0
PARTS = 20000
SEED = 1


# RUNS

def sample_folders(root, corner):
    """The folders of a signoff sim run with samples, in sample order."""
    folders = sorted(Path(root).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SimulationError(f"{root} holds no {corner}_sample_N folder")
    numbers = [int(path.name.rsplit("_", 1)[1]) for path in folders]
    if numbers != list(range(1, len(numbers) + 1)):
        raise SimulationError(f"{root}: samples {numbers} are not 1 to {len(numbers)}")
    return folders


def model_runs(folder):
    """The block figures of one model bench run, read back from its logs and files."""
    runs = {}
    for name, _, parameters in RUNS:
        log = Path(folder) / f"{name}.log"
        if not log.is_file():
            raise SimulationError(f"{log} does not exist")
        runs[name] = parameters(log.read_text(), folder)
    return runs


def printed(folder, name):
    """A figure that a command bench printed as 'name = number' in its command.log."""
    try:
        return parse_value((Path(folder) / "command.log").read_text(), name)
    except SimulationError as failure:
        raise SimulationError(f"{folder}: {failure}") from None


def single_folder(root):
    # The records are of the main range, and signoff sim runs the second range's rows beside it.
    folders = [path for path in Path(root).iterdir() if (path / "ota.log").is_file() and "_rng_" not in path.name]
    if len(folders) != 1:
        raise SimulationError(f"{root} should hold exactly one run folder, not {len(folders)}")
    return folders[0]


# ONE MODEL PART

def dac_currents(runs):
    """Differential DAC current of every code at each temperature; the code part scales with the full-scale current."""
    dac = runs["dac"]
    codes = np.arange(-FULL_SCALE, FULL_SCALE + 1)
    at_27 = np.array([dac.current[code] for code in codes])
    full_27 = dac.end_at[(FULL_SCALE, 27)] - dac.end_at[(-FULL_SCALE, 27)]
    currents = {}
    for temp in TEMPS:
        scale = (dac.end_at[(FULL_SCALE, temp)] - dac.end_at[(-FULL_SCALE, temp)]) / full_27
        currents[temp] = dac.end_at[(0, temp)] + (at_27 - dac.current[0]) * scale
    return codes, currents


def trimmed_offsets(V_os, gain, codes, currents, networks):
    """Trim at 27 C with the production search, then the offset at each temperature, in mV."""
    at_27 = dict(zip(codes, model.output_offset(V_os[27], gain, currents[27], networks[27]) * 1e3))
    result, verification = trim_part(lambda code: at_27[code], lo=-FULL_SCALE, hi=FULL_SCALE)
    index = int(np.nonzero(codes == result.code)[0][0])
    return verification, {temp: model.output_offset(V_os[temp], gain, currents[temp][index], networks[temp]) * 1e3
                    for temp in TEMPS}


def sample_prediction(runs):
    net = blocks.network(runs["feedback"], runs["dac"])
    networks = {temp: replace(net, Rf=runs["feedback"].Rf_at[temp]) for temp in TEMPS}
    codes, currents = dac_currents(runs)
    return trimmed_offsets(runs["ota"].vos, runs["ota"].gain, codes, currents, networks)


# STATISTICS OF THE 40 SAMPLES

def features(runs):
    """Offset at each temperature, the five bit weights, the sign asymmetry and the code-0 current at each temperature."""
    dac = runs["dac"]
    weights = [(dac.current[1 << bit] - dac.current[-(1 << bit)]) / 2 for bit in range(BITS)]
    asymmetry = np.mean([(dac.current[code] + dac.current[-code]) / 2 for code in range(1, FULL_SCALE + 1)])
    zero = [dac.end_at[(0, temp)] for temp in TEMPS]
    return np.array([*(runs["ota"].vos[temp] for temp in TEMPS), *weights, asymmetry, *zero])


def synthetic_currents(row, scales):
    """Every code's current at each temperature from one feature row."""
    weights, asymmetry, zero = row[3:3 + BITS], row[3 + BITS], row[4 + BITS:]
    codes = np.arange(-FULL_SCALE, FULL_SCALE + 1)
    magnitude = np.array([sum(weights[bit] for bit in range(BITS) if abs(code) >> bit & 1) for code in codes])
    part = np.sign(codes) * magnitude + np.where(codes != 0, asymmetry, 0.0)
    return codes, {temp: zero[index] + part * scales[temp] for index, temp in enumerate(TEMPS)}


def monte_carlo(samples, parts=PARTS, seed=SEED):
    """Draw model parts from the mean and covariance of the samples' features; trim each and judge it."""
    table = np.array([features(runs) for runs in samples])
    mean, covariance = table.mean(axis=0), np.cov(table, rowvar=False)
    first = samples[0]
    net = blocks.network(first["feedback"], first["dac"])
    networks = {temp: replace(net, Rf=np.mean([runs["feedback"].Rf_at[temp] for runs in samples])) for temp in TEMPS}
    gain = float(np.mean([runs["ota"].gain for runs in samples]))
    scales = {}
    for temp in TEMPS:
        ratios = [(runs["dac"].end_at[(FULL_SCALE, temp)] - runs["dac"].end_at[(-FULL_SCALE, temp)])
                  / (runs["dac"].end_at[(FULL_SCALE, 27)] - runs["dac"].end_at[(-FULL_SCALE, 27)]) for runs in samples]
        scales[temp] = float(np.mean(ratios))

    generator = np.random.default_rng(seed)
    draws = generator.multivariate_normal(mean, covariance, size=parts, method="svd")
    worst, residue, codes_used, failed = np.empty(parts), np.empty(parts), np.empty(parts, dtype=int), 0
    for index, row in enumerate(draws):
        codes, currents = synthetic_currents(row, scales)
        V_os = dict(zip(TEMPS, row[:3]))
        verification, offsets = trimmed_offsets(V_os, gain, codes, currents, networks)
        worst[index] = max(abs(value) for value in offsets.values())
        residue[index] = verification.residue
        codes_used[index] = verification.code
        failed += verification.verdict != "pass"
    return {"table": table, "mean": mean, "sigma": np.sqrt(np.diag(covariance)), "worst": worst,
            "residue": residue, "codes": codes_used, "failed": failed, "gain": gain}


# NOISE SPECTRUM

def noise_spectrum(runs, temp):
    net, fit = predict(runs, temp)
    ota, dac = runs["ota"], runs["dac"]
    parts = model.input_noise_parts(ota.noise_f, ota.ota, net, temp, ota.noise, dac.noise)
    return ota.noise_f, fit["density"], {name: np.sqrt(power) for name, power in parts.items()}, runs["front_end"]


# REPORT

def quantile_row(label, values):
    values = np.abs(values)
    return (f"   * - {label}\n     - {np.median(values):.3f}\n     - {np.quantile(values, 0.99):.3f}\n"
            f"     - {np.quantile(values, 0.999):.3f}\n     - {values.max():.3f}\n")


def write_report(path, args, carlo, predicted, measured, spectra, failures):
    mean, sigma = carlo["mean"], carlo["sigma"]
    worst = carlo["worst"]
    above = int(np.sum(worst > LIMIT_MV))
    lines = [
        "Model records",
        "=============",
        "",
        ".. This file is generated by mahlok/records.py (make model-records); do not edit it by hand.",
        "",
        "These records come from the Python model, with parameters taken from block runs of the model bench",
        f"at tt: ``{args.model_command}``, {len(carlo['table'])} fixed-seed mismatch samples, the core's blocks as",
        "schematics and the bias block and trim DAC extracted. The transistor figures beside them come from the",
        "three extracted cells in the same runs and",
        f"from ``{args.trim_command}``. The model parts are drawn with numpy's default generator, seed {SEED}.",
        "",
        "Offset after trim",
        "-----------------",
        "",
        "The statistics of the block figures over the samples set the model's distribution. Each model part is",
        "trimmed at 27 C by the production search and then judged at -40, 27 and 125 C.",
        "",
        ".. list-table:: Block figures over the samples (differential, at the output where marked)",
        "   :header-rows: 1",
        "",
        "   * - figure",
        "     - mean",
        "     - sigma",
    ]
    names = [f"OTA offset at {temp} C, input-referred (mV)" for temp in TEMPS] + \
            [f"DAC bit {bit} weight (nA)" for bit in range(BITS)] + \
            ["DAC sign asymmetry (nA)"] + [f"DAC current at code 0, {temp} C (nA)" for temp in TEMPS]
    units = [1e3] * 3 + [1e9] * (BITS + 4)
    for name, unit, average, spread in zip(names, units, mean, sigma):
        lines += [f"   * - {name}", f"     - {average * unit:.4g}", f"     - {spread * unit:.4g}"]
    for index, temp in ((0, TEMPS[0]), (2, TEMPS[2])):
        drift = (carlo["table"][:, index] - carlo["table"][:, 1]) * 1e3
        lines += [f"   * - OTA offset drift, 27 to {temp} C (mV)", f"     - {drift.mean():.4g}", f"     - {drift.std(ddof=1):.4g}"]
    lines += [
        "",
        ".. list-table:: Worst trimmed offset over -40, 27 and 125 C (mV)",
        "   :header-rows: 1",
        "",
        "   * - population",
        "     - median",
        "     - 99 %",
        "     - 99.9 %",
        "     - largest",
    ]
    text = "\n".join(lines) + "\n"
    text += quantile_row(f"{len(worst)} model parts", worst)
    text += quantile_row(f"model, the {len(predicted)} block-run samples", predicted)
    text += quantile_row(f"transistors, {len(measured)} samples (-40 to 125 C in 5 C steps)", measured)
    text += "\n".join([
        "",
        f"Of the {len(worst)} model parts, {above} ({above / len(worst) * 100:.3f} %) exceed the specification's "
        f"{LIMIT_MV:g} mV and {carlo['failed']} fail the production trim's verification. The block runs and the "
        "front end share each sample's seed but not its draws, since ngspice draws the mismatch of each device in "
        "the order the netlist gives them, and the extracted cells split every device into its fingers. The model "
        "and the transistors are therefore compared as populations, not sample by sample. The model judges three "
        "temperatures and the transistors 34.",
        "",
        ".. image:: model_offset.png",
        "",
        "Noise spectrum",
        "--------------",
        "",
        "Input-referred current noise density of the model, from the .noise densities of the OTA and trim DAC block",
        "runs at full-scale trim, against the front end's own .noise run at the same corner. Both are .noise estimates.",
        "",
        ".. list-table:: Input-referred noise density (pA/sqrt(Hz))",
        "   :header-rows: 1",
        "",
        "   * - frequency",
        *[f"     - {label}" for label in spectra],
        "",
    ]) + "\n"
    for frequency in (1e3, 1e4, 1e5, 1e6, 1e7):
        text += f"   * - {frequency:g} Hz\n"
        for f, density, _, front in spectra.values():
            model_value = np.interp(np.log(frequency), np.log(f), density) * 1e12
            front_value = np.interp(np.log(frequency), np.log(front.noise_f), front.noise) * 1e12
            text += f"     - {model_value:.3f} (transistors {front_value:.3f})\n"
    text += "   * - 1 kHz to 10 MHz, rms (nA)\n"
    for f, density, _, front in spectra.values():
        text += (f"     - {model.integrated_noise(f, density) * 1e9:.3f} "
                 f"(transistors {model.integrated_noise(front.noise_f, front.noise) * 1e9:.3f})\n")
    text += "\n".join([
        "",
        ".. image:: model_noise.png",
        "",
        "Runs that failed",
        "----------------",
        "",
        *(failures or ["None: every sample's block runs and trim run gave their figures."]),
        "",
    ])
    Path(path).write_text(text)


def plot_offset(path, carlo, predicted, measured, args):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    bins = np.linspace(0, max(LIMIT_MV * 1.1, carlo["worst"].max() * 1.05), 60)
    axes.hist(carlo["worst"], bins=bins, density=True, alpha=0.6,
              label=f"model, {len(carlo['worst'])} parts from schematic block runs")
    axes.hist(measured, bins=bins, density=True, histtype="step", linewidth=2,
              label=f"transistors, extracted cells, {len(measured)} samples")
    axes.hist(predicted, bins=bins, density=True, histtype="step", linestyle="--", linewidth=1.5,
              label=f"model, the {len(predicted)} block-run samples")
    axes.axvline(LIMIT_MV, color="red", linestyle=":", label="specification, 3 mV")
    axes.set_title("Offset after trim at 27 C, worst of -40 to 125 C, tt")
    axes.set_xlabel("worst trimmed offset over -40 to 125 C (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.legend()
    figure.text(0.01, 0.01, f"make model-records: {args.model_command};\n{args.trim_command}", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_noise(path, spectra, args):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, (f, density, parts, front) in spectra.items():
        line, = axes.loglog(f, density * 1e12, label=f"model, schematic block runs, {label}")
        axes.loglog(front.noise_f, front.noise * 1e12, linestyle="--", color=line.get_color(),
                    label=f"transistors, extracted cells, {label}")
    f, _, parts, _ = next(iter(spectra.values()))
    for name, density in parts.items():
        axes.loglog(f, density * 1e12, linestyle=":", linewidth=1, label=f"model part: {name}, {next(iter(spectra))}")
    axes.set_title("Input-referred noise at tt; the transistors' dashed lines lie under the model's")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"make model-records: {args.model_command};\n{args.hot_command}", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahlok.records")
    parser.add_argument("--model", required=True, help="spec/model folder of the model bench run with samples")
    parser.add_argument("--hot", required=True, help="spec/model folder of the model bench run at 125 C")
    parser.add_argument("--trim", required=True, help="spec/trim folder of the trim bench run with samples")
    parser.add_argument("--model-command", required=True)
    parser.add_argument("--hot-command", required=True)
    parser.add_argument("--trim-command", required=True)
    parser.add_argument("--out", required=True, help="folder for model_records.rst and its plots")
    args = parser.parse_args(argv)

    try:
        samples, predicted, measured, failures = [], [], [], []
        for folder in sample_folders(args.model, "tt"):
            try:
                runs = model_runs(folder)
            except SimulationError as failure:
                failures.append(f"* model bench, {folder.name}: {failure}")
                continue
            samples.append(runs)
            predicted.append(max(abs(value) for value in sample_prediction(runs)[1].values()))
        for folder in sample_folders(args.trim, "tt"):
            try:
                measured.append(printed(folder, "offset_mv"))
            except (SimulationError, OSError) as failure:
                failures.append(f"* trim bench, {folder.name}: {failure}")
        if len(samples) < 10 or len(measured) < 10:
            raise SimulationError(f"only {len(samples)} model and {len(measured)} trim samples gave their figures")

        carlo = monte_carlo(samples)
        spectra = {"27 C": noise_spectrum(model_runs(Path(args.model) / "tt"), 27),
                   "125 C": noise_spectrum(model_runs(single_folder(args.hot)), 125)}
        out = Path(args.out)
        write_report(out / "model_records.rst", args, carlo, predicted, measured, spectra, failures)
        plot_offset(out / "model_offset.png", carlo, predicted, measured, args)
        plot_noise(out / "model_noise.png", spectra, args)
    except (SimulationError, OSError, ValueError) as failure:
        print(f"records: {failure}", file=sys.stderr)
        return 1
    print(f"records: {len(samples)} samples, {PARTS} model parts, largest trimmed offset "
          f"{carlo['worst'].max():.3f} mV, {int(np.sum(carlo['worst'] > LIMIT_MV))} above {LIMIT_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
