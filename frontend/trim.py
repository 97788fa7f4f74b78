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
    """Typical gain and typical pin error (20 log|1 + S11|) against code, in dB."""
    try:
        table = json.loads(Path(path).read_text())
        gains = [float(table["gain_db"][str(code)]) for code in CODES]
        pin_errors = [float(table["pin_error_db"][str(code)]) for code in CODES]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise TrimError(f"trim table {path}: {error}") from None
    if not all(map(math.isfinite, [*gains, *pin_errors])):
        raise TrimError(f"trim table {path} holds a value that is not finite")
    return gains, pin_errors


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
    """The code that brings a part's reading back to the typical part's, from one reading taken at the mid code.

    The reading is taken against a fixed source, so it moves with 20 log|1 + S11| as well as with the
    pin-referred gain, and both follow the LNA's gm. A part that reads d dB off the typical reading is taken
    to have the gm of a typical part at the code whose reading lies d dB off mid code's, and the code that
    restores the typical gm is returned.
    """
    gains, pin_errors = table or load_table()
    readings = [gain + pin_error for gain, pin_error in zip(gains, pin_errors)]
    shifts = [value - readings[MID_CODE] for value in readings]
    wanted = readings[MID_CODE] - reading_gain_db(reading)
    low, high = min(shifts), max(shifts)
    if not low - REACH_MARGIN_DB <= wanted <= high + REACH_MARGIN_DB:
        raise TrimError(f"the reading asks for {wanted:+.2f} dB, beyond the codes' reach of {low:+.2f} to {high:+.2f} dB")
    return min(CODES, key=lambda code: (abs(shifts[code] - wanted), abs(code - MID_CODE)))
