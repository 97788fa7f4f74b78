import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import trim
from .conversion import WINDOW_S
from .measure import MeasureError, read_wrdata
from .ngspice_shared import SimulationError
from .quadrature import quadrature_conversion
from .trim_bench import READ_AT, SAVED, TRANSIENT, Chain, chain_circuit

ROOT = Path(__file__).resolve().parent.parent
SENSE_DEVICES = ROOT / "benches" / "sense_devices.inc"
SENSE_BIAS = ROOT / "benches" / "sense_bias.inc"

SUPPLY = 1.62
TEMPERATURES = {"cold": -40, "hot": 85}

# ramp time, and the transient that runs it and holds the supply long enough after it
RAMPS = {"10us": ("10u", "tran 20n 30u 0 100n"), "1ms": ("1m", "tran 2u 3m 0 10u")}

REFERENCE_CORE = "@m.xsense_ref_core.msky130_fd_pr__nfet_01v8[id]"
STARTUP_PULL = "@m.xsense_ref_pull.msky130_fd_pr__pfet_01v8[id]"
STARTUP_KICK = "@m.xsense_ref_kick.msky130_fd_pr__nfet_01v8[id]"


def _limits():
    limits = {}
    for place in TEMPERATURES:
        limits[f"gain_{place}_db"] = (14.0, None)
        limits[f"q_gain_{place}_db"] = (14.0, None)
        limits[f"irr_{place}_db"] = (35.0, None)
        limits[f"sat_margin_{place}_mv"] = (50.0, None)
        for ramp in RAMPS:
            limits[f"iref_ratio_{place}_{ramp}"] = (0.95, None)
            limits[f"startup_current_{place}_{ramp}_na"] = (None, 1000.0)
    return limits


# the specification's limits, (least, most), for every figure that a sample is judged on
LIMITS = _limits()


def failures(figures):
    """Why one sample fails, from its {figure: value}; an empty list is a pass."""
    code = figures.get("code")
    reasons = [] if code in trim.CODES and not isinstance(code, bool) else [f"code is {code!r}, not one of 0 to 15"]
    for name, (least, most) in LIMITS.items():
        value = figures.get(name)
        if value is None:
            reasons.append(f"{name} missing")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            reasons.append(f"{name} is {value!r}, not a number")
        elif least is not None and value < least:
            reasons.append(f"{name} = {value:g}, under {least:g}")
        elif most is not None and value > most:
            reasons.append(f"{name} = {value:g}, over {most:g}")
    return reasons


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def worst(samples, name):
    """(seed, value) of the sample nearest the figure's limit, from {seed: {figure: value}}; None if no sample has it."""
    least, _ = LIMITS[name]
    found = [(seed, figures[name]) for seed, figures in samples.items() if _number(figures.get(name))]
    if not found:
        return None
    if least is not None:
        return min(found, key=lambda item: (item[1], item[0]))
    return max(found, key=lambda item: (item[1], -item[0]))


def spread(samples, name):
    """(count, mean, standard deviation, margin to the limit in standard deviations) of one figure.

    Taken over the samples of {seed: {figure: value}} that gave it as a number; None when fewer than two did. The
    margin is infinite, with the sign of the mean's side of the limit, when every sample gave the same value.
    """
    least, most = LIMITS[name]
    values = np.array([figures[name] for figures in samples.values() if _number(figures.get(name))], float)
    if len(values) < 2:
        return None
    mean, deviation = float(values.mean()), float(values.std(ddof=1))
    distance = mean - least if least is not None else most - mean
    margin = distance / deviation if deviation > 0 else math.copysign(math.inf, distance)
    return len(values), mean, deviation, margin


def least_margin_mv(columns, start):
    """Least Vds - Vdsat, in mV, over every margin column from time start on."""
    time = columns.get("time")
    margins = [values for name, values in columns.items() if name.startswith("margin_")]
    if time is None or not margins:
        raise MeasureError(f"no time or margin columns among {list(columns)}")
    late = time >= start
    if not late.any():
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {start:g} s")
    return 1e3 * min(float(np.min(values[late])) for values in margins)


def sense_devices(path=SENSE_DEVICES):
    """(name, model) of each sense device."""
    found = re.findall(r"(?im)^xsense_(\w+)(?:\s+\S+){4}\s+sky130_fd_pr__(\w+)", Path(path).read_text())
    if not found:
        raise MeasureError(f"{path} holds no sense devices")
    return found


def _replace_line(text, pattern, lines):
    found = re.findall(rf"(?im)^{pattern}$", text)
    if len(found) != 1:
        raise MeasureError(f"the chain circuit has {len(found)} lines like {pattern!r}, not one")
    return re.sub(rf"(?im)^{pattern}$", lambda _: "\n".join(lines), text)


def part_circuit():
    """The chain bench's circuit, with the supply, code and enable pins ramping from 0 while held is 0, and the sense devices."""
    supply = ["vsupply vdd 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})"]
    register_pins = []
    for bit in range(4):
        level = f"(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))"
        register_pins += [f"vcode{bit} code_src{bit} 0 dc {{vdd*held*{level}}} pwl(0 {{vdd*held*{level}}} {{tramp}} {{vdd*{level}}})",
                      f"rcode{bit} code_src{bit} code{bit} 1k"]
    register_pins += ["venable enable_src 0 dc {vdd*held} pwl(0 {vdd*held} {tramp} {vdd})", "renable enable_src enable 1k"]
    circuit = _replace_line(chain_circuit(), r"vsupply\s.*", supply)
    circuit = _replace_line(circuit, r"""\.include\s+["']?\S*register_pins\.inc["']?[ \t]*""", register_pins)
    return "\n".join([
        circuit,
        ".param held=1",
        ".param tramp=10u",
        f'.include "{SENSE_DEVICES}"',
        f'.include "{SENSE_BIAS}"',
        # the reference also has a zero-current state, so its operating point is held at the designed one
        ".nodeset v(xdut.xreference.vn)=0.65 v(xdut.xreference.vp)={vdd-1.2}"])


class Part(Chain):
    """One mismatch sample of the chain, in one ngspice process from its reading to its last evaluation."""

    def __init__(self, folder, log):
        self.devices = sense_devices()
        super().__init__(folder, log, name="yield", circuit=part_circuit())

    def _run(self, commands):
        for command in commands:
            self.spice.command(command)

    def chain(self, code, vdd, temp, margins=True):
        """Both paths' figures (see quadrature_conversion) and, with margins, the least Vds - Vdsat in mV over the Fourier window."""
        self.runs += 1
        waveform = self.folder / f"yield_{self.runs}.txt"
        margin_file = self.folder / f"yield_{self.runs}_margins.txt"
        self.set_point(code, vdd, temp)
        commands = []
        if margins:
            vectors = [(name, f"@m.xsense_{name}.msky130_fd_pr__{model}") for name, model in self.devices]
            commands += [f"save {device}[vds] {device}[vdsat]" for _, device in vectors]
        commands += [TRANSIENT, "let rf = v(rf_p) - v(rf_n)", "let if_i = v(if_i_p) - v(if_i_n)",
                     "let if_q = v(if_q_p) - v(if_q_n)", f"wrdata {waveform} rf if_i if_q"]
        if margins:
            commands += [f"let margin_{name} = {device}[vds] - {device}[vdsat]" for name, device in vectors]
            commands.append(f"wrdata {margin_file} " + " ".join(f"margin_{name}" for name, _ in vectors))
        self._run(commands + ["destroy all", "delete all", f"save {SAVED}"])

        figures = quadrature_conversion(read_wrdata(waveform))
        waveform.unlink()
        margin = None
        if margins:
            margin = least_margin_mv(read_wrdata(margin_file), WINDOW_S[0])
            margin_file.unlink()
        return figures, margin

    def _last_values(self, analysis, vectors):
        """{name: last point} of each device vector after one analysis."""
        commands = ["delete all", "save " + " ".join(vectors.values()), analysis]
        for name, vector in vectors.items():
            # an operating point gives scalars, which ngspice refuses to index
            if analysis == "op":
                commands.append(f"let {name} = {vector}")
            else:
                commands += [f"let {name}_all = {vector}", f"let {name} = {name}_all[length({name}_all) - 1]"]
        self._run(commands)
        printed = "\n".join(self.spice.command("print " + " ".join(vectors)))
        self._run(["destroy all", "delete all", f"save {SAVED}"])
        values = dict(re.findall(r"(?m)^\s*(\w+) = (\S+)", printed))
        try:
            return {name: float(values[name]) for name in vectors}
        except (KeyError, ValueError):
            raise MeasureError(f"{analysis} printed no value for {list(vectors)}: {printed!r}") from None

    def start_up(self, code, vdd, temp):
        """{ramp: (reference current after the ramp over its designed value, start-up current in nA)}, LO and RF off."""
        # the lo and rf stay off after this, so start-up runs come last in a sample
        self._run(["alterparam held=1", "alterparam lo_emf=0", "alterparam rf_emf=0"])
        self.set_point(code, vdd, temp)
        designed = self._last_values("op", {"core": REFERENCE_CORE})["core"]
        if not designed > 0:
            raise MeasureError(f"the designed reference current is {designed:g} A")
        results = {}
        for ramp, (rise, analysis) in RAMPS.items():
            self._run(["alterparam held=0", f"alterparam tramp={rise}"])
            self.set_point(code, vdd, temp)
            end = self._last_values(analysis, {"core": REFERENCE_CORE, "pull": STARTUP_PULL, "kick": STARTUP_KICK})
            results[ramp] = (end["core"] / designed, 1e9 * (abs(end["pull"]) + abs(end["kick"])))
        return results


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}

    def report(name, value, digits=4):
        figures[name] = value
        print(f"{name} = {value:.{digits}f}")

    with open(folder / "yield_ngspice.log", "w") as log:
        try:
            part = Part(folder, log)
            read, _ = part.chain(trim.MID_CODE, *READ_AT, margins=False)
            report("read_if_mv", read["if_amplitude"] * 1e3, 5)
            report("read_q_mv", read["q_if_amplitude"] * 1e3, 5)
            code = trim.pick_code(read["if_amplitude"], read["q_if_amplitude"])
            figures["code"] = code
            print(f"code = {code}")
            for place, temp in TEMPERATURES.items():
                trimmed, margin = part.chain(code, SUPPLY, temp)
                report(f"gain_{place}_db", trimmed["gain_db"])
                report(f"q_gain_{place}_db", trimmed["q_gain_db"])
                report(f"irr_{place}_db", trimmed["irr_db"], 2)
                report(f"sat_margin_{place}_mv", margin, 2)
            for place, temp in TEMPERATURES.items():
                for ramp, (ratio, current) in part.start_up(code, SUPPLY, temp).items():
                    report(f"iref_ratio_{place}_{ramp}", ratio, 5)
                    report(f"startup_current_{place}_{ramp}_na", current, 3)
        except (SimulationError, MeasureError, trim.TrimError, KeyError) as error:
            print("passes = 0")
            sys.exit(f"yield bench failed: {error}")
    print(f"passes = {int(not failures(figures))}")


if __name__ == "__main__":
    main()
