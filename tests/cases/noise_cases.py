#!/usr/bin/env python3
# --------------------------------------------------------------------------
# noise_cases.py
# Flat noise spectra in wrdata form
# --------------------------------------------------------------------------
"""Writes noise_flat.txt (1 MHz to 10 GHz) and noise_flat_truncated.txt (1 MHz to 1 GHz),
10 nV/sqrt(Hz), 20 points a decade, as ngspice's wrdata of onoise_spectrum.
Run from the project root: python3 tests/cases/noise_cases.py"""

from pathlib import Path

HERE = Path(__file__).parent
DENSITY = 10e-9


def write(name, decades):
    lines = []
    for k in range(20 * decades + 1):
        frequency = 1e6 * 10 ** (k / 20)
        lines.append(f" {frequency:.8e}  {DENSITY:.8e}")
    (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write("noise_flat.txt", 4)
    write("noise_flat_truncated.txt", 3)
