#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/plots from signoff sim runs of the transistor benches and the model bench."""
import argparse
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "doc/plots/plots.toml"
MODEL_CONFIG = "signoff/frontend.toml"
PLOTS = ROOT / "doc" / "plots"
RUNS = "build/plots"

sys.path.insert(0, str(ROOT))
from frontend.measure import MeasureError, read_wrdata  # noqa: E402
from frontend.trim import CODES, MID_CODE  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CHAIN_CODES = (0, 4, 8, 12, 15)
NOISE_TEMPERATURES = (-40, 0, 27, 55, 85)
SUPPLIES = (1.62, 1.8, 1.98)
SUPPLY_TEMPERATURES = (-40, 27, 85)
BAND_GHZ = (2.40, 2.48)
SWEEP_GHZ = (2.3, 2.6)
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", -40: "tab:blue", 27: "tab:green", 85: "tab:red"}

# printed s11_db carries a few decimals, so the curve's own worst is compared loosely
S11_AGREEMENT_DB = 0.05

LO_ERROR_DEGREES = np.linspace(-5, 5, 401)

# a balanced chain with a perfect LO rejects the image without limit, so the curve is clipped here
IRR_CEILING_DB = 80.0


class PlotError(Exception):
    pass


# reading signoff sim

def parse_figures(text, bench):
    """{(corner, ((name, value), ...)): (label, {figure: value}, shortened)} from the lines signoff sim prints for a bench.

    Every line of the bench must hold figures only, because a failed run prints its error on such a line.
    signoff sim ends a long line with "and N more", so such a point is marked shortened.
    """
    pattern = re.compile(rf"^{re.escape(bench)} (\w+)((?: \w+=\S+)*): (.*)$")
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        corner, at, figures = match.groups()
        tail = re.search(r" and \d+ more$", figures)
        if tail:
            figures = figures[:tail.start()]
        try:
            point = tuple(sorted((name, float(value)) for name, value in (pair.split("=") for pair in at.split())))
        except ValueError:
            raise PlotError(f"unreadable point in {line!r}") from None
        values = {}
        for pair in figures.split(", "):
            figure = re.fullmatch(r"(\w+)=(\S+)", pair)
            try:
                value = float(figure[2]) if figure else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotError(f"run failed or printed no number: {line!r}")
            values[figure[1]] = value
        key = (corner, point)
        if key in found:
            raise PlotError(f"{bench} {corner}{at} printed twice")
        found[key] = (f"{corner}{at}", values, bool(tail))
    if not found:
        raise PlotError(f"signoff sim printed no figures for {bench}")
    return found


def value_at(found, bench, corner, name, **at):
    """One figure at one corner and point, which must have been printed."""
    key = (corner, tuple(sorted((parameter, float(value)) for parameter, value in at.items())))
    if key not in found or name not in found[key][1]:
        where = " ".join([corner] + [f"{parameter}={value}" for parameter, value in at.items()])
        raise PlotError(f"{bench} printed no {name} at {where}")
    return found[key][1][name]


def run_folder(out, bench, label):
    """A run's own folder, named after its corner and point as signoff sim printed them ("tt code=8.0")."""
    return Path(out) / "spec" / bench / label.replace(" ", "_").replace("=", "_")


def folder_of(out, bench, found, corner, **at):
    key = (corner, tuple(sorted((parameter, float(value)) for parameter, value in at.items())))
    if key not in found:
        raise PlotError(f"{bench} has no run at {corner} {at}")
    return run_folder(out, bench, found[key][0])


def read_log_figures(folder):
    """Figures printed as "name = number" in a run's log (command.log of a command bench, else run.log)."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{folder} holds no command.log or run.log")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise PlotError(f"{log}: {line.strip()}")
        if values.get(match[1], value) != value:
            raise PlotError(f"{log} prints {match[1]} twice, as {values[match[1]]} and {value}")
        values[match[1]] = value
    if not values:
        raise PlotError(f"{log} holds no figures")
    return values


def complete_shortened(found, out, bench):
    """Replaces the figures of each shortened line by those of its run's log, which must agree with the printed ones."""
    for key, (label, printed, shortened) in found.items():
        if not shortened:
            continue
        logged = read_log_figures(run_folder(out, bench, label))
        for name, value in printed.items():
            if name not in logged or abs(logged[name] - value) > 1e-3 * max(1.0, abs(value)):
                raise PlotError(f"{bench} {label} printed {name}={value}, but its log holds {logged.get(name)}")
        found[key] = (label, logged, False)
    return found


def check_exit(bench, returncode, output, missed_rows_allowed=False):
    """Fails on any exit but 0, except a judged bench whose only fault is a row that missed its limit."""
    if returncode == 0:
        return
    if re.search(r"^SIGNOFF ERROR: there is no bench ", output, re.M):
        raise PlotError(f"there is no bench {bench} yet:\n{output}")
    missed = re.findall(r"^row (\S+), missed", output, re.M)
    if returncode == 1 and missed_rows_allowed and missed:
        print(f"note: {bench} missed the specification's limit on row {', '.join(missed)}; its figures are plotted as run")
        return
    raise PlotError(f"signoff sim {bench} exited {returncode}:\n{output}")


def simulate(options, config, bench, corners, out, extra=(), missed_rows_allowed=False, **at):
    """Runs signoff sim once, prints the command and its CPU time, and returns the parsed figures.

    The printed lines and the command are kept in the run folder, so that --reuse can redraw from them.
    """
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners)]
    for parameter, values in at.items():
        command += ["--at", f"{parameter}=" + ",".join(str(value) for value in values)]
    command += [*extra, "--out", out]
    kept_command = ROOT / out / "plots_command.txt"
    kept_lines = ROOT / out / "plots_printed.txt"

    if options.reuse:
        if not (kept_command.is_file() and kept_lines.is_file()):
            raise PlotError(f"{out} holds no earlier run to reuse")
        if kept_command.read_text().split() != command:
            raise PlotError(f"{out} was run as {kept_command.read_text().strip()!r}, not as {' '.join(command)!r}")
        print(f"reused {out}, from: {' '.join(command)}", flush=True)
        printed = kept_lines.read_text()
    else:
        command += ["-j", str(options.j)]
        print("$ " + " ".join(command), flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"  exit {done.returncode}, {seconds:.0f} CPU s", flush=True)
        check_exit(bench, done.returncode, done.stdout + done.stderr, missed_rows_allowed)
        printed = done.stdout
        kept_lines.write_text(printed)
        kept_command.write_text(" ".join(command[:-2]) + "\n")

    return complete_shortened(parse_figures(printed, bench), ROOT / out, bench)


# s11 curve

def read_s11_curve(path):
    """Frequency in GHz and |S11| in dB from the sweep_s11 bench's wrdata file."""
    try:
        columns = read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if sorted(columns) != ["frequency", "reflection"]:
        raise PlotError(f"{path} should hold frequency and reflection, not {list(columns)}")
    reflection = columns["reflection"]
    if not (reflection.dtype.kind == "c" and reflection.size > 1):
        raise PlotError(f"{path} holds no complex reflection")
    magnitude = abs(reflection)
    if not magnitude.min() > 0:
        raise PlotError(f"{path} holds a reflection of zero")
    return columns["frequency"].real / 1e9, 20 * np.log10(magnitude)


def band_worst(frequency_ghz, s11_db, band=BAND_GHZ):
    """Highest S11 inside the band, which the sweep must span."""
    low, high = band
    if not (min(frequency_ghz) <= low + 1e-9 and max(frequency_ghz) >= high - 1e-9):
        raise PlotError(f"the sweep from {min(frequency_ghz)} to {max(frequency_ghz)} GHz does not span the band")
    inside = [value for frequency, value in zip(frequency_ghz, s11_db) if low - 1e-9 <= frequency <= high + 1e-9]
    return max(inside)


# image rejection

def irr_db(gain_ratio, phase_error, lo_error):
    """Image rejection in dB from the chain's Q over I gain ratio and phase error and the LO's quadrature error.

    Angles are in degrees, and lo_error can be an array. Both phase errors must be counted the same way round,
    positive where Q lags I by more than 90 degrees, because they add. The result is clipped at IRR_CEILING_DB.
    """
    if isinstance(gain_ratio, bool) or not (math.isfinite(gain_ratio) and gain_ratio > 0):
        raise PlotError(f"the gain ratio {gain_ratio!r} is not a positive number")
    if not math.isfinite(phase_error):
        raise PlotError(f"the phase error {phase_error!r} is not finite")
    lo_error = np.asarray(lo_error, dtype=float)
    if not np.all(np.isfinite(lo_error)):
        raise PlotError("an LO error is not finite")

    cross = 2 * gain_ratio * np.cos(np.radians(phase_error + lo_error))
    wanted = 1 + cross + gain_ratio ** 2
    image = np.maximum(1 - cross + gain_ratio ** 2, wanted * 10 ** (-IRR_CEILING_DB / 10))
    irr = 10 * np.log10(wanted / image)
    return float(irr) if irr.ndim == 0 else irr


# corners and limits

def corner_table():
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff" / "corners.toml").read_text())["corner"]}
    missing = set(CORNERS) - set(corners)
    if missing:
        raise PlotError(f"signoff/corners.toml lacks {sorted(missing)}")
    return corners


def limit(row, bound):
    """A bound of one of the specification's rows."""
    rows = tomllib.loads((ROOT / "signoff" / "frontend.limits.toml").read_text())["spec"]
    for spec in rows:
        if spec["name"] == row and bound in spec:
            return spec[bound]
    raise PlotError(f"the specification has no {bound} on row {row}")


def corner_label(corner, swept=()):
    parts = [corner["process"]]
    if "vdd" not in swept:
        parts.append(f"{corner['vdd']} V")
    if "temp" not in swept:
        parts.append(f"{corner['temp']} C")
    if "res" in corner:
        parts.append(f"res and cap {corner['res']}" if corner["res"] == corner.get("cap") else f"res {corner['res']}, cap {corner.get('cap')}")
    return f"{corner['name']} ({', '.join(parts)})"


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(title, xlabel, ylabel):
    plt = pyplot()
    chart, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.set_title(title, fontsize=8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return chart, axes


def save(chart, axes, name, location="best"):
    axes.legend(fontsize=7, loc=location)
    chart.tight_layout()
    path = PLOTS / name
    chart.savefig(path, dpi=100)
    pyplot().close(chart)
    print(f"wrote {path.relative_to(ROOT)}")


# plots

def plot_gain_code(options):
    corners = corner_table()
    model = None
    if not options.without_model:
        found = simulate(options, MODEL_CONFIG, "model", CORNERS, f"{RUNS}/model", extra=["--samples", "0"], missed_rows_allowed=True)
        model = {corner: [value_at(found, "model", corner, f"gain_code_{code}_db") for code in CODES] for corner in CORNERS}
        model_chain = {corner: value_at(found, "model", corner, "chain_gain_db") for corner in CORNERS}
    found = simulate(options, CONFIG, "sweep_chain", CORNERS, f"{RUNS}/gain_code", code=CHAIN_CODES)
    gains = {corner: [value_at(found, "sweep_chain", corner, "gain_db", code=code) for code in CHAIN_CODES] for corner in CORNERS}

    source = "extracted cores and model" if model else "extracted cores, no model"
    chart, axes = new_figure(f"Conversion gain, {', '.join(CORNERS)}, {source}", "trim code", "conversion gain (dB)")
    for corner in CORNERS:
        axes.plot(CHAIN_CODES, gains[corner], "o-", color=COLOURS[corner], label=corner_label(corners[corner]))
        print(f"  {corner}: chain gain {', '.join(f'code {c} {g:.2f} dB' for c, g in zip(CHAIN_CODES, gains[corner]))}")
        if model:
            axes.plot(list(CODES), model[corner], "--", color=COLOURS[corner])
            error = max(abs(model[corner][code] - gain) for code, gain in zip(CHAIN_CODES, gains[corner]))
            print(f"  {corner}: model gain {min(model[corner]):.2f} to {max(model[corner]):.2f} dB over codes 0 to 15, "
                  f"at most {error:.2f} dB from the chain at codes {', '.join(map(str, CHAIN_CODES))}; "
                  f"the model bench's own chain run at code {MID_CODE} gives {model_chain[corner]:.2f} dB")
    axes.plot([], [], "o-", color="0.3", label="transistors")
    if model:
        axes.plot([], [], "--", color="0.3", label="model")
    else:
        print("note: the model curve is left out because --without-model was given")
    axes.set_xticks(list(CODES)[::3])
    save(chart, axes, "gain_code.png", location="lower right")


def plot_s11(options):
    corners = corner_table()
    out = f"{RUNS}/s11"
    found = simulate(options, CONFIG, "sweep_s11", CORNERS, out, code=[MID_CODE])
    s11_max = limit("s11", "max")

    chart, axes = new_figure(f"S11, code {MID_CODE}, {', '.join(CORNERS)}, extracted cores", "frequency (GHz)", "S11 (dB)")
    axes.axvspan(*BAND_GHZ, color="0.9", label=f"band, {BAND_GHZ[0]:.2f} to {BAND_GHZ[1]:.2f} GHz")
    axes.axhline(s11_max, color="0.4", linestyle=":", label=f"specification's limit, {s11_max} dB")
    lowest = 0.0
    for corner in CORNERS:
        frequency, s11 = read_s11_curve(folder_of(ROOT / out, "sweep_s11", found, corner, code=MID_CODE) / "s11_curve.txt")
        worst = band_worst(frequency, s11)
        printed = value_at(found, "sweep_s11", corner, "s11_db", code=MID_CODE)
        if abs(worst - printed) > S11_AGREEMENT_DB:
            raise PlotError(f"{corner}: the curve's worst in band is {worst:.3f} dB but the bench printed {printed} dB")
        if not (frequency[0] <= SWEEP_GHZ[0] + 1e-9 and frequency[-1] >= SWEEP_GHZ[1] - 1e-9):
            raise PlotError(f"{corner}: the sweep runs from {frequency[0]} to {frequency[-1]} GHz, short of {SWEEP_GHZ} GHz")
        axes.plot(frequency, s11, color=COLOURS[corner], label=corner_label(corners[corner]))
        print(f"  {corner}: worst S11 in band {worst:.2f} dB, least {min(s11):.2f} dB at {frequency[s11.argmin()]:.3f} GHz")
        lowest = min(lowest, min(s11))

    # room below the curves for the legend
    axes.set_ylim(bottom=lowest - 8, top=s11_max + 2)
    save(chart, axes, "s11.png", location="lower left")


def plot_noise(options):
    corners = corner_table()
    found = simulate(options, CONFIG, "sweep_noise", CORNERS, f"{RUNS}/noise", temp=NOISE_TEMPERATURES, code=[MID_CODE])

    chart, axes = new_figure(f"LNA noise figure, code {MID_CODE}, {', '.join(CORNERS)}, extracted cores", "temperature (C)", "noise figure (dB)")
    for corner in CORNERS:
        figures = [value_at(found, "sweep_noise", corner, "nf_db", temp=temp, code=MID_CODE) for temp in NOISE_TEMPERATURES]
        axes.plot(NOISE_TEMPERATURES, figures, "o-", color=COLOURS[corner], label=corner_label(corners[corner], swept=("temp",)))
        print(f"  {corner}: noise figure {min(figures):.2f} to {max(figures):.2f} dB from {NOISE_TEMPERATURES[0]} to {NOISE_TEMPERATURES[-1]} C")
    save(chart, axes, "noise_temperature.png")


def plot_supply(options):
    found = simulate(options, CONFIG, "sweep_chain", ["tt"], f"{RUNS}/supply", vdd=SUPPLIES, temp=SUPPLY_TEMPERATURES, code=[MID_CODE])

    chart, axes = new_figure(f"Conversion gain, tt process, code {MID_CODE}, extracted cores", "supply (V)", "conversion gain (dB)")
    for temp in SUPPLY_TEMPERATURES:
        gains = [value_at(found, "sweep_chain", "tt", "gain_db", vdd=vdd, temp=temp, code=MID_CODE) for vdd in SUPPLIES]
        axes.plot(SUPPLIES, gains, "o-", color=COLOURS[temp], label=f"{temp} C")
        print(f"  tt {temp} C: gain {', '.join(f'{v} V {g:.2f} dB' for v, g in zip(SUPPLIES, gains))}, rise {gains[-1] - gains[0]:.2f} dB")
    axes.set_xticks(SUPPLIES)
    save(chart, axes, "gain_supply.png")


def plot_irr_lo(options):
    gain_ratio, phase_error = options.quadrature
    chain = irr_db(gain_ratio, phase_error, LO_ERROR_DEGREES)
    lo_alone = irr_db(1.0, 0.0, LO_ERROR_DEGREES)

    chart, axes = new_figure(f"Image rejection, chain with g = {gain_ratio:.4f} and e = {phase_error:+.2f} deg",
                             "LO quadrature error (deg)", "image rejection (dB)")
    axes.plot(LO_ERROR_DEGREES, chain, color="tab:green", label="chain and LO")
    axes.plot(LO_ERROR_DEGREES, lo_alone, "--", color="0.5", label="LO error alone")
    for degrees in (-2, -1, 1, 2):
        print(f"  LO error {degrees:+d} deg: IRR {irr_db(gain_ratio, phase_error, degrees):.1f} dB")
    save(chart, axes, "irr_lo_error.png", location="lower center")


PLOT_FUNCTIONS = {"gain_code": plot_gain_code, "s11": plot_s11, "noise": plot_noise, "supply": plot_supply,
                  "irr_lo": plot_irr_lo}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs, written to doc/plots.")
    parser.add_argument("plots", nargs="*", help=f"any of {', '.join(PLOT_FUNCTIONS)} (default all)")
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim (default 2)")
    parser.add_argument("--without-model", action="store_true", help="draw gain_code from the transistors alone")
    parser.add_argument("--reuse", action="store_true", help="redraw from the runs left in build/plots, running nothing")
    parser.add_argument("--quadrature", nargs=2, type=float, metavar=("G", "E"),
                        help="the chain's Q over I gain ratio and phase error in degrees, for irr_lo")
    options = parser.parse_args(argv)
    unknown = set(options.plots) - set(PLOT_FUNCTIONS)
    if unknown:
        parser.error(f"no plot named {', '.join(sorted(unknown))}; the plots are {', '.join(PLOT_FUNCTIONS)}")
    if "irr_lo" in options.plots and options.quadrature is None:
        parser.error("irr_lo needs --quadrature G E, the chain's measured Q over I gain ratio and phase error")

    names = options.plots or list(PLOT_FUNCTIONS)
    if not options.plots and options.quadrature is None:
        print("note: irr_lo is left out because --quadrature was not given")
        names.remove("irr_lo")

    pyplot()
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"{name}:", flush=True)
        try:
            PLOT_FUNCTIONS[name](options)
        except PlotError as error:
            sys.exit(f"error: {name}: {error}")


if __name__ == "__main__":
    main()
