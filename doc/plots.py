import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mahlok.toml"
OUT = Path("build/plots")
DOC = Path("doc")
VIEW = "three extracted cells"
SCHEMATIC = False  # --schematic simulates the core's schematic even where a GDS exists
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
NOISE_TEMPS = ("27.0", "125.0")
RANGES = (("0.0", "rng low"), ("1.0", "rng high"))
RANGE_EDGES = (1e-6, 3e-6)  # rng changes in the range bench, seconds
AMBIENT = ["amb=1", "iamb=4e-5"]  # servo on, 40 uA of ambient current
AMBIENT_RUN = "tt_amb_1.0_iamb_4e-05_rng_{}"
AMBIENT_CORNER = (100, 2e3)  # allowed high-pass corner, Hz
ACQUIRE_EDGE = 1.001e-6  # amb rises in the acquire bench, seconds
ACQUIRE_BAND = 10e-3  # settling band of the acquire bench, volts
ACQUIRE_SHOWN = 3e-6  # time shown after amb rises, seconds
MID_BAND = 1e5  # the ac bench's reference frequency with amb high
FOLLOW_MV = 10  # residual within which the ambient bench counts the servo as following
SAMPLES = 40
SIZE = (8.0, 5.0)  # inches at 100 dpi
DPI = 100
MAX_BYTES = 150 * 1024
FOOTER_CHARACTERS = 145  # a footer this long fills the width at 7 points
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(RuntimeError):
    pass


# SIGNOFF RUNS

def command(bench, corners, samples=0, at=None, out=None):
    words = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners)]
    for setting in at or ():
        words += ["--at", setting]
    if SCHEMATIC:
        words.append("--schematic")
    return words + ["--samples", str(samples), "--out", str(OUT / (out or bench)), "-j", "1"]


def out_folder(words):
    return Path(words[words.index("--out") + 1])


# signoff sim ends with exit code 1 when a row misses its limit. A row on signoff/pending misses by
# design and a stretch row gates nothing, so their misses don't stop a plot; any other row that
# isn't met does.
def stretch_rows(path):
    configuration = tomllib.loads(path.read_text())
    rows = {row["name"] for row in configuration.get("spec", []) if row.get("stretch")}
    included = configuration.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows |= stretch_rows(ROOT / name)
    return rows


def pending_rows(pending_text, configuration):
    rows = set()
    for line in pending_text.splitlines():
        words = line.split(maxsplit=1)
        if words and not words[0].startswith("#") and words[0].startswith(f"{configuration}:spec:"):
            rows.add(words[0].split(":", 2)[2])
    return rows


def only_pending_missed(log_text, allowed):
    unmet = re.findall(r"^row (\S+), (?!met\b)(\w+)", log_text, flags=re.MULTILINE)
    return bool(unmet) and all(row in allowed and status == "missed" for row, status in unmet)


def simulate(words):
    bench = words[3]
    log = out_folder(words).with_suffix(".log")
    print(" ".join(words), flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(words, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    allowed = pending_rows((ROOT / "signoff" / "pending").read_text(), Path(CONFIG).stem) | stretch_rows(ROOT / CONFIG)
    if status != 0 and not only_pending_missed(text, allowed):
        tail = "\n".join(text.splitlines()[-8:])
        raise PlotError(f"{bench}: signoff sim ended with exit code {status}; see {log}\n{tail}")
    print(text.splitlines()[0] if text else f"{bench}: no output", flush=True)


# signoff sim keeps each run in OUT/spec/BENCH/CORNER, with _sample_N or _NAME_VALUE appended for each
# parameter set by --at, in order of name and with the value as a float (tt_amb_1.0_iamb_4e-05_rng_0.0).
def run_folder(words, name):
    bench = words[3]
    folder = out_folder(words) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{bench}: signoff sim left no run folder {folder}")
    return folder


# READING

def read_table(path, names=None, columns=2):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    first = 1
    if names:
        header = lines[0].split() if lines else []
        if header != list(names):
            raise PlotError(f"{path}: header {header} is not {list(names)}")
        lines, first, columns = lines[1:], 2, len(names)

    rows = []
    for number, line in enumerate(lines, first):
        words = line.split()
        if not words:
            continue
        if len(words) != columns or not all(re.fullmatch(NUMBER, word) for word in words):
            raise PlotError(f"{path}:{number}: cannot read {columns} numbers from {line.strip()!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    return data.T


def require_span(path, scale, start, stop):
    if not (np.isclose(scale[0], start, rtol=1e-3) and np.isclose(scale[-1], stop, rtol=1e-3)):
        raise PlotError(f"{path}: runs from {scale[0]:g} to {scale[-1]:g}, not {start:g} to {stop:g}")


def printed(path, name):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
        raise PlotError(f"{path}: expected one line '{name} = number', found {found}")
    return float(found[0])


def dark_offset(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    if re.search(r"(?m)^dark_mv\s*=", text):
        return printed(path, "dark_mv")

    # A trim bench that does not print dark_mv gives the dark offset as the first step of its search.
    search = re.search(rf"(?m)^# search at 27 C: 0 -> ({NUMBER}) mV", text)
    if not search:
        raise PlotError(f"{path}: neither 'dark_mv = number' nor '# search at 27 C: 0 -> ... mV'")
    return float(search.group(1))


# FIGURES

def figure(columns=1, sharey=False, left=0.1):
    plot, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, sharey=sharey, squeeze=False)
    plot.subplots_adjust(left=left, right=0.97, top=0.9, bottom=0.19, wspace=0.08 if sharey else 0.2)
    return plot, list(axes[0])


def save(plot, words, name):
    view = "Core schematic" if SCHEMATIC else VIEW.capitalize()
    footer = f"{view}, {words[3]} bench: {' '.join(words)}"
    plot.text(0.01, 0.015, footer, fontsize=7 if len(footer) <= FOOTER_CHARACTERS else 6, color="0.3")
    path = DOC / name
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size // 1024} kB, over {MAX_BYTES // 1024} kB")
    print(f"{path}: {size // 1024} kB", flush=True)


# PLOTS

def ac_run(folder):
    """Frequency, |Zt| and the printed bandwidth of one ac bench run."""
    path = folder / "ac_zt.txt"
    frequency, zt = read_table(path, ["frequency", "zt"])
    require_span(path, frequency, 10, 1e9)
    return frequency, zt, printed(folder / "run.log", "bw_mhz")


def finish_frequency_axes(axes, unit, title, start=1e4, place="lower left"):
    axes.axvline(10e6, color="0.4", linestyle="--", linewidth=1, label="10 MHz")
    axes.set_xlim(start, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"|v(outp) - v(outn)| per A ({unit})")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc=place, fontsize=9)


def plot_transimpedance(words):
    plot, (axes,) = figure()
    for corner in CORNERS:
        frequency, zt, bandwidth = ac_run(run_folder(words, corner))
        axes.semilogx(frequency, 20 * np.log10(zt), label=f"{corner}, -3 dB at {bandwidth:.1f} MHz")

    axes.set_ylim(40, 90)
    finish_frequency_axes(axes, "dBOhm", "Differential transimpedance, 0.5 pF per output")
    save(plot, words, "plot_transimpedance.png")


def plot_ranges(words):
    plot, (axes,) = figure(left=0.12)
    for rng, label in RANGES:
        frequency, zt, bandwidth = ac_run(run_folder(words, f"tt_rng_{rng}"))
        axes.loglog(frequency, zt, label=f"{label}, {zt[0] / 1e3:.2f} kOhm, -3 dB at {bandwidth:.1f} MHz")

    axes.set_ylim(50, 30e3)
    finish_frequency_axes(axes, "Ohm", "Differential transimpedance in both ranges at tt, 0.5 pF per output")
    save(plot, words, "plot_ranges.png")


def plot_ambient_ranges(words):
    plot, (axes,) = figure(left=0.12)
    for rng, label in RANGES:
        folder = run_folder(words, AMBIENT_RUN.format(rng))
        frequency, zt, bandwidth = ac_run(folder)
        corner = printed(folder / "run.log", "fhp_hz")
        middle = np.interp(np.log10(MID_BAND), np.log10(frequency), zt)
        axes.loglog(frequency, zt,
                    label=f"{label}, {middle / 1e3:.2f} kOhm, -3 dB at {corner:.0f} Hz and {bandwidth:.1f} MHz")

    axes.axvspan(*AMBIENT_CORNER, color="0.9", label="high-pass corner limits")
    axes.set_ylim(10, 30e3)
    finish_frequency_axes(axes, "Ohm", "Transimpedance with amb high and 40 uA ambient at tt, 0.5 pF per output",
                          start=10, place="lower center")
    save(plot, words, "plot_ambient_ranges.png")


def plot_ambient(words):
    plot, (residual_axes, current_axes) = figure(2, left=0.09)
    plot.subplots_adjust(wspace=0.3)
    top = 1.2 * FOLLOW_MV
    highest = 0.0
    for corner in CORNERS:
        folder = run_folder(words, corner)
        path = folder / "ambient.txt"
        ambient, residual, sink, source = read_table(path, ["i-sweep", "residual", "sink", "source"])
        require_span(path, ambient, 0, 60e-6)
        log = folder / "run.log"
        maximum, match = printed(log, "max_ua"), printed(log, "match_pct")
        reach = f"at least {maximum:.0f}" if maximum >= ambient[-1] * 1e6 else f"{maximum:.1f}"

        line, = residual_axes.plot(ambient * 1e6, residual * 1e3, label=f"{corner}, max {reach} uA, match {match:.2f} %")
        off = residual * 1e3 > top
        residual_axes.plot(ambient[off] * 1e6, np.full(off.sum(), top), "^", color=line.get_color(), clip_on=False)
        highest = max(highest, residual.max() * 1e3)
        current_axes.plot(ambient * 1e6, (sink - source) * 1e6, color=line.get_color())

    residual_axes.axhline(FOLLOW_MV, color="red", linestyle=":", linewidth=1, label=f"±{FOLLOW_MV} mV, servo following")
    residual_axes.axhline(-FOLLOW_MV, color="red", linestyle=":", linewidth=1)
    residual_axes.set_ylim(-top, top)
    residual_axes.set_ylabel("residual v(outp) - v(outn) (mV)")
    residual_axes.set_title(f"Residual output (triangles: off scale, up to {highest:.0f} mV)", fontsize=10)
    residual_axes.legend(loc="lower left", fontsize=7)
    current_axes.axhline(0, color="0.4", linewidth=0.8)
    current_axes.set_ylabel("sink minus source current (uA)")
    current_axes.set_title("Servo currents, sink minus source", fontsize=10)
    for axes in (residual_axes, current_axes):
        axes.set_xlim(0, 60)
        axes.set_xlabel("ambient current (uA)")
        axes.grid(True, alpha=0.3)

    plot.suptitle("Ambient servo with amb high: maximum ambient current and sink-source match")
    save(plot, words, "plot_ambient.png")


def finish_time_panel(axes, limits, label, title):
    axes.set_xlim(*limits)
    axes.set_xlabel(label)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)


def finish_output_plot(plot, panels, words, title, name):
    panels[0].set_ylabel("voltage (V)")
    plot.suptitle(title)
    save(plot, words, name)


def plot_acquire(words):
    plot, panels = figure(2, sharey=True)
    for axes, (rng, label) in zip(panels, RANGES):
        folder = run_folder(words, f"tt_iamb_4e-05_rng_{rng}")
        path = folder / "acquire.txt"
        time, outp, outn = read_table(path, ["time", "v(outp)", "v(outn)"])
        log = folder / "run.log"
        settle = printed(log, "acquire_ns")
        finals = (printed(log, "final_outp_v"), printed(log, "final_outn_v"))
        shown = time < ACQUIRE_EDGE + ACQUIRE_SHOWN
        after = (time[shown] - ACQUIRE_EDGE) * 1e6
        for trace, final, name, style in zip((outp, outn), finals, ("outp", "outn"), ("-", "--")):
            line, = axes.plot(after, trace[shown], linestyle=style, label=name)
            axes.axhspan(final - ACQUIRE_BAND, final + ACQUIRE_BAND, color=line.get_color(), alpha=0.15)
        axes.axvline(settle * 1e-3, color="red", linestyle=":", linewidth=1, label=f"within 10 mV, {settle:.0f} ns")
        finish_time_panel(axes, (-0.2, ACQUIRE_SHOWN * 1e6), "time after amb rises (us)",
                          f"{label}, bands: final value ±10 mV")

    finish_output_plot(plot, panels, words, "Acquisition of 40 uA of ambient current after amb rises, tt",
                       "plot_acquire.png")


def plot_pulse(words):
    folder = run_folder(words, "tt")
    path = folder / "pulse.txt"
    time, outp, outn = read_table(path, ["time", "v(outp)", "v(outn)"])
    require_span(path, time, 0, 2e-6)
    transimpedance = printed(folder / "run.log", "zt_kohm")

    plot, (axes,) = figure()
    axes.plot(time * 1e9, outp, label="outp")
    axes.plot(time * 1e9, outn, label="outn")
    axes.plot(time * 1e9, outp - outn, color="black", label=f"outp - outn, {transimpedance:.2f} kOhm")
    axes.axvspan(500, 1501, color="0.9", label="20 uA photodiode pulse")
    axes.set_xlim(0, 2000)
    axes.set_ylim(-0.05, 0.7)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Pulse response at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper center", ncol=2, fontsize=9)
    save(plot, words, "plot_pulse.png")


def plot_wakeup(words):
    folder = run_folder(words, "slow_cold")
    plot, panels = figure(2, sharey=True)
    for axes, preset, rail, figure_name in zip(panels, ("1", "0"), ("VDD", "ground"), ("settle_high_ns", "settle_low_ns")):
        path = folder / f"wakeup_{preset}.txt"
        time, outp, outn, enable = read_table(path, ["time", "v(outp)", "v(outn)", "v(en)"])
        require_span(path, time, 0, 3.02e-6)
        rising = np.flatnonzero(enable > enable.max() / 2)
        if len(rising) == 0 or rising[0] == 0:
            raise PlotError(f"{path}: en has no rising edge")
        edge = time[rising[0]] * 1e9
        settle = printed(folder / "run.log", figure_name)

        axes.plot(time * 1e9, outp, label="outp")
        axes.plot(time * 1e9, outn, linestyle="--", label="outn")
        axes.axvline(edge, color="0.4", linestyle=":", label="en rises")
        axes.axvline(edge + 1000, color="red", linestyle=":", linewidth=1, label="1 us after en")
        finish_time_panel(axes, (0, 1100), "time (ns)", f"Preset to {rail}, settled to 5 mV in {settle:.0f} ns")

    finish_output_plot(plot, panels, words, "Wake-up from either rail at slow_cold", "plot_wakeup.png")


def plot_loopbreak(words):
    plot, panels = figure(2)
    for axes, corner in zip(panels, ("tt", "slow_cold")):
        folder = run_folder(words, corner)
        top = 0.0
        for copy, label, colour in (("fitted", "with anti-lockup", "tab:blue"), ("bare", "without anti-lockup", "tab:orange")):
            for direction, style in (("up", "-"), ("down", "--")):
                vt, vf = read_table(folder / f"{copy}_{direction}.txt")
                top = max(top, vt.max())
                axes.plot(vt, vf, color=colour, linestyle=style, label=f"{label}, {direction}")
        axes.plot([0, top], [0, top], color="0.5", linewidth=1, label="unity")
        axes.set_xlim(0, top)
        axes.set_ylim(0, top * 1.04)
        axes.set_xlabel("test voltage at the gates (V)")
        axes.set_title(f"{corner}, VDD = {top:.2f} V", fontsize=10)
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper left", fontsize=7)

    panels[0].set_ylabel("returned voltage at the summing nodes (V)")
    plot.suptitle("Common-mode loop broken at the input-pair gates")
    save(plot, words, "plot_loopbreak.png")


def plot_noise(words):
    plot, (axes,) = figure(left=0.13)
    for temp in NOISE_TEMPS:
        folder = run_folder(words, f"tt_temp_{temp}")
        path = folder / "noise_spectrum.txt"
        frequency, density = read_table(path, ["frequency", "noise1.inoise_spectrum"])
        require_span(path, frequency, 1e3, 1e7)
        total = printed(folder / "run.log", "in_rms_na")
        axes.loglog(frequency, density, label=f"{float(temp):.0f} C, {total:.2f} nA rms from 1 kHz to 10 MHz")

    axes.set_xlim(1e3, 1e7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"input-referred noise (A/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title("Input-referred noise density at tt, trim at full scale")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=9)
    save(plot, words, "plot_noise.png")


def plot_range_change(words):
    folder = run_folder(words, "tt")
    path = folder / "range.txt"
    time, outp, outn, rng = read_table(path, ["time", "v(outp)", "v(outn)", "v(rng)"])
    require_span(path, time, 0, 5e-6)
    difference = (outp - outn) * 1e3
    high = rng > rng.max() / 2
    changes = np.flatnonzero(np.diff(high.astype(int)))
    if len(changes) != 2 or not high[changes[0] + 1] or high[changes[1] + 1]:
        raise PlotError(f"{path}: v(rng) does not rise once and fall once")
    edges = time[changes + 1]
    if not np.allclose(edges, RANGE_EDGES, atol=5e-9):
        raise PlotError(f"{path}: rng changes at {edges * 1e9} ns, not at {np.array(RANGE_EDGES) * 1e9} ns")
    log = folder / "run.log"
    finals = (printed(log, "out_second_range_mv"), printed(log, "out_main_range_mv"))
    settles = (printed(log, "settle_up_ns"), printed(log, "settle_down_ns"))

    plot, panels = plt.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex="col", sharey="row",
                                gridspec_kw={"height_ratios": (3, 1)})
    plot.subplots_adjust(left=0.1, right=0.97, top=0.88, bottom=0.19, wspace=0.08, hspace=0.08)
    titles = ("rng low to high, 10 to 2.5 kOhm", "rng high to low, 2.5 to 10 kOhm")
    places = ("upper right", "lower right")  # legends clear of the step
    for top, bottom, edge, final, settle, title, place in zip(*panels, np.array(RANGE_EDGES) * 1e9, finals, settles,
                                                              titles, places):
        top.plot(time * 1e9, difference, color="black", label="outp - outn")
        top.axhline(final, color="0.5", linestyle="--", linewidth=1, label=f"operating point, {final:.1f} mV")
        top.axvline(edge, color="0.4", linestyle=":", label="rng edge")
        top.axvline(edge + settle, color="red", linestyle=":", linewidth=1,
                    label=f"both outputs within 5 mV, {settle:.1f} ns")
        top.set_title(title, fontsize=10)
        top.legend(loc=place, fontsize=8)
        bottom.plot(time * 1e9, rng, color="tab:blue")
        bottom.axvline(edge, color="0.4", linestyle=":")
        bottom.set_xlim(edge - 20, edge + 80)
        bottom.set_xticks(edge + np.arange(-20, 80, 20))
        bottom.set_xlabel("time (ns)")
        for axes in (top, bottom):
            axes.grid(True, alpha=0.3)

    panels[0][0].set_ylim(0, 1.2 * max(finals))
    panels[0][0].set_ylabel("outp - outn (mV)")
    panels[1][0].set_ylabel("v(rng) (V)")
    plot.suptitle("Range change at tt, 10 uA DC photodiode current")
    save(plot, words, "plot_range_change.png")


def plot_trim(words):
    folders = list((out_folder(words) / "spec/trim").glob("tt_sample_*"))
    if len(folders) != SAMPLES:
        raise PlotError(f"trim: {len(folders)} sample folders, not {SAMPLES}")
    before, after = [], []
    for sample in range(1, SAMPLES + 1):
        log = run_folder(words, f"tt_sample_{sample}") / "command.log"
        before.append(dark_offset(log))
        after.append(printed(log, "offset_mv"))

    samples = np.arange(1, SAMPLES + 1)
    plot, (axes,) = figure()
    axes.vlines(samples, before, after, color="0.75", linewidth=1)
    axes.plot(samples, before, "o", label="before trim: code 0 at 27 C")
    axes.plot(samples, after, "s", label="after trim: largest magnitude from -40 to 125 C")
    axes.axhline(3, color="red", linestyle=":", linewidth=1, label="3 mV")
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlim(0, SAMPLES + 1)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("dark differential output offset (mV)")
    axes.set_title(f"Dark offset before and after trim, {SAMPLES} mismatch samples at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize=9)
    save(plot, words, "plot_trim.png")


def plots():
    return (
        (command("ac", CORNERS), plot_transimpedance),
        (command("ac", ["tt"], at=["rng=0,1"], out="ac_ranges"), plot_ranges),
        (command("ac", ["tt"], at=AMBIENT + ["rng=0,1"], out="ac_ambient"), plot_ambient_ranges),
        (command("ambient", CORNERS), plot_ambient),
        (command("acquire", ["tt"], at=["iamb=4e-5", "rng=0,1"]), plot_acquire),
        (command("pulse", ["tt"]), plot_pulse),
        (command("wakeup", ["slow_cold"]), plot_wakeup),
        (command("loopbreak", ["tt", "slow_cold"]), plot_loopbreak),
        (command("noise", ["tt"], at=["temp=27,125"]), plot_noise),
        (command("trim", ["tt"], samples=SAMPLES), plot_trim),
        (command("range", ["tt"]), plot_range_change),
    )


def main(arguments):
    global SCHEMATIC
    if arguments not in ([], ["--schematic"]):
        print("usage: python3 doc/plots.py [--schematic]", file=sys.stderr)
        return 2
    SCHEMATIC = bool(arguments)

    try:
        OUT.mkdir(parents=True, exist_ok=True)
        chosen = plots()
        for words, _ in chosen:
            simulate(words)
        for words, draw in chosen:
            draw(words)
    except (PlotError, OSError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main(sys.argv[1:]))
