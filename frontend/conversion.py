import os
import sys
from pathlib import Path

from .measure import MeasureError, db20, read_wrdata, tone_amplitude

RF_HZ = 2.40e9
IF_HZ = 10e6
# whole periods of the if (1), rf (240) and lo (241), after 10 ns from the operating point
WINDOW_S = (10e-9, 110e-9)


def conversion_gain(path):
    """Gain from the first waveform (differential RF at the pins) to the second (differential IF), both by Fourier."""
    columns = read_wrdata(path)
    if len(columns) != 3:
        raise MeasureError(f"{path} should hold time, the RF input and the IF output, not {list(columns)}")
    time, rf, intermediate = columns.values()
    rf_amplitude = tone_amplitude(time, rf, RF_HZ, *WINDOW_S)
    if_amplitude = tone_amplitude(time, intermediate, IF_HZ, *WINDOW_S)
    return db20(if_amplitude / rf_amplitude), rf_amplitude, if_amplitude


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m frontend.conversion NAME  (reads $SIGNOFF_DIR/NAME.txt)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gain, rf_amplitude, if_amplitude = conversion_gain(folder / f"{argv[1]}.txt")
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"gain_db = {gain:.4f}")
    print(f"rf_amplitude_mv = {rf_amplitude * 1e3:.5f}")
    print(f"if_amplitude_mv = {if_amplitude * 1e3:.5f}")


if __name__ == "__main__":
    main(sys.argv)
