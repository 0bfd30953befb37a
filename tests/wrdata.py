"""ngspice wrdata files for the tests of the benches' readers."""

import numpy as np


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")
