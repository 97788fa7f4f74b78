import json
import math
from pathlib import Path

CODES = range(16)
MID_CODE = 8
REACH_MARGIN_DB = 1.0

# peak differential pin voltage of a -40 dBm tone into matched 100 ohm pins
PIN_AMPLITUDE_V = math.sqrt(2 * 1e-7 * 100)

TABLE = Path(__file__).with_name("trim_table.json")


class TrimError(ValueError):
    pass


def load_table(path=TABLE):
    """The gain that the trim aims at, the typical pin voltage against a matched pin's, and typical gain against code."""
    try:
        table = json.loads(Path(path).read_text())
        target = float(table["target_gain_db"])
        pin_error = float(table["pin_error_db"])
        gains = [float(table["gain_db"][str(code)]) for code in CODES]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimError(f"trim table {path}: {error}") from None
    if not all(map(math.isfinite, [target, pin_error, *gains])):
        raise TrimError(f"trim table {path} holds a value that is not finite")
    return target, pin_error, gains


def reading_gain_db(reading):
    """Chain gain implied by one IF amplitude (peak differential volts), as if the pins were matched."""
    if reading is None:
        raise TrimError("no IF reading")
    if isinstance(reading, bool) or not isinstance(reading, (int, float)):
        raise TrimError(f"the IF reading {reading!r} is not a number")
    if not math.isfinite(reading) or reading <= 0:
        raise TrimError(f"the IF reading {reading!r} V is not a positive amplitude")
    return 20 * math.log10(reading / PIN_AMPLITUDE_V)


def pick_code(reading, table=None):
    """The code whose predicted gain lies nearest the target, from one reading taken at the mid code.

    The reading is taken against a fixed source, so the gain it implies is off the pin-referred gain by
    20 log|1 + S11|; the typical part's share of that error is taken out.
    """
    target, pin_error, gains = table or load_table()
    shifts = [gain - gains[MID_CODE] for gain in gains]
    wanted = target - (reading_gain_db(reading) - pin_error)
    low, high = min(shifts), max(shifts)
    if not low - REACH_MARGIN_DB <= wanted <= high + REACH_MARGIN_DB:
        raise TrimError(f"the reading asks for {wanted:+.2f} dB, beyond the codes' reach of {low:+.2f} to {high:+.2f} dB")
    return min(CODES, key=lambda code: (abs(shifts[code] - wanted), abs(code - MID_CODE)))
