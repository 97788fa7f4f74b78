import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import two_tone
from .conversion import IF_HZ, RF_HZ, WINDOW_S
from .measure import MeasureError, read_wrdata, tone_amplitude, window_means, window_phasors
from .model import CODES, MID_CODE, Model, ModelError
from .ngspice_shared import SimulationError
from .trim_bench import ROOT, TRANSIENT, Chain

PROBES = ROOT / "benches" / "model_probes.inc"
LO_HZ = 2.41e9
LNA_CODES = (0, 4, 8, 12, 15)
LINEARITY_CODES = (8, 15)
LINEARITY_GAINS = ("gate_source_gain", "mixer_gate_source_gain", "tank_gain", "lna_feedback", "mixer_feedback")

# differential swept-bias ranges, in amperes into each stage's input
SWEEPS = {
    "lna": ("iprobe_lna", 2e-6),
    "buffer": ("iprobe_buffer", 150e-6),
}
SWEEP_POINTS = 41

# steering current that holds the switch quad at one lo phase, per volt across the lo gates
STEER_PROBE_A = 10e-6
FROZEN_PHASES = 8

# tank drive of the mixer-only run, near the tank swing of a -40 dBm tone
TANK_DRIVE_A = 35e-6

# -40 dBm available a tone, as emf a pin
TONE_EMF_V = 4.472e-3
TWO_TONE_TRANSIENT = "tran 10p 250n 0 10p"

# staircase at the i mixer's gates
# At tt, 17 steps to 0.4 V at the drive (0.18 V gate-source) put a3 within 0.3% of 33 steps under the fit
# of degree 7, where 13 steps to 0.3 V lose 2%. Through 200 ohms the gate-source voltage settles in 4 lo
# periods, and a3 read after 4 lies within 0.3% of a3 read after 10, so each step holds 6 periods and the
# last 2 are read. The lo gate bias moves a3 by under 0.3% over its first 20 ns.
STAIR_REACH_V = 0.4
STAIR_STEPS = 17
STAIR_PERIODS = 6
STAIR_READ_PERIODS = 2
STAIR_FIRST_S = 4e-9
STAIR_RAMP_S = 50e-12
DRIVE_OHMS = 200
HOLD_FARADS = 10e-9
OPEN_OHMS = 1e12
OPEN_FARADS = 1e-18

GATE_SOURCE = {
    "lna": "v(xdut.xlna.g_p) - v(xdut.xlna.s_p) - v(xdut.xlna.g_n) + v(xdut.xlna.s_n)",
    "mixer": "v(xdut.xmixer_i.g_p) - v(xdut.xmixer_i.s_p) - v(xdut.xmixer_i.g_n) + v(xdut.xmixer_i.s_n)",
}

NODES = {
    "tank": "v(xdut.lna_p) - v(xdut.lna_n)",
    "mixer_out": "v(xdut.mixer_i_p) - v(xdut.mixer_i_n)",
    "if": "v(if_i_p) - v(if_i_n)",
    "mixer_source": "v(xdut.xmixer_i.s_p) - v(xdut.xmixer_i.s_n)",
}


def staircase():
    """Offsets of the staircase, the deck line of its source vstair, and each step's read window."""
    period = 1 / LO_HZ
    offsets = np.linspace(-STAIR_REACH_V, STAIR_REACH_V, STAIR_STEPS)
    points, windows = [(0.0, offsets[0])], []
    end = STAIR_FIRST_S
    for index, offset in enumerate(offsets):
        end += STAIR_PERIODS * period
        windows.append((end - STAIR_READ_PERIODS * period, end))
        if index + 1 < len(offsets):
            points += [(end, offset), (end + STAIR_RAMP_S, offsets[index + 1])]
    pairs = [f"{time:.9e} {offset:.6f}" for time, offset in points]
    rows = ["+ " + " ".join(pairs[start:start + 5]) for start in range(0, len(pairs), 5)]
    return offsets, "\n".join(["vstair stair 0 dc 0 pwl(", *rows, "+ )"]), windows


def printed(lines, name):
    """The value an ngspice print gave one scalar."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", "\n".join(lines))
    if len(found) != 1:
        raise MeasureError(f"ngspice printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]!r} is not a number") from None


class ModelBench:

    def __init__(self, folder, log):
        # The staircase goes into the deck itself, because an alter of a pwl source's vector through
        # libngspice garbled the waveform once the vector ran past about 1000 characters.
        self.offsets, stair_source, self.windows = staircase()
        self.chain = Chain(folder, log, name="model", extra=[f'.include "{PROBES}"', stair_source])
        self.spice = self.chain.spice
        self.folder = folder
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])

    def run(self, *commands):
        lines = []
        for command in commands:
            lines += self.spice.command(command)
        return lines

    def values(self, names, *commands):
        lines = self.run(*commands, "print " + " ".join(names))
        return {name: printed(lines, name) for name in names}

    def point(self, code, **params):
        for name, value in params.items():
            self.run(f"alterparam {name}={value}")
        self.chain.set_point(code, self.vdd, self.temp)
        self.run("delete all", "save all")

    def lna_at(self, code):
        """LNA current, pin-to-tank gain, pin error, emf-to-tank gain and noise factor at the RF tone."""
        self.point(code)
        current = self.values(["lna_current_ma"], "op",
                              "let lna_current_ma = (l.xdut.xlna.xls_p.l1#branch + l.xdut.xlna.xls_n.l1#branch) * 1e3")
        gains = self.values(
            ["tank_gain", "emf_gain", "pin_gain", "gate_source_gain", "mixer_gate_source_gain", "lna_feedback", "mixer_feedback"],
            f"ac lin 1 {RF_HZ} {RF_HZ}",
            "let pin = v(rf_p) - v(rf_n)",
            "let tank_gain = mag((v(xdut.lna_p) - v(xdut.lna_n)) / pin)",
            "let emf_gain = mag(v(xdut.lna_p) - v(xdut.lna_n))",
            "let pin_gain = mag(2 * pin)",
            f"let lna_gs = {GATE_SOURCE['lna']}",
            f"let mixer_gs = {GATE_SOURCE['mixer']}",
            "let gate_source_gain = mag(lna_gs / pin)",
            "let mixer_gate_source_gain = mag(mixer_gs / pin)",
            # series feedback 1 + T, with T the source voltage over the gate-source voltage
            "let lna_feedback = mag(1 + (v(xdut.xlna.s_p) - v(xdut.xlna.s_n)) / lna_gs)",
            "let mixer_feedback = mag(1 + (v(xdut.xmixer_i.s_p) - v(xdut.xmixer_i.s_n)) / mixer_gs)")
        self.run("destroy all")
        nf_db = self.chain.noise_figure(code, self.vdd, self.temp, RF_HZ)
        return {
            "code": code,
            "current_ma": current["lna_current_ma"],
            "gain_db": 20 * math.log10(gains["tank_gain"]),
            "pin_error_db": 20 * math.log10(gains["pin_gain"]),
            "emf_gain": gains["emf_gain"],
            "noise_factor": 10 ** (nf_db / 10),
        }, gains

    def sweep(self, name, x, y):
        """One stage's output against its own input, swept about its bias point."""
        source, reach = SWEEPS[name]
        waveform = self.folder / f"sweep_{name}.txt"
        step = 2 * reach / (SWEEP_POINTS - 1)
        self.run(f"dc {source} {-reach} {reach + step / 2} {step}", f"let x = {x}", f"let y = {y}",
                 f"wrdata {waveform} x y", "destroy all")
        columns = read_wrdata(waveform)
        waveform.unlink()
        middle = SWEEP_POINTS // 2
        return {"x": list(columns["x"] - columns["x"][middle]), "y": list(columns["y"] - columns["y"][middle])}

    def lna_sweep(self, code):
        self.point(code)
        return self.sweep("lna", GATE_SOURCE["lna"], "l.xdut.xlna.xls_p.l1#branch - l.xdut.xlna.xls_n.l1#branch")

    def buffer_sweep(self):
        self.point(MID_CODE)
        return self.sweep("buffer", NODES["mixer_out"], NODES["if"])

    def mixer_staircase(self):
        """The i mixer's gates held at each offset of the staircase with the lo running and the rf input quiet.

        Each step gives the mean gate-source and source voltages and the phasor of the quad's differential
        output current at the lo, which the hold capacitors take at the outputs' bias.
        """
        self.point(MID_CODE, rf_emf=0, drive_ohms=DRIVE_OHMS, hold_farads=HOLD_FARADS)
        stop = self.windows[-1][1] + STAIR_RAMP_S
        found = self.transient(f"tran 10p {stop:.6e} 0 10p", x=GATE_SOURCE["mixer"], source=NODES["mixer_source"],
                               current="i(vread_p) - i(vread_n)")
        self.point(MID_CODE, rf_emf=TONE_EMF_V, drive_ohms=OPEN_OHMS, hold_farads=OPEN_FARADS)
        time = found["time"]
        current = window_phasors(time, found["current"], LO_HZ, self.windows)
        return {
            "offset": list(self.offsets),
            "x": list(window_means(time, found["x"], self.windows)),
            "source": list(window_means(time, found["source"], self.windows)),
            "current": [[phasor.real, phasor.imag] for phasor in current],
        }

    def mixer_two_tone(self):
        """Intercept amplitude at the tank of the mixer driven alone there by two tones, the LNA's input quiet."""
        self.point(MID_CODE, rf_emf=0, tank_drive=TANK_DRIVE_A, tank_tone=TANK_DRIVE_A)
        found = self.transient(TWO_TONE_TRANSIENT, tank=NODES["tank"], mixer_out=NODES["mixer_out"])
        self.point(MID_CODE, rf_emf=TONE_EMF_V, tank_drive=0, tank_tone=0)
        level = two_tone.measure_columns(found["time"], found["tank"], found["tank"], found["mixer_out"])
        return min(two_tone.level_intercepts(level).values())

    def two_tone_run(self):
        """Chain IIP3 at mid code from two tones of -40 dBm at 2.395 and 2.400 GHz, at the pins and as available power."""
        self.point(MID_CODE, tone_emf=TONE_EMF_V)
        found = self.transient(TWO_TONE_TRANSIENT, source="v(rf_src_p) - v(rf_src_n) + 2 * v(tone_emf)",
                               rf="v(rf_p) - v(rf_n)", intermediate=NODES["if"])
        self.point(MID_CODE, tone_emf=0)
        level = two_tone.measure_columns(found["time"], found["source"], found["rf"], found["intermediate"])
        return two_tone.worst_iip3(two_tone.level_iip3(level))

    def transient(self, analysis=TRANSIENT, **columns):
        expressions = " ".join(columns.values())
        saved = re.findall(r"\bv\(([^)]+)\)", expressions) + [f"{name}#branch" for name in re.findall(r"\bi\(([^)]+)\)", expressions)]
        self.run("delete all", "save " + " ".join(sorted(set(saved))))
        waveform = self.chain.transient(columns, analysis)
        found = read_wrdata(waveform)
        waveform.unlink()
        return found

    def amplitude(self, columns, name, frequency):
        return tone_amplitude(columns["time"], columns[name], frequency, *WINDOW_S)

    def chain_run(self):
        """Transistor conversion gain at mid code, and the lo swing across the switch gates."""
        self.point(MID_CODE)
        found = self.transient(rf="v(rf_p) - v(rf_n)", intermediate=NODES["if"],
                               lo="v(xdut.xmixer_i.lo_gate_p) - v(xdut.xmixer_i.lo_gate_n)")
        gain = self.amplitude(found, "intermediate", IF_HZ) / self.amplitude(found, "rf", RF_HZ)
        return 20 * math.log10(gain), self.amplitude(found, "lo", LO_HZ)

    def mixer_run(self):
        """Mixer driven alone at the tank with the LNA's input quiet: conversion gain and buffer gain."""
        self.point(MID_CODE, rf_emf=0, tank_drive=TANK_DRIVE_A)
        found = self.transient(tank=NODES["tank"], mixer_out=NODES["mixer_out"], intermediate=NODES["if"])
        self.point(MID_CODE, rf_emf=4.472e-3, tank_drive=0)
        tank = self.amplitude(found, "tank", RF_HZ)
        mixer_out = self.amplitude(found, "mixer_out", IF_HZ)
        return mixer_out / tank, self.amplitude(found, "intermediate", IF_HZ) / mixer_out

    def lo_ohms(self):
        """Resistance between the switch gates, which turns a steering current into an lo level."""
        self.point(MID_CODE, steer=STEER_PROBE_A)
        held = self.values(["lo_held"], "op", "let lo_held = v(xdut.xmixer_i.lo_gate_p) - v(xdut.xmixer_i.lo_gate_n)")
        self.run("destroy all")
        self.point(MID_CODE, steer=0)
        return held["lo_held"] / STEER_PROBE_A

    def frozen_noise(self, lo_swing, ohms):
        """IF noise of the mixer and buffer with the quad frozen at phases over half an lo period."""
        noise = []
        for phase in range(FROZEN_PHASES):
            level = lo_swing * math.sin(math.pi * phase / FROZEN_PHASES)
            self.point(MID_CODE, steer=f"{level / ohms:.6e}")
            found = self.values(["onoise_spectrum"], f"noise v(if_i_p, if_i_n) vrf_p lin 1 {IF_HZ} {IF_HZ} 1")
            self.run("destroy all")
            noise.append(found["onoise_spectrum"] ** 2)
        self.point(MID_CODE, steer=0)
        return noise

    def blocks(self, staircase=False):
        lna, linearity = [], []
        for code in LNA_CODES:
            row, gains = self.lna_at(code)
            lna.append(row)
            if code in LINEARITY_CODES:
                linearity.append({"code": code, **{name: gains[name] for name in LINEARITY_GAINS},
                                  "lna_sweep": self.lna_sweep(code)})
        chain_gain_db, lo_swing = self.chain_run()
        conversion, buffer = self.mixer_run()
        ohms = self.lo_ohms()
        two_tone_dbm, two_tone_available_dbm = self.two_tone_run()
        found = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "vdd": self.vdd,
            "temp": self.temp,
            "lna": lna,
            "linearity": linearity,
            "mixer": {"conversion_gain": conversion, "buffer_gain": buffer, "if_noise": self.frozen_noise(lo_swing, ohms),
                      "lo_swing": lo_swing, "tank_intercept": self.mixer_two_tone()},
            "buffer_sweep": self.buffer_sweep(),
            "chain": {"gain_db": chain_gain_db, "two_tone_iip3_dbm": two_tone_dbm,
                      "two_tone_iip3_available_dbm": two_tone_available_dbm},
        }
        if staircase:
            found["mixer_staircase"] = self.mixer_staircase()
        return found


def report(model, chain):
    gain, chain_gain_db = model.gain_db(MID_CODE), chain["gain_db"]
    available, two_tone_available = model.iip3_available_dbm(), chain["two_tone_iip3_available_dbm"]
    lines = [f"gain_db = {gain:.4f}", f"nf_db = {model.nf_db(MID_CODE):.4f}", f"iip3_dbm = {model.iip3_dbm():.4f}",
             f"chain_gain_db = {chain_gain_db:.4f}", f"gain_error_db = {abs(gain - chain_gain_db):.4f}",
             f"reading_db = {model.reading_db():.4f}",
             f"iip3_available_dbm = {available:.4f}",
             f"two_tone_iip3_dbm = {chain['two_tone_iip3_dbm']:.4f}",
             f"two_tone_iip3_available_dbm = {two_tone_available:.4f}",
             f"iip3_error_db = {abs(available - two_tone_available):.4f}",
             f"iip3_offset_db = {available - two_tone_available:.4f}"]
    for stage, value in zip(("lna", "mixer", "buffer"), model.stage_iip3_dbm()):
        lines.append(f"{stage}_iip3_dbm = {value:.4f}")
    if "mixer_staircase" in model.blocks:
        lines.append(f"mixer_staircase_iip3_dbm = {model.staircase_iip3_dbm():.4f}")
    for code in model.linearity_codes():
        lines.append(f"iip3_code_{code}_dbm = {model.iip3_dbm(code):.4f}")
    for code in CODES:
        lines.append(f"gain_code_{code}_db = {model.gain_db(code):.4f}")
    for code in CODES:
        lines.append(f"nf_code_{code}_db = {model.nf_db(code):.4f}")
    return lines


def main(argv=None):
    # The swept-bias staircase of the mixer reads its third order at dc, which the model no longer uses, so it
    # runs only when asked, from the model_staircase testbench.
    arguments = sys.argv[1:] if argv is None else argv
    if set(arguments) - {"--staircase"}:
        sys.exit(f"model bench: unknown arguments {arguments}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with open(folder / "model_ngspice.log", "w") as log:
        try:
            blocks = ModelBench(folder, log).blocks(staircase="--staircase" in arguments)
            (folder / "model_blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
            model = Model(blocks)
            print("\n".join(report(model, blocks["chain"])))
        except (SimulationError, MeasureError, ModelError, KeyError) as error:
            sys.exit(f"model bench failed: {error}")


if __name__ == "__main__":
    main()
