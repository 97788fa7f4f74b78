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


# mixer staircase with the lo running

STAIRCASE_STEPS = 9


def in_phase(phasors, x):
    """Signed readings of phasors that share one phase up to their sign, rising with x.

    The reference phase is that of the sum of x P over the steps, so each step's sign comes from its own
    phasor, and the part in quadrature with the reference is dropped.
    """
    phasors, x = np.asarray(phasors, complex), np.asarray(x, float)
    reference = np.sum(x * phasors)
    if phasors.shape != x.shape or not abs(reference) > 0:
        raise ModelError("the phasors have no common phase")
    return np.real(phasors * np.conj(reference) / abs(reference))


def check_staircase(staircase):
    """Offsets evenly spaced and symmetric about a zero step, every reading present and finite."""
    if not isinstance(staircase, dict):
        raise ModelError("the mixer staircase is missing or garbled")
    try:
        offset = np.array(staircase["offset"], float)
        x = np.array(staircase["x"], float)
        source = np.array(staircase["source"], float)
        current = np.array(staircase["current"], float)
    except (KeyError, TypeError, ValueError):
        raise ModelError("the mixer staircase is missing or garbled") from None
    steps = len(offset)
    if offset.ndim != 1 or x.shape != (steps,) or source.shape != (steps,) or current.shape != (steps, 2):
        raise ModelError("the mixer staircase's readings differ in length")
    if steps < STAIRCASE_STEPS or steps % 2 == 0:
        raise ModelError(f"a staircase of {steps} steps; it needs an odd count of {STAIRCASE_STEPS} or more")
    if not all(np.all(np.isfinite(values)) for values in (offset, x, source, current)):
        raise ModelError("the mixer staircase holds a value that is not finite")
    spacing = np.diff(offset)
    if not (spacing.min() > 0 and np.ptp(spacing) < 1e-6 * spacing.mean()
            and abs(offset[steps // 2]) < 1e-6 * spacing.mean() and np.allclose(offset, -offset[::-1], atol=1e-6 * spacing.mean())):
        raise ModelError(f"the staircase offsets {list(offset)} are not evenly spaced about zero")
    return offset, x, source, current[:, 0] + 1j * current[:, 1]


def staircase_coefficients(staircase):
    """First- and third-order coefficients of the quad's lo-fundamental current and of the transconductor pair.

    Both are taken against the gate-source voltage about the zero step. The transconductor's own current is
    read as the differential source voltage, which its resistors make proportional to it.
    """
    _, x, source, current = check_staircase(staircase)
    middle = len(x) // 2
    x, source, current = x - x[middle], source - source[middle], current - current[middle]
    return taylor_coefficients(x, in_phase(current, x)), taylor_coefficients(x, source)


def mixer_intercept(staircase, feedback):
    """The mixer's intercept at its gate-source voltage, with the series feedback of its sources.

    The source resistors feed back the transconductor's third-order current and lift its intercept by
    |1 + T|^(1/2), but the quad's own third-order term arises after them and is not fed back.
    """
    (first, third), (pair_first, pair_third) = staircase_coefficients(staircase)
    if not (feedback > 0 and pair_first != 0 and first != 0):
        raise ModelError(f"no mixer intercept from a feedback of {feedback} and first orders {first}, {pair_first}")
    pair = pair_third / pair_first
    curvature = pair / feedback + third / first - pair
    if curvature == 0:
        raise ModelError("the mixer staircase has no third order")
    return math.sqrt(4 / 3 / abs(curvature))


# block results

SCALARS = {
    "lna": ("code", "current_ma", "gain_db", "pin_error_db", "noise_factor", "emf_gain"),
    "linearity": ("code", "gate_source_gain", "mixer_gate_source_gain", "tank_gain", "lna_feedback", "mixer_feedback"),
    "mixer": ("conversion_gain", "buffer_gain", "if_noise", "tank_intercept"),
}
SWEEPS = {"linearity": "lna_sweep", "buffer_sweep": None}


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
    if "mixer_staircase" in blocks:
        check_staircase(blocks["mixer_staircase"])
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

        The lna's transconductor is referred to its gate-source voltage from its swept-bias run. Its source
        impedance feeds the third-order current back as well, which lifts the intercept by |1 + T|^(1/2), with
        T the source voltage over the gate-source voltage at the RF tone. The mixer is taken at the tank from
        its own two-tone transient, because its third order at the RF differs from the one at dc that its
        staircase reads. Gains between stages are taken at the RF tone from the pins, then the mixer's
        conversion gain.
        """
        rows = [row for row in self.blocks["linearity"] if row["code"] == code]
        if len(rows) != 1:
            raise ModelError(f"no linearity results at code {code}")
        row, sweep = rows[0], self.blocks["buffer_sweep"]
        lna = intercept_amplitude(*taylor_coefficients(row["lna_sweep"]["x"], row["lna_sweep"]["y"]))
        buffer = intercept_amplitude(*taylor_coefficients(sweep["x"], sweep["y"]))
        return [
            (lna * math.sqrt(row["lna_feedback"]), row["tank_gain"] / row["gate_source_gain"]),
            (self.blocks["mixer"]["tank_intercept"], self.mixer_gain),
            (buffer, self.buffer_gain),
        ], row["gate_source_gain"]

    def staircase_iip3_dbm(self, code=MID_CODE):
        """The mixer alone from its staircase at dc, referred to the pins."""
        if "mixer_staircase" not in self.blocks:
            raise ModelError("no mixer staircase was run")
        row = [row for row in self.blocks["linearity"] if row["code"] == code][0]
        return dbm(mixer_intercept(self.blocks["mixer_staircase"], row["mixer_feedback"]) / row["mixer_gate_source_gain"])

    def iip3_dbm(self, code=MID_CODE):
        """Chain IIP3 referred to the pins."""
        stages, to_first = self.stage_intercepts(code)
        return dbm(cascade_intercept(stages) / to_first)

    def iip3_available_dbm(self, code=MID_CODE):
        """Chain IIP3 as available power from the source, less the pin error 20 log|pin/(emf/2)|."""
        return self.iip3_dbm(code) - self._pin_error_db(self.current_ma(code))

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
