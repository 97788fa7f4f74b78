#!/usr/bin/env python3
"""Runs the yield samples at 1.62 V through signoff, at typical, slow and fast process, and writes doc/yield.rst, whatever its outcome."""
import argparse
import datetime
import math
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from frontend.yield_bench import LIMITS, RAMPS, SUPPLY, TEMPERATURES, failures, spread, worst  # noqa: E402

SAMPLES = 200
PROCESS_SAMPLES = 50
REQUIRED_YIELD = 0.99
CONFIG = "yield/yield.toml"
BENCH = "yield"

# process corners of yield/yield.toml: title, and whether the specification's yield applies
CORNERS = {"tt": ("typical", "", True), "ss": ("slow", " (ss, resistors and capacitors high)", False),
           "ff": ("fast", " (ff, resistors and capacitors low)", False)}
DOC = ROOT / "doc" / "yield.rst"

LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
FAILED = re.compile(r"^yield bench failed: .*$", re.M)

TITLES = {"gain": "Trimmed conversion gain, I path", "q_gain": "Trimmed conversion gain, Q path",
          "irr": "Image rejection, trimmed", "sat_margin": "Least Vds - Vdsat, LNA and both mixers",
          "iref_ratio": "Reference current after the ramp over its designed value",
          "startup_current": "Start-up circuit current after the ramp"}
UNITS = {"db": "dB", "mv": "mV", "na": "nA"}


def signoff_command(corner, samples, jobs, out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples), "--out", out, "-j", str(jobs)]


def parse_figures(text):
    """{figure: value} from the 'name = number' lines of one sample's log.

    A value that is not a finite number, and a name printed twice, are kept as text, so the judgement fails them.
    """
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, word = match[1], match[2].strip()
        try:
            value = float(word)
        except ValueError:
            value = word
        if isinstance(value, float) and not math.isfinite(value):
            value = word
        figures[name] = f"printed twice ({figures[name]}, {word})" if name in figures else value
    return figures


def collect(out, samples, corner="tt"):
    """{seed: (figures, reasons)} for seeds 1 to samples, from each run's command.log; reasons empty for a pass."""
    results = {}
    for seed in range(1, samples + 1):
        log = Path(out) / "spec" / BENCH / f"{corner}_sample_{seed}" / "command.log"
        if not log.is_file():
            results[seed] = ({}, [f"no log at {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log}"])
            continue
        text = log.read_text(errors="replace")
        figures = parse_figures(text)
        reasons = failures(figures)
        reasons += FAILED.findall(text) if reasons else []
        results[seed] = (figures, reasons)
    return results


def describe(name):
    """Title, limit and unit of a judged figure, from its name."""
    least, most = LIMITS[name]
    words = name.split("_")
    unit = UNITS.get(words[-1], "")
    if unit:
        words = words[:-1]
    place = next(word for word in words if word in TEMPERATURES)
    ramp = next((word for word in words if word in RAMPS), None)
    kind = "_".join(words[:words.index(place)])
    title = f"{TITLES[kind]}, {TEMPERATURES[place]} C" + (f", {spaced(ramp)} ramp" if ramp else "")
    limit = f"at least {least:g}" if least is not None else f"at most {most:g}"
    return title, f"{limit} {unit}".strip(), unit


def spaced(ramp):
    return re.sub(r"(\d)([a-z]+)$", r"\1 \2", ramp)


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.rstrip() if done.returncode == 0 else None


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def sigmas(margin):
    if math.isinf(margin):
        return "no spread" if margin > 0 else "no spread, beyond the limit"
    return f"{margin:.1f}"


def corner_section(corner, run):
    """Result rows of one process corner: its statistics, codes and failed samples."""
    title = CORNERS[corner][0]
    results = run["results"]
    figures_by_seed = {seed: figures for seed, (figures, _) in results.items()}
    heading = f"{title[0].upper()}{title[1:]} process, {len(results)} samples"
    lines = [heading, "~" * len(heading), ""]
    rows = []
    for name in LIMITS:
        label, limit, unit = describe(name)
        found, stats = worst(figures_by_seed, name), spread(figures_by_seed, name)
        if found is None or stats is None:
            rows.append([label, limit, "fewer than two samples gave it", "", "", "", ""])
            continue
        count, mean, deviation, margin = stats
        rows.append([label, limit, f"{found[1]:.4g} {unit}".strip(), str(found[0]), f"{mean:.4g}",
                     f"{deviation:.3g}", sigmas(margin)])
    lines += table(["Figure", "Limit", "Worst", "Seed", "Mean", "Std. dev.", "Margin (sigma)"], rows)
    codes = [figures.get("code") for figures in figures_by_seed.values() if isinstance(figures.get("code"), float)]
    if codes:
        lines += [f"The procedure picked codes {min(codes):g} to {max(codes):g}.", ""]
    failed = {seed: reasons for seed, (_, reasons) in results.items() if reasons}
    if failed:
        lines += table(["Failed seed", "Cause"], [[str(seed), "; ".join(reasons)] for seed, reasons in failed.items()])
    else:
        lines += ["No sample failed.", ""]
    return lines


def source_state():
    """The commit and the tracked changes that the runs start from, read before they start."""
    return git("rev-parse", "HEAD") or "unknown (git rev-parse HEAD failed)", git("status", "--porcelain", "--untracked-files=no")


def write_record(runs, path=DOC, source=None):
    """doc/yield.rst from {corner: run}, each run holding results, command, printed, started, clock and cpu seconds.

    Returns whether the typical run meets the specification's yield.
    """
    commit, changed = source or source_state()
    temperatures = " and ".join(f"{temp} C" for temp in TEMPERATURES.values())
    ramps = " and ".join(map(spaced, RAMPS))
    counts = ", ".join(f"{len(run['results'])} at {CORNERS[corner][0]}" for corner, run in runs.items())

    lines = [".. generated by scripts/yield_record.py (make yield); do not edit", "",
             "Yield at 1.62 V", "===============", "",
             f"The yield run draws mismatch samples with fixed seeds ({counts} process) and judges each one as a "
             f"trimmed part at {SUPPLY} V. The slow and fast samples take the process, resistor and capacitor corners "
             "of the sign-off corners. A sample is simulated in one ngspice process, so its reading, its trim and "
             "its evaluations see one draw. It is read at code 8, 27 C and 1.8 V, the production procedure picks its "
             f"code from that reading, and at that code it is judged at {temperatures} on the conversion gain of the "
             "I and Q paths, the image rejection, the least Vds - Vdsat of the LNA and mixer devices, and start-up "
             f"after supply ramps from 0 to {SUPPLY} V in {ramps}. A sample passes when every figure meets its "
             "limit, and a sample with a missing or unreadable figure counts as failed.", "",
             "The gains, the image rejection and the margins come from one 120 ns transient with both LOs running and "
             "the -40 dBm tone at the RF pins. The margins are taken over its last 100 ns, where the tone and the IF "
             "swing take the transconductors' least margin below that of the saturation testbench, which runs "
             "without the tone. The sense devices that read the margins copy each device's terminal voltages and "
             "draw their own mismatch. Start-up runs with the LOs and the tone off and the code pins rising with the "
             "supply, and compares the reference current at the end of the run with its operating point at the "
             "designed state. The margin of a figure is its mean's distance from the limit in sample standard "
             "deviations.", ""]
    summaries = {run["printed"] for run in runs.values()}
    plain = [re.search(r"(?m)^Not a sign-off\. (.*?);", printed) for printed in summaries]
    named = {match[1] for match in plain if match and match[1].startswith("Schematic of ")}
    if len(named) == 1 and all(plain):
        *others, last = named.pop().removeprefix("Schematic of ").split(", ")
        schematic = f"Every run's summary named {' and '.join(filter(None, [', '.join(others), last]))} as schematic."
    else:
        schematic = "The runs printed no single summary of the netlists they used."
    lines += ["The drawn cells (lna_core, mixer_core and trim_mirror) are simulated from their extracted layouts, "
              f"capacitance only, and the other blocks from their schematics. {schematic}", ""]

    lines += ["Result", "------", ""]
    met = False
    rows = []
    for corner, run in runs.items():
        title, detail, judged = CORNERS[corner]
        results = run["results"]
        passed = sum(1 for _, reasons in results.values() if not reasons)
        share = passed / len(results)
        if judged:
            met = share >= REQUIRED_YIELD and len(results) == SAMPLES
            requirement = f"at least {REQUIRED_YIELD:.0%} of {SAMPLES} samples"
            verdict = "met" if met else "not met" if len(results) == SAMPLES else "not judged, short run"
        else:
            requirement, verdict = "recorded, no limit of its own", "every sample passed" if passed == len(results) else "failures listed"
        rows.append([f"Yield, {title} process{detail}", requirement, f"{passed} of {len(results)} ({share:.1%})", verdict])
    lines += table(["Figure", "Requirement", "Result", "Status"], rows)
    typical = runs.get("tt")
    if typical is None or len(typical["results"]) != SAMPLES:
        lines += [f"The typical run does not have {SAMPLES} samples, so this record does not stand as the yield "
                  "record.", ""]

    lines += ["Statistics", "----------", ""]
    for corner, run in runs.items():
        lines += corner_section(corner, run)

    lines += ["Run", "---", ""]
    state = "clean" if changed == "" else "unknown" if changed is None else \
        "with uncommitted changes to " + ", ".join(f"``{line[3:]}``" for line in changed.splitlines())
    rows = [["Seeds", "1 up to each run's sample count, signoff's fixed sample seeds"],
            ["Commit", f"``{commit}``, tree {state}"]]
    for corner, run in runs.items():
        samples = len(run["results"])
        rows += [[f"Command, {CORNERS[corner][0]}", f"``{shlex.join(run['command'])}``"],
                 [f"Run time, {CORNERS[corner][0]}",
                  f"started {run['started'].strftime('%Y-%m-%d %H:%M UTC')}, {run['clock'] / 60:.0f} minutes on the "
                  f"clock, {run['cpu'] / 60:.0f} CPU minutes ({run['cpu'] / samples:.0f} s a sample)"]]
    lines += table(["Item", "Value"], rows)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return met


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=7, help="cores for signoff (default 7)")
    parser.add_argument("--out", default="build/yield", help="signoff's run folders go under it, each emptied first")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="typical samples to draw; a record of fewer than 200 says that it does not stand")
    parser.add_argument("--process-samples", type=int, default=PROCESS_SAMPLES,
                        help=f"samples at slow and at fast process (default {PROCESS_SAMPLES})")
    parser.add_argument("--doc", type=Path, default=DOC, help="where the record goes")
    args = parser.parse_args(argv)
    if args.samples < 2 or args.process_samples < 2 or args.jobs < 1:
        parser.error("--samples and --process-samples take 2 or more and -j 1 or more")

    out = ROOT / args.out
    if not out.resolve().is_relative_to(ROOT / "build") or out.resolve() == ROOT / "build":
        parser.error("--out must be a folder under build/, because it is emptied first")
    runs = {}
    source = source_state()
    cpu_before = 0.0
    for corner in CORNERS:
        samples = args.samples if corner == "tt" else args.process_samples
        folder = out / corner
        shutil.rmtree(folder, ignore_errors=True)
        command = signoff_command(corner, samples, args.jobs, str(folder.relative_to(ROOT)))
        started = datetime.datetime.now(datetime.timezone.utc)
        begin = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr, end="", flush=True)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime
        runs[corner] = {"results": collect(folder, samples, corner), "command": command, "printed": done.stdout,
                        "started": started, "clock": time.monotonic() - begin, "cpu": cpu - cpu_before}
        cpu_before = cpu
    met = write_record(runs, args.doc, source)
    print(args.doc.read_text())
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
