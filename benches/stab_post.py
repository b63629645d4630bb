#!/usr/bin/env python3
"""mu factor of the LNA two-port from the y parameters that stab.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tester import measure  # noqa: E402


def y_matrix(folder):
    first = np.loadtxt(folder / "stab_port1.dat", skiprows=1)
    second = np.loadtxt(folder / "stab_port2.dat", skiprows=1)
    frequency = first[:, 0]
    if first.shape != second.shape or not np.allclose(frequency, second[:, 0]):
        raise measure.MeasureError("the two port runs have different frequency points")
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = first[:, 1] + 1j * first[:, 2]
    y[:, 1, 0] = first[:, 3] + 1j * first[:, 4]
    y[:, 0, 1] = second[:, 1] + 1j * second[:, 2]
    y[:, 1, 1] = second[:, 3] + 1j * second[:, 4]
    return frequency, y


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    frequency, y = y_matrix(folder)
    s = measure.y_to_s(y)
    value, index = measure.mu_min(s)
    print(f"mu_min = {value:.6g}")
    print(f"mu_min_ghz = {frequency[index] / 1e9:.6g}")


if __name__ == "__main__":
    main()
