import math
import os
import re
import sys
from pathlib import Path

from .conversion import conversion_gain
from .measure import BOLTZMANN, T0, MeasureError

SOURCE_OHMS = 100.0


def dsb_noise_factor(emf_gain, lna_emf_noise, frozen_if_noise):
    """F = 1 + e_lna^2 / 4kT0R + <N_if> / (2 G^2 4kT0R), with G the if voltage over the source emf.

    The lna's noise and the source's both reach the if from two sidebands; the mixer and buffer noise is the
    mean of the output noise at frozen lo phases, which holds for white sources.
    """
    if not frozen_if_noise:
        raise MeasureError("no frozen-phase noise")
    values = [emf_gain, lna_emf_noise, *frozen_if_noise]
    if not all(math.isfinite(value) for value in values) or emf_gain <= 0 or min(values[1:]) < 0:
        raise MeasureError(f"noise figures out of range: {values}")
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS
    mean_if = sum(frozen_if_noise) / len(frozen_if_noise)
    return 1 + lna_emf_noise / source + mean_if / (2 * emf_gain ** 2 * source)


def printed(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        lna = printed(log, "lna_emf_noise")
        frozen = printed(log, "frozen_if_noise")
        if len(lna) != 1 or len(frozen) != 8:
            raise MeasureError(f"run.log holds {len(lna)} lna and {len(frozen)} frozen-phase noise values, not 1 and 8")
        gain_db, _, _ = conversion_gain(folder / "chain_noise.txt")
        factor = dsb_noise_factor(10 ** (gain_db / 20), lna[0], frozen)
    except (OSError, ValueError) as error:
        raise SystemExit(f"error: {error}") from None
    print(f"emf_gain_db = {gain_db:.4f}")
    print(f"dsb_nf_db = {10 * math.log10(factor):.4f}")


if __name__ == "__main__":
    main(sys.argv)
