#!/usr/bin/env python3
"""Writes frontend/trim_table.json, the trim procedure's map, from model bench runs at the reading's 27 C and 1.8 V."""
import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/frontend.toml"
OUT = ROOT / "build" / "trim_table"
READ_AT = ["--at", "temp=27", "--at", "vdd=1.8"]

sys.path.insert(0, str(ROOT))
from frontend.model import CODES, MID_CODE, Model, ModelError  # noqa: E402
from frontend.trim import correction_slope  # noqa: E402


def model_runs(corner, out, jobs, samples=0, reuse=False):
    """Models of the model bench's runs at one corner (its mismatch samples only, if any), from their block results."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, *READ_AT, "--out", str(out.relative_to(ROOT)), "-j", str(jobs)]
    if samples:
        command += ["--samples", str(samples)]
    if not reuse:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            sys.exit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    found = {}
    for path in sorted((out / "spec" / "model").glob("*/model_blocks.json")):
        if samples and "_sample_" not in path.parent.name:
            continue
        try:
            found[path.parent.name] = Model(json.loads(path.read_text()))
        except (ValueError, ModelError) as error:
            sys.exit(f"{path}: {error}")
    expected = samples or 1
    if len(found) != expected:
        sys.exit(f"{' '.join(command)} left {len(found)} block results, not {expected}")
    return found, " ".join(command[1:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=12)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/trim_table")
    arguments = parser.parse_args()

    runs, commands = {}, []
    for corner in ("tt", "ss_cold", "ff_hot"):
        found, command = model_runs(corner, OUT / corner, arguments.jobs, reuse=arguments.reuse)
        runs.update({f"{corner} process": model for model in found.values()})
        commands.append(command)
    found, command = model_runs("tt", OUT / "samples", arguments.jobs, arguments.samples, arguments.reuse)
    runs.update(found)
    commands.append(command)

    typical = runs["tt process"]
    table = {
        "generated_by": "scripts/make_trim_table.py from the model (frontend/model.py) of each model bench run, "
                        "drawn cores extracted: signoff " + "; signoff ".join(commands),
        "typical_reading_db": round(typical.reading_db(), 4),
        "gain_per_reading_db": round(correction_slope([(model.reading_db(), model.gain_db(MID_CODE)) for model in runs.values()],
                                                      (typical.reading_db(), typical.gain_db(MID_CODE))), 4),
        "gain_shift_db": {str(code): round(typical.gain_db(code) - typical.gain_db(MID_CODE), 4) for code in CODES},
        "runs": {name: {"reading_db": round(model.reading_db(), 4), "gain_db": round(model.gain_db(MID_CODE), 4)}
                 for name, model in runs.items()},
    }
    (ROOT / "frontend" / "trim_table.json").write_text(json.dumps(table, indent=1) + "\n")
    print(json.dumps(table, indent=1))


if __name__ == "__main__":
    main()
