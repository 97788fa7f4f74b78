import cmath
import math
import os
import sys
from pathlib import Path

from .conversion import IF_HZ, RF_HZ, WINDOW_S
from .measure import MeasureError, db20, read_wrdata, tone_phasor

COLUMNS = ("time", "rf", "if_i", "if_q")


def image_rejection(in_phase, quadrature):
    """(IRR in dB, gain ratio |Q|/|I| in dB, phase error in degrees) from the I and Q outputs' phasors at the IF.

    With the Q LO a quarter period behind the I LO, a tone below the LO lands at +IF in Z = I + jQ and its
    image at -IF. Over the window, the Fourier integral of Z gives (I + jQ)/2 at +IF and the conjugate of
    (I - jQ)/2 at -IF, so an ideal pair (Q = -jI) has no image, and a Q path inverted against its LO moves
    the tone to -IF and reads a negative IRR. The phase error is angle(Q/I) + 90 degrees.
    """
    values = (in_phase, quadrature)
    if not all(isinstance(value, (int, float, complex)) and cmath.isfinite(value) for value in values):
        raise MeasureError(f"I and Q phasors not finite: {values}")
    if in_phase == 0 or quadrature == 0:
        raise MeasureError(f"an output carries no tone: I {in_phase}, Q {quadrature}")
    wanted = abs(in_phase + 1j * quadrature)
    image = abs(in_phase - 1j * quadrature)
    if image == 0:
        raise MeasureError("the image is exactly zero")
    ratio = quadrature / in_phase
    return db20(wanted / image), db20(abs(ratio)), math.degrees(cmath.phase(1j * ratio))


def quadrature_conversion(columns):
    """Figures of both paths from {time, rf, if_i, if_q}: differential RF at the pins and the two IF outputs.

    Gains are IF over RF peak amplitudes, each from the same Fourier window, and the amplitudes are in volts.
    """
    if tuple(columns) != COLUMNS:
        raise MeasureError(f"the waveform should hold {', '.join(COLUMNS)}, not {', '.join(columns)}")
    time = columns["time"]
    rf = abs(tone_phasor(time, columns["rf"], RF_HZ, *WINDOW_S))
    in_phase = tone_phasor(time, columns["if_i"], IF_HZ, *WINDOW_S)
    quadrature = tone_phasor(time, columns["if_q"], IF_HZ, *WINDOW_S)
    irr, gain_ratio, phase_error = image_rejection(in_phase, quadrature)
    return {
        "gain_db": db20(abs(in_phase) / rf),
        "q_gain_db": db20(abs(quadrature) / rf),
        "irr_db": irr,
        "gain_ratio_db": gain_ratio,
        "phase_error_deg": phase_error,
        "rf_amplitude": rf,
        "if_amplitude": abs(in_phase),
        "q_if_amplitude": abs(quadrature),
    }


def print_figures(figures):
    for name in ("gain_db", "q_gain_db", "irr_db", "gain_ratio_db", "phase_error_deg"):
        print(f"{name} = {figures[name]:.4f}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m frontend.quadrature NAME  (reads $SIGNOFF_DIR/NAME.txt)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = quadrature_conversion(read_wrdata(folder / f"{argv[1]}.txt"))
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    print_figures(figures)
    for name in ("rf_amplitude", "if_amplitude", "q_if_amplitude"):
        print(f"{name}_mv = {figures[name] * 1e3:.5f}")


if __name__ == "__main__":
    main(sys.argv)
