# ----------------------------------------------------------------------------
# rawwriter.py           ascii and binary raw files for tests
# ----------------------------------------------------------------------------

import numpy as np


def write(path, vectors, binary=False):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for row, values in enumerate(table):
                handle.write(f" {row}\t{values[0]:.15e}\n".encode())
                for value in values[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
