# ----------------------------------------------------------------------------
# raw.py    ngspice raw files, binary and ASCII
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .errors import MeasureError

# --- Raw file format ---
# per plot: a text header, then Binary: (points x variables doubles, re im pairs
# if complex, little-endian) or Values: (per point "index value", then one line
# per further variable, complex as re,im); plots follow one another
_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
         "No. Points", "Dimensions", "Option", "Variables", "Binary", "Values")


class Plot:
    """One plot; plot[name] is a vector by name, case blind."""

    def __init__(self, path, header, names, data):
        self.path = str(path)
        self.title = header.get("Title", "")
        self.plotname = header["Plotname"]
        self.flags = header["Flags"]
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise MeasureError(f"{self.path}: plot '{self.plotname}' has no "
                               f"vector '{name}' (has {', '.join(self.names)})")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    def __repr__(self):
        n = len(next(iter(self.data.values())))
        return f"Plot({self.plotname!r}, {self.flags}, {len(self.names)} vars, {n} points)"


def _line(path, buf, pos, part="header"):
    """Next newline-terminated line of buf from pos as text, and the new pos."""
    end = buf.find(b"\n", pos)
    if end < 0:
        raise MeasureError(f"{path}: truncated {part} (line without newline at byte {pos})")
    try:
        return buf[pos:end].decode("ascii"), end + 1
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: garbled {part} (non-ASCII bytes at byte {pos})") from None


def _int(path, header, key):
    try:
        n = int(header[key])
    except KeyError:
        raise MeasureError(f"{path}: header of plot "
                           f"'{header.get('Plotname', '?')}' has no '{key}:' line") from None
    except ValueError:
        raise MeasureError(f"{path}: bad '{key}: {header[key]}'") from None
    if n < 1:
        raise MeasureError(f"{path}: '{key}: {n}' is not a positive count")
    return n


def _header(path, buf, pos):
    """Parse one plot header; return (header dict, names, data kind, pos)."""
    header, names = {}, []
    while True:
        text, pos = _line(path, buf, pos)
        if not text.strip():
            continue
        key, sep, value = text.partition(":")
        if not sep or key not in _KEYS:
            raise MeasureError(f"{path}: unparsed header line {text!r}")
        value = value.strip()
        if key in ("Binary", "Values"):
            kind = key
            break
        if key == "Variables":
            nvars = _int(path, header, "No. Variables")
            for i in range(nvars):
                text, pos = _line(path, buf, pos)
                fields = text.split()
                if len(fields) < 3 or fields[0] != str(i):
                    raise MeasureError(f"{path}: bad variable line {text!r} (expected index {i})")
                names.append(fields[1].lower())
            continue
        header[key] = value
    for need in ("Plotname", "Flags"):
        if need not in header:
            raise MeasureError(f"{path}: plot header without '{need}:'")
    nvars, npts = _int(path, header, "No. Variables"), _int(path, header, "No. Points")
    if len(names) != nvars:
        raise MeasureError(f"{path}: header has no Variables list of {nvars} names")
    if len(set(names)) != nvars:
        raise MeasureError(f"{path}: repeated variable names in '{header['Plotname']}'")
    flag = header["Flags"].split()[0].lower() if header["Flags"] else ""
    if flag not in ("real", "complex"):
        raise MeasureError(f"{path}: unknown Flags '{header['Flags']}'")
    header["Flags"] = flag
    return header, names, kind, pos


def _binary(path, buf, pos, nvars, npts, cplx):
    """points x variables doubles (pairs if complex) from buf at pos."""
    width = 2 if cplx else 1
    nbytes = 8 * width * nvars * npts
    if len(buf) - pos < nbytes:
        raise MeasureError(f"{path}: truncated binary data: {len(buf) - pos} bytes "
                           f"for {npts} points x {nvars} variables ({nbytes} bytes)")
    a = np.frombuffer(buf, dtype="<f8", count=width * nvars * npts, offset=pos)
    a = a.reshape(npts, nvars, width)
    values = a[..., 0] + 1j * a[..., 1] if cplx else a[..., 0].copy()
    return values, pos + nbytes


def _number(path, text, cplx):
    """float of text, or complex of 're,im' text."""
    try:
        if cplx:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise MeasureError(f"{path}: unparsable number {text!r}") from None


def _ascii(path, buf, pos, nvars, npts, cplx):
    """Values section: per point 'index value' then nvars-1 'value' lines."""
    values = np.zeros((npts, nvars), dtype=complex if cplx else float)
    for p in range(npts):
        for v in range(nvars):
            text = ""
            while not text.strip():
                if pos >= len(buf):
                    raise MeasureError(f"{path}: truncated ASCII data: ends in point {p} "
                                       f"of {npts}, variable {v} of {nvars}")
                text, pos = _line(path, buf, pos, "ASCII data")
            fields = text.split()
            if v == 0:
                if len(fields) != 2 or fields[0] != str(p):
                    raise MeasureError(f"{path}: expected point {p} at {text!r} "
                                       f"(wrong number of points or variables)")
                fields = fields[1:]
            if len(fields) != 1:
                raise MeasureError(f"{path}: unparsed data line {text!r}")
            values[p, v] = _number(path, fields[0], cplx)
    return values, pos


def read_raw(path):
    """All plots of an ngspice raw file, in file order, as a list of Plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    buf = path.read_bytes()
    if not buf.strip():
        raise MeasureError(f"{path}: empty raw file")
    plots, pos = [], 0
    while buf[pos:].strip():
        header, names, kind, pos = _header(path, buf, pos)
        nvars, npts = len(names), int(header["No. Points"])
        cplx = header["Flags"] == "complex"
        read = _binary if kind == "Binary" else _ascii
        values, pos = read(path, buf, pos, nvars, npts, cplx)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: NaN or Inf in plot '{header['Plotname']}'")
        data = {n: values[:, i] for i, n in enumerate(names)}
        if cplx and names[0] == "frequency":
            data["frequency"] = data["frequency"].real
        plots.append(Plot(path, header, names, data))
        if buf[pos:].strip() and not buf[pos:].lstrip().startswith(b"Title:"):
            raise MeasureError(f"{path}: data of plot '{header['Plotname']}' does not end "
                               f"where its header says (wrong number of points or variables)")
    return plots


def last_plot(path, plotname_prefix):
    """The last plot whose Plotname starts with plotname_prefix, case blind."""
    plots = [p for p in read_raw(path)
             if p.plotname.lower().startswith(plotname_prefix.lower())]
    if not plots:
        raise MeasureError(f"{path}: no plot named '{plotname_prefix}...'")
    return plots[-1]
