import json
import math
from pathlib import Path

CODES = range(16)
MID_CODE = 8
REACH_MARGIN_DB = 1.0
Q_BALANCE_DB = 0.2

# peak differential pin voltage of a -40 dBm tone into matched 100 ohm pins
PIN_AMPLITUDE_V = math.sqrt(2 * 1e-7 * 100)

TABLE = Path(__file__).with_name("trim_table.json")


class TrimError(ValueError):
    pass


def load_table(path=TABLE):
    """The model's map: typical reading, gain change per dB of reading error, and typical gain shift by code."""
    try:
        table = json.loads(Path(path).read_text())
        typical = float(table["typical_reading_db"])
        slope = float(table["gain_per_reading_db"])
        shifts = [float(table["gain_shift_db"][str(code)]) for code in CODES]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise TrimError(f"trim table {path}: {error}") from None
    if not all(map(math.isfinite, [typical, slope, *shifts])):
        raise TrimError(f"trim table {path} holds a value that is not finite")
    if shifts[MID_CODE] != 0 or not slope > 0:
        raise TrimError(f"trim table {path}: mid code shifts {shifts[MID_CODE]} dB, slope {slope}")
    return typical, slope, shifts


def correction_slope(parts, typical):
    """Gain change that restores the typical part's gain per dB of reading error, least squares through zero.

    Each part and the typical one are (reading, gain at mid code), in dB.
    """
    errors = [reading - typical[0] for reading, _ in parts]
    needed = [typical[1] - gain for _, gain in parts]
    spread = sum(error * error for error in errors)
    if not spread > 0 or not all(map(math.isfinite, [*errors, *needed])):
        raise TrimError("the parts' readings do not spread about the typical one")
    return -sum(error * need for error, need in zip(errors, needed)) / spread


def reading_gain_db(reading, output="IF"):
    """Chain gain implied by one IF amplitude (peak differential volts), as if the pins were matched."""
    if reading is None:
        raise TrimError(f"no {output} reading")
    if isinstance(reading, bool) or not isinstance(reading, (int, float)):
        raise TrimError(f"the {output} reading {reading!r} is not a number")
    if not math.isfinite(reading) or reading <= 0:
        raise TrimError(f"the {output} reading {reading!r} V is not a positive amplitude")
    return 20 * math.log10(reading / PIN_AMPLITUDE_V)


def pick_code(reading, q_reading, table=None):
    """The code that brings a part's pin-referred gain nearest the typical part's, from the I and Q readings at mid code.

    The reading is taken against a fixed source, so it moves with 20 log|1 + S11| as well as with the gain.
    The model's corners and mismatch samples give the gain change that a reading error calls for, and the
    typical part's gain against code gives the code that makes that change. The code comes from the I reading
    alone, and the Q reading only has to lie within Q_BALANCE_DB of it.
    """
    typical, slope, shifts = table or load_table()
    gain = reading_gain_db(reading, "I")
    balance = reading_gain_db(q_reading, "Q") - gain
    if abs(balance) > Q_BALANCE_DB:
        raise TrimError(f"Q reads {balance:+.2f} dB against I, more than {Q_BALANCE_DB} dB from it")

    wanted = slope * (typical - gain)
    low, high = min(shifts), max(shifts)
    if not low - REACH_MARGIN_DB <= wanted <= high + REACH_MARGIN_DB:
        raise TrimError(f"the reading asks for {wanted:+.2f} dB, beyond the codes' reach of {low:+.2f} to {high:+.2f} dB")
    return min(CODES, key=lambda code: (abs(shifts[code] - wanted), abs(code - MID_CODE)))
