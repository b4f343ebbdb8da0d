"""Reader for ngspice raw files (binary or ascii, real or complex, one plot or several).

    plots = read("run.raw")          # list of Plot, in file order
    p = plots[-1]; t = p["time"]; v = p["v(out)"]

Names are lower case. A missing, empty, truncated or garbled file raises RawError; nothing
is guessed or padded.
"""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title, self.name, self.flags = title, name, flags
        self.names = names
        self.data = data  # 2-D array, one column per variable

    def __contains__(self, key):
        return key.lower() in self.names

    def __getitem__(self, key):
        try:
            return self.data[:, self.names.index(key.lower())]
        except ValueError:
            raise KeyError(f"no vector {key!r} in plot {self.name!r}; it has {', '.join(self.names[:12])}") from None

    def __len__(self):
        return self.data.shape[0]


def _header(lines, path):
    """Parse header lines up to 'Binary:' or 'Values:'. Returns dict and the variable names."""
    info, names, i = {}, [], 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith("variables:"):
            count = int(info.get("no. variables", -1))
            if count <= 0:
                raise RawError(f"{path}: 'No. Variables' missing before 'Variables:'")
            if i + count >= len(lines):
                raise RawError(f"{path}: {count} variables declared, fewer listed")
            for j in range(count):
                parts = lines[i + 1 + j].split()
                if len(parts) < 3 or int(parts[0]) != j:
                    raise RawError(f"{path}: variable line {j} is garbled: {lines[i + 1 + j]!r}")
                names.append(parts[1].lower())
            i += count + 1
            continue
        key, _, value = line.partition(":")
        if not _:
            raise RawError(f"{path}: header line without a colon: {line!r}")
        info[key.strip().lower()] = value.strip()
        i += 1
    return info, names


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawError(f"{path}: empty raw file")
    plots, pos = [], 0
    while pos < len(blob):
        if blob[pos:].strip() == b"":
            break
        start = blob.find(b"Binary:\n", pos)
        vstart = blob.find(b"Values:\n", pos)
        marks = [m for m in (start, vstart) if m >= 0]
        if not marks:
            raise RawError(f"{path}: no 'Binary:' or 'Values:' section after byte {pos}")
        mark = min(marks)
        binary = mark == start
        head = blob[pos:mark].decode("latin-1").splitlines()
        head = [h for h in head if h.strip()]
        info, names = _header(head, path)
        for key in ("title", "plotname", "flags", "no. variables", "no. points"):
            if key not in info:
                raise RawError(f"{path}: header has no {key!r}")
        nvar, npts = int(info["no. variables"]), int(info["no. points"])
        if len(names) != nvar:
            raise RawError(f"{path}: {nvar} variables declared, {len(names)} listed")
        complex_ = "complex" in info["flags"].lower()
        body = mark + len(b"Binary:\n")
        if binary:
            width = 16 if complex_ else 8
            size = nvar * npts * width
            if body + size > len(blob):
                raise RawError(f"{path}: truncated: {npts} points of {nvar} variables need {size} bytes, "
                               f"{len(blob) - body} remain")
            raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=body)
            if complex_:
                raw = raw[0::2] + 1j * raw[1::2]
            data = raw.reshape(npts, nvar)
            pos = body + size
        else:
            text = blob[body:].decode("latin-1").split("\n")
            values, k, used = [], 0, 0
            rows = []
            for line_no, line in enumerate(text):
                if len(rows) == npts and not values:
                    used = line_no
                    break
                words = line.split()
                if not words:
                    continue
                if len(values) == 0:
                    if len(words) != 2 or int(words[0]) != len(rows):
                        raise RawError(f"{path}: ascii point {len(rows)} is garbled: {line!r}")
                    words = words[1:]
                for w in words:
                    values.append(_number(w, complex_, path))
                if len(values) == nvar:
                    rows.append(values)
                    values = []
            else:
                used = len(text)
            if len(rows) != npts:
                raise RawError(f"{path}: truncated: {len(rows)} of {npts} ascii points")
            data = np.array(rows)
            pos = body + len("\n".join(text[:used]).encode("latin-1")) + 1
        if not np.all(np.isfinite(data)):
            raise RawError(f"{path}: plot {info['plotname']!r} holds non-finite values")
        plots.append(Plot(info["title"], info["plotname"], info["flags"], names, data))
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    return plots


def _number(word, complex_, path):
    try:
        if complex_:
            re_, im = word.split(",")
            return complex(float(re_), float(im))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: not a number: {word!r}") from None


def last_plot(path, kind=None):
    """The last plot of a file, optionally the last whose name contains kind ('transient', 'ac')."""
    plots = read(path)
    if kind:
        plots = [p for p in plots if kind.lower() in p.name.lower()]
        if not plots:
            raise RawError(f"{path}: no {kind} plot")
    return plots[-1]
