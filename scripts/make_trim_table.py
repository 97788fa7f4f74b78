#!/usr/bin/env python3
"""Writes frontend/trim_table.json from the typical LNA gain at every code and the typical chain run at mid code."""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from frontend.trim import PIN_AMPLITUDE_V  # noqa: E402
CONFIG = "signoff/frontend.toml"


def figures(bench, *extra):
    """{code: {figure: value}} from one signoff sim run at the typical corner (code None where the run sets none)."""
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "4", *extra], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"signoff sim {bench} failed:\n{done.stdout}{done.stderr}")
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"{bench} tt(?: code=(\S+))?: (.*)$", line)
        if match:
            code = int(float(match[1])) if match[1] else None
            found[code] = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", match[2])}
    if not found:
        sys.exit(f"signoff sim {bench} printed no figures:\n{done.stdout}")
    return found


def main():
    codes = range(16)
    lna = figures("lna_gain", "--at", "code=" + ",".join(map(str, codes)))
    shift = {code: lna[code]["gain_db"] - lna[8]["gain_db"] for code in codes}
    chain = figures("chain")[None]
    pin_error = 20 * math.log10(chain["rf_amplitude_mv"] * 1e-3 / PIN_AMPLITUDE_V)
    table = {
        "generated_by": "scripts/make_trim_table.py: lna_gain (AC, every code) and chain (transient, code 8), typical corner, schematic",
        "target_gain_db": round(chain["gain_db"], 4),
        "pin_error_db": round(pin_error, 4),
        "gain_db": {str(code): round(chain["gain_db"] + shift[code], 4) for code in codes},
    }
    (ROOT / "frontend" / "trim_table.json").write_text(json.dumps(table, indent=1) + "\n")
    print(json.dumps(table, indent=1))


if __name__ == "__main__":
    main()
