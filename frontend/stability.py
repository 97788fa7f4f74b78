import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata

PORTS = 4
NAMES = ["frequency"] + [f"s_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]

# single-ended ports in_p, in_n, out_p, out_n to differential in, out and common-mode in, out
MODES = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def edwards_sinsky_mu(s11, s21, s12, s22):
    """Distance from the centre of the Smith chart to the nearest unstable source reflection; above 1 is stable."""
    s11, s21, s12, s22 = (np.asarray(part, dtype=complex) for part in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def read_four_port(path):
    """Frequency and the S-matrices, one 4 x 4 a frequency, of a wrdata file from the stability bench."""
    columns = read_wrdata(path)
    if sorted(columns) != sorted(NAMES):
        raise MeasureError(f"{path} should hold {NAMES}, not {list(columns)}")
    frequency = columns["frequency"].real
    matrices = np.empty((len(frequency), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            matrices[:, row, column] = columns[f"s_{row + 1}_{column + 1}"]
    return frequency, matrices


def mode_two_ports(matrices):
    """Differential and common-mode two-ports of four-ports ordered in_p, in_n, out_p, out_n.

    With single-ended ports at z0 the differential ports are at 2 z0 and the common-mode ports at z0 / 2.
    """
    matrices = np.asarray(matrices, dtype=complex)
    mixed = MODES @ matrices @ MODES.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:]


def passive(matrices):
    """True at each frequency where no termination draws more power out of the network than it puts in."""
    matrices = np.asarray(matrices, dtype=complex)
    gram = np.conj(np.swapaxes(matrices, -1, -2)) @ matrices
    return np.linalg.eigvalsh(gram)[..., -1] <= 1


def least_mu(frequency, two_ports):
    """Least mu over a sweep and its frequency.

    A least value at the first point fails. One at the last point fails unless the two-port is passive over
    the top decade of the sweep. Above its last gain the lna's mu is 1/|s22| and creeps towards 1 as the
    output becomes a lossless capacitor, so no sweep ends above its least value, while a passive two-port
    cannot have mu below 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    two_ports = np.asarray(two_ports, dtype=complex)
    if frequency.ndim != 1 or two_ports.shape != (len(frequency), 2, 2):
        raise MeasureError(f"{two_ports.shape} S-parameters for {frequency.shape} frequencies")
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs three or more rising frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = edwards_sinsky_mu(two_ports[:, 0, 0], two_ports[:, 1, 0], two_ports[:, 0, 1], two_ports[:, 1, 1])
    if not np.all(np.isfinite(mu)):
        raise MeasureError("mu is not finite")

    worst = int(np.argmin(mu))
    where = f"mu {mu[worst]:.5f} at {frequency[worst] / 1e9:g} GHz"
    if worst == 0:
        raise MeasureError(f"least {where} is the first point, so the sweep must start lower")
    top = frequency >= frequency[-1] / 10
    if worst == len(mu) - 1 and not np.all(passive(two_ports[top])):
        raise MeasureError(f"least {where} is the last point and the two-port still has gain in the top decade, "
                           "so the sweep must go higher")
    return float(mu[worst]), float(frequency[worst])


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "stability.txt"
    figures = []
    errors = []
    try:
        frequency, matrices = read_four_port(path)
        differential, common = mode_two_ports(matrices)
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None

    for prefix, label, two_ports in (("", "differential", differential), ("common_mode_", "common mode", common)):
        try:
            mu, at = least_mu(frequency, two_ports)
        except MeasureError as error:
            errors.append(f"error: {label}: {error}")
            continue
        figures.append(f"{prefix}mu_min = {mu:.5f}")
        figures.append(f"{prefix}mu_min_ghz = {at / 1e9:.4f}")

    if errors:
        raise SystemExit("\n".join(errors))
    print("\n".join(figures))


if __name__ == "__main__":
    main(sys.argv)
