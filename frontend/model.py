import json
import math
from pathlib import Path

import numpy as np

from .measure import BOLTZMANN, T0

CODES = range(16)
MID_CODE = 8
SOURCE_OHMS = 100.0


class ModelError(ValueError):
    pass


# cascades

def friis_noise_factor(stages):
    """F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..., from (noise factor, power gain) in signal order."""
    total, gain = 0.0, 1.0
    for index, (factor, stage_gain) in enumerate(stages):
        if not (factor >= 1 and stage_gain > 0):
            raise ModelError(f"stage {index}: noise factor {factor} and gain {stage_gain}")
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    if not stages:
        raise ModelError("no stages")
    return total


def cascade_intercept(stages):
    """Input-referred intercept amplitude: 1/A^2 = 1/A1^2 + G1^2/A2^2 + (G1 G2)^2/A3^2 + ...

    Each stage is (its own intercept amplitude at its input, its voltage gain), in signal order.
    """
    inverse, gain = 0.0, 1.0
    for index, (amplitude, stage_gain) in enumerate(stages):
        if not (amplitude > 0 and stage_gain > 0):
            raise ModelError(f"stage {index}: intercept {amplitude} and gain {stage_gain}")
        inverse += (gain / amplitude) ** 2
        gain *= stage_gain
    if not stages:
        raise ModelError("no stages")
    return 1 / math.sqrt(inverse)


# stage nonlinearity

def taylor_coefficients(x, y, degree=7):
    """First- and third-order coefficients of y(x) about x = 0, from a least-squares polynomial."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < degree + 2:
        raise ModelError(f"a sweep of {len(x)} points cannot fit degree {degree}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("the sweep holds a value that is not finite")
    if not (x.min() < 0 < x.max()):
        raise ModelError("the sweep does not straddle its bias point")
    scale = np.abs(x).max()
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, degree)
    return coefficients[1] / scale, coefficients[3] / scale ** 3


def intercept_amplitude(first, third):
    """Peak input amplitude at which the third-order product would equal the fundamental: sqrt(4/3 |a1/a3|)."""
    if first == 0 or third == 0 or not (math.isfinite(first) and math.isfinite(third)):
        raise ModelError(f"no intercept from a1 = {first}, a3 = {third}")
    return math.sqrt(4 / 3 * abs(first / third))


def dbm(amplitude, ohms=SOURCE_OHMS):
    """Power of a sine of this peak amplitude in ohms, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


# fits against code and current

def line_fit(x, y):
    slope, offset = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return lambda value: offset + slope * value


def log_quadratic_fit(x, y):
    """y against ln x, a quadratic through the points."""
    x = np.asarray(x, float)
    if len(x) < 3 or np.any(x <= 0):
        raise ModelError(f"cannot fit against the log of {x}")
    coefficients = np.polyfit(np.log(x), np.asarray(y, float), 2)
    return lambda value: float(np.polyval(coefficients, math.log(value)))


def converted_coefficients(phases):
    """First- and third-order coefficients that reach the IF, from the mixer frozen at lo phases from 0 to pi.

    A memoryless mixer y = a1(phi) x + a3(phi) x^3 passes x to the IF through the first harmonic of each
    coefficient over the lo period, (1/pi) times the integral of a(phi) cos(phi) over it. The phases from pi to
    2 pi mirror those from 0 to pi.
    """
    phases = sorted(phases, key=lambda row: row["phase"])
    angle = np.array([row["phase"] for row in phases])
    if len(angle) < 3 or abs(angle[0]) > 1e-9 or abs(angle[-1] - math.pi) > 1e-9 or np.any(np.diff(angle) <= 0):
        raise ModelError(f"the lo phases {list(angle)} do not run from 0 to pi")
    coefficients = np.array([taylor_coefficients(row["x"], row["y"]) for row in phases])
    weighted = coefficients * np.cos(angle)[:, None]
    integral = np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(angle)[:, None], axis=0)
    return tuple(2 / math.pi * integral)


# block results

SCALARS = {
    "lna": ("code", "current_ma", "gain_db", "pin_error_db", "noise_factor", "emf_gain"),
    "linearity": ("code", "gate_source_gain", "mixer_gate_source_gain", "tank_gain", "lna_feedback", "mixer_feedback"),
    "mixer": ("conversion_gain", "buffer_gain", "if_noise"),
    "mixer_phases": ("phase",),
}
SWEEPS = {"linearity": "lna_sweep", "mixer_phases": None, "buffer_sweep": None}


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_sweep(sweep, where):
    if not (isinstance(sweep, dict) and isinstance(sweep.get("x"), list) and isinstance(sweep.get("y"), list)
            and len(sweep["x"]) == len(sweep["y"]) > 8):
        raise ModelError(f"the {where} sweep is missing or garbled")


def check_blocks(blocks):
    """Every block result the model needs, present and finite."""
    if not isinstance(blocks, dict):
        raise ModelError("block results are not a table")
    for part in {*SCALARS, *SWEEPS}:
        section = blocks.get(part)
        if not isinstance(section, (dict, list)) or not section:
            raise ModelError(f"no {part} results")
        for row in section if isinstance(section, list) else [section]:
            if not isinstance(row, dict):
                raise ModelError(f"a {part} result is not a table")
            for name in SCALARS.get(part, ()):
                values = row.get(name) if isinstance(row.get(name), list) else [row.get(name)]
                if not values or not all(map(number, values)):
                    raise ModelError(f"{part}.{name} is missing or not a number: {row.get(name)!r}")
            if part in SWEEPS:
                check_sweep(row.get(SWEEPS[part]) if SWEEPS[part] else row, part)
    if len(blocks["lna"]) < 3:
        raise ModelError("the lna needs three codes or more")
    return blocks


class Model:
    """Pin-referred gain, noise figure and IIP3 against trim code, from one corner's block results."""

    def __init__(self, blocks):
        self.blocks = check_blocks(blocks)
        lna = sorted(blocks["lna"], key=lambda row: row["code"])
        column = lambda name: [row[name] for row in lna]
        currents = column("current_ma")
        self.current_ma = line_fit(column("code"), currents)
        self._lna_gain_db = log_quadratic_fit(currents, column("gain_db"))
        self._lna_noise_factor = log_quadratic_fit(currents, column("noise_factor"))
        self._emf_gain = log_quadratic_fit(currents, column("emf_gain"))
        self._pin_error_db = log_quadratic_fit(currents, column("pin_error_db"))
        mixer = blocks["mixer"]
        self.mixer_gain = mixer["conversion_gain"]
        self.buffer_gain = mixer["buffer_gain"]
        self.mixer_if_noise = mixer["if_noise"]

    def lna_gain_db(self, code):
        return self._lna_gain_db(self.current_ma(code))

    def gain_db(self, code):
        """Pins to IF: LNA at the RF tone, then mixer conversion, then buffer."""
        return self.lna_gain_db(code) + 20 * math.log10(self.mixer_gain * self.buffer_gain)

    def reading_db(self, code=MID_CODE):
        """What the trim reading sees against a matched pin: the gain plus 20 log|1 + S11|."""
        return self.gain_db(code) + self._pin_error_db(self.current_ma(code))

    def lna_noise_factor(self, code):
        return self._lna_noise_factor(self.current_ma(code))

    def mixer_noise_factor(self):
        """The mixer and buffer referred to the tank, double-sideband, against 4kT0R of the source."""
        referred = np.mean(self.mixer_if_noise) / (2 * (self.mixer_gain * self.buffer_gain) ** 2)
        return 1 + referred / (4 * BOLTZMANN * T0 * SOURCE_OHMS)

    def nf_db(self, code):
        """Chain double-sideband noise figure by Friis, the lna's gain taken from the source emf to the tank."""
        stages = [(self.lna_noise_factor(code), self._emf_gain(self.current_ma(code)) ** 2),
                  (self.mixer_noise_factor(), 1.0)]
        return 10 * math.log10(friis_noise_factor(stages))

    def linearity_codes(self):
        return sorted(row["code"] for row in self.blocks["linearity"])

    def stage_intercepts(self, code):
        """Each stage's intercept amplitude at its own input and its voltage gain to the next one's, at one code.

        The two transconductors are referred to the gate-source voltage of their devices, whose own transfer
        comes from the swept-bias runs, the mixer's with its quad frozen over an lo period. Their source
        impedance feeds the third-order current back as well, which lifts the intercept by |1 + T|^(1/2), with T
        the source voltage over the gate-source voltage at the RF tone. Gains between stages are taken at the RF
        tone from the pins, then the mixer's conversion gain.
        """
        rows = [row for row in self.blocks["linearity"] if row["code"] == code]
        if len(rows) != 1:
            raise ModelError(f"no linearity results at code {code}")
        row, buffer = rows[0], self.blocks["buffer_sweep"]
        own = {
            "lna": intercept_amplitude(*taylor_coefficients(row["lna_sweep"]["x"], row["lna_sweep"]["y"])),
            "mixer": intercept_amplitude(*converted_coefficients(self.blocks["mixer_phases"])),
            "buffer": intercept_amplitude(*taylor_coefficients(buffer["x"], buffer["y"])),
        }
        return [
            (own["lna"] * math.sqrt(row["lna_feedback"]), row["mixer_gate_source_gain"] / row["gate_source_gain"]),
            (own["mixer"] * math.sqrt(row["mixer_feedback"]), row["tank_gain"] / row["mixer_gate_source_gain"] * self.mixer_gain),
            (own["buffer"], self.buffer_gain),
        ], row["gate_source_gain"]

    def iip3_dbm(self, code=MID_CODE):
        """Chain IIP3 referred to the pins."""
        stages, to_first = self.stage_intercepts(code)
        return dbm(cascade_intercept(stages) / to_first)

    def stage_iip3_dbm(self, code=MID_CODE):
        """Each stage alone, referred to the pins."""
        stages, gain = self.stage_intercepts(code)
        referred = []
        for amplitude, stage_gain in stages:
            referred.append(dbm(amplitude / gain))
            gain *= stage_gain
        return referred


def load(path):
    try:
        return Model(json.loads(Path(path).read_text()))
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
