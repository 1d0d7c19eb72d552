# =============================================================================
# helpers.py    Synthetic wrdata tables for the tests
# =============================================================================

import numpy as np


def write_table(path, columns):
    """Write columns {name: values} as ngspice's wrdata does, complex values in two columns."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value:.8e}" for value in row) for row in np.array(data).T]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path
