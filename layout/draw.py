#!/usr/bin/env python3
"""Draws every leaf cell with klayout.db into build/gds, one file a cell beside this one."""
import sys

import if_buffer
import lna_core
import mixer_bias
import mixer_core
import mode_control
import reference
import trim_mirror

CELLS = (trim_mirror, mixer_core, lna_core, reference, mixer_bias, if_buffer, mode_control)


def main():
    for cell in CELLS:
        path = cell.draw().write()
        print("wrote", path)


if __name__ == "__main__":
    sys.exit(main())
