# ----------------------------------------------------------------------------
# rawfile.py             ngspice raw file reader
# ----------------------------------------------------------------------------

import numpy as np


class RawError(ValueError):
    pass


def _header(handle):
    fields, names = {}, []
    while True:
        line = handle.readline()
        if not line:
            raise RawError("raw file ends inside a header")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(fields["no. variables"])
            for _ in range(count):
                words = handle.readline().decode("latin-1").split()
                if len(words) < 3:
                    raise RawError("garbled variable list")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            return fields, names, key
        if not text.strip():
            continue
        fields[key] = value.strip()


def read(path):
    """Every plot of an ngspice raw file, as a list of {vector name: array}."""
    plots = []
    with open(path, "rb") as handle:
        while True:
            start = handle.tell()
            if not handle.read(1).strip():
                if handle.tell() == start:
                    break
                continue
            handle.seek(start)
            fields, names, kind = _header(handle)
            try:
                variables, points = int(fields["no. variables"]), int(fields["no. points"])
            except (KeyError, ValueError) as error:
                raise RawError(f"header lacks a count: {error}") from None
            if "complex" in fields.get("flags", "").lower():
                raise RawError("complex plots are not read here")
            if not names or len(names) != variables:
                raise RawError("variable list does not match its count")

            if kind == "binary":
                block = handle.read(8 * variables * points)
                if len(block) != 8 * variables * points:
                    raise RawError(f"binary block holds {len(block) // 8} of {variables * points} values")
                data = np.frombuffer(block, dtype="<f8")
                table = data.reshape(points, variables)
            else:
                values = []
                while len(values) < variables * points:
                    line = handle.readline()
                    if not line:
                        raise RawError("ascii block ends early")
                    words = line.split()
                    if not words:
                        continue
                    if len(values) % variables == 0:
                        words = words[1:]
                    values += [float(word) for word in words]
                table = np.array(values).reshape(points, variables)

            plots.append({name: table[:, index] for index, name in enumerate(names)})
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots
