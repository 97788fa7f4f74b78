import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata


def edwards_sinsky_mu(s11, s21, s12, s22):
    """Distance from the centre of the Smith chart to the nearest unstable source reflection; above 1 is stable."""
    s11, s21, s12, s22 = (np.asarray(part, dtype=complex) for part in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def least_mu(path):
    columns = read_wrdata(path)
    names = ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    if list(columns) != names:
        raise MeasureError(f"{path} should hold {names}, not {list(columns)}")
    frequency = columns["frequency"].real
    mu = edwards_sinsky_mu(*(columns[name] for name in names[1:]))
    if len(mu) < 2 or not np.all(np.isfinite(mu)):
        raise MeasureError(f"{path} gives no finite mu")
    worst = int(np.argmin(mu))
    return float(mu[worst]), float(frequency[worst])


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        mu, frequency = least_mu(folder / "stability.txt")
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"mu_min = {mu:.5f}")
    print(f"mu_min_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    main(sys.argv)
