import math
import os
import sys
from pathlib import Path

from .measure import MeasureError, read_wrdata, tone_amplitude

DIFFERENTIAL_OHMS = 100.0
WINDOW_S = (50e-9, 250e-9)

# tones as (RF Hz, IF Hz), products as (near tone, far tone, IF Hz)
TONES = {"a": (2.395e9, 15e6), "b": (2.400e9, 10e6)}
PRODUCTS = {"20mhz": ("a", "b", 20e6), "5mhz": ("b", "a", 5e6)}
LEVELS = ("low", "high")


def amplitude_dbm(amplitude):
    """Power of a differential peak amplitude in 100 ohms."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"no power from an amplitude of {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (2 * DIFFERENTIAL_OHMS) / 1e-3)


def intercept_amplitude(near_pin, far_pin, near_out, product_out):
    """Input amplitude where a product at 2 f_near - f_far would equal the fundamental at f_near.

    The product is referred to the input through the near tone's gain, so for equal tones this is
    A_pin sqrt(A_fund / A_im3).
    """
    values = (near_pin, far_pin, near_out, product_out)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"amplitudes must be finite and positive: {values}")
    return math.sqrt(near_pin * far_pin * near_out / product_out)


def measure_level(path):
    """Tone and product amplitudes of one two-tone run written by the bench, see measure_columns."""
    columns = read_wrdata(path)
    if list(columns) != ["time", "source", "rf", "if"]:
        raise MeasureError(f"{path} should hold time, source, rf and if, not {list(columns)}")
    return measure_columns(*columns.values())


def measure_columns(time, source, rf, intermediate):
    """Tone and product amplitudes of one two-tone run, in volts peak, by Fourier over the window."""
    level = {}
    for tone, (rf_hz, if_hz) in TONES.items():
        level[f"source_{tone}"] = tone_amplitude(time, source, rf_hz, *WINDOW_S)
        level[f"pin_{tone}"] = tone_amplitude(time, rf, rf_hz, *WINDOW_S)
        level[f"if_{tone}"] = tone_amplitude(time, intermediate, if_hz, *WINDOW_S)
    for name, (_, _, if_hz) in PRODUCTS.items():
        level[f"im3_{name}"] = tone_amplitude(time, intermediate, if_hz, *WINDOW_S)
    return level


def level_intercepts(level, at="pin"):
    """Intercept amplitude of each product, referred to the tones at the run's pins or its source."""
    return {name: intercept_amplitude(level[f"{at}_{near}"], level[f"{at}_{far}"], level[f"if_{near}"], level[f"im3_{name}"])
            for name, (near, far, _) in PRODUCTS.items()}


def level_iip3(level):
    """IIP3 in dBm from each product, at the pins and as available power from the source."""
    pins, sources = level_intercepts(level, "pin"), level_intercepts(level, "source")
    # a matched pair of pins would see half the source's emf
    return {name: (amplitude_dbm(pins[name]), amplitude_dbm(sources[name] / 2)) for name in PRODUCTS}


def worst_iip3(iip3):
    """The lower of the two products' intercepts, at the pins and as available power, from level_iip3."""
    if not iip3:
        raise MeasureError("no intercepts")
    return min(pins for pins, _ in iip3.values()), min(source for _, source in iip3.values())


def im3_slope(low, high):
    """dB of product change over dB of pin change, for each product, between two levels."""
    slopes = {}
    for name, (near, far, _) in PRODUCTS.items():
        pin_low = math.sqrt(low[f"pin_{near}"] * low[f"pin_{far}"])
        pin_high = math.sqrt(high[f"pin_{near}"] * high[f"pin_{far}"])
        step = 20 * math.log10(pin_high / pin_low)
        if not step > 1:
            raise MeasureError(f"the levels are {step:.3f} dB apart at the pins; the slope needs at least 1 dB")
        slopes[name] = 20 * math.log10(high[f"im3_{name}"] / low[f"im3_{name}"]) / step
    return slopes


def worst_slope(slopes):
    """The slope farthest from 3."""
    if not slopes:
        raise MeasureError("no slopes")
    return max(slopes.values(), key=lambda slope: abs(slope - 3))


def report(folder):
    levels = {name: measure_level(Path(folder) / f"two_tone_{name}.txt") for name in LEVELS}
    low, high = levels["low"], levels["high"]
    iip3 = {name: level_iip3(level) for name, level in levels.items()}
    slopes = im3_slope(low, high)

    lines = []
    for name, level in levels.items():
        lines += [
            f"tone_dbm_{name} = {amplitude_dbm(math.sqrt(level['pin_a'] * level['pin_b'])):.3f}",
            f"pin_2395_mv_{name} = {level['pin_a'] * 1e3:.5f}",
            f"pin_2400_mv_{name} = {level['pin_b'] * 1e3:.5f}",
            f"if_15mhz_mv_{name} = {level['if_a'] * 1e3:.5f}",
            f"if_10mhz_mv_{name} = {level['if_b'] * 1e3:.5f}",
            f"im3_20mhz_mv_{name} = {level['im3_20mhz'] * 1e3:.6f}",
            f"im3_5mhz_mv_{name} = {level['im3_5mhz'] * 1e3:.6f}",
        ]
        for product, (pins, source) in iip3[name].items():
            lines += [f"iip3_{product}_dbm_{name} = {pins:.3f}", f"iip3_{product}_available_dbm_{name} = {source:.3f}"]

    gain_change = [20 * math.log10((high[f"if_{t}"] / high[f"pin_{t}"]) / (low[f"if_{t}"] / low[f"pin_{t}"])) for t in TONES]
    (pins, available), (high_pins, _) = worst_iip3(iip3["low"]), worst_iip3(iip3["high"])
    lines += [
        f"gain_change_db = {max(gain_change, key=abs):.4f}",
        f"im3_slope_20mhz = {slopes['20mhz']:.4f}",
        f"im3_slope_5mhz = {slopes['5mhz']:.4f}",
        f"im3_slope = {worst_slope(slopes):.4f}",
        f"iip3_dbm = {pins:.3f}",
        f"iip3_high_level_dbm = {high_pins:.3f}",
        f"iip3_available_dbm = {available:.3f}",
    ]
    return lines


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m frontend.two_tone  (reads two_tone_low.txt and two_tone_high.txt in $SIGNOFF_DIR)")
    try:
        lines = report(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: {error}") from None
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
