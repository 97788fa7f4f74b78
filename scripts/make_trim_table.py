#!/usr/bin/env python3
"""Writes frontend/trim_table.json: typical chain gain and pin error against code, from the lna_gain and chain benches."""
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/frontend.toml"

sys.path.insert(0, str(ROOT))
from frontend.trim import CODES, MID_CODE  # noqa: E402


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
    lna = figures("lna_gain", "--at", "code=" + ",".join(map(str, CODES)))
    shift = {code: lna[code]["gain_db"] - lna[MID_CODE]["gain_db"] for code in CODES}
    chain = figures("chain")[None]["gain_db"]
    table = {
        "generated_by": "scripts/make_trim_table.py: lna_gain (AC, every code) and chain (transient, code 8), typical corner, drawn cores extracted",
        "gain_db": {str(code): round(chain + shift[code], 4) for code in CODES},
        "pin_error_db": {str(code): round(lna[code]["pin_error_db"], 4) for code in CODES},
    }
    (ROOT / "frontend" / "trim_table.json").write_text(json.dumps(table, indent=1) + "\n")
    print(json.dumps(table, indent=1))


if __name__ == "__main__":
    main()
