"""Reader for ngspice raw files, binary and ascii.

The file's layout is checked here (header fields, variable list, byte count
of a binary block, every token of an ascii block), then the same file is
decoded a second time by spicelib's RawRead and both readings must agree.
"""

import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np

__all__ = ["RawError", "Plot", "read", "plots"]


class RawError(Exception):
    """A raw file that cannot be trusted, or a vector it does not hold."""


_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")


class Plot(Mapping):
    """One plot of a raw file: named vectors over a scale.

    Lookup is case-insensitive, and a name without parentheses also finds
    v(name), which is how ngspice writes a vector made with `let`.
    """

    def __init__(self, title, plotname, flags, scale_name, names, vectors,
                 path):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.is_complex = "complex" in flags
        self.scale_name = scale_name
        self.names = list(names)
        self.path = str(path)
        self._vectors = vectors
        self._lower = {n.lower(): n for n in names}

    @property
    def scale(self):
        return self._vectors[self.scale_name]

    def key(self, name):
        """The file's own spelling of a vector name."""
        low = name.strip().lower()
        if low in self._lower:
            return self._lower[low]
        if "(" not in low and f"v({low})" in self._lower:
            return self._lower[f"v({low})"]
        raise RawError(
            f"{self.path}: no vector {name!r} in plot {self.plotname!r}; "
            f"it holds {', '.join(self.names)}")

    def __getitem__(self, name):
        return self._vectors[self.key(name)]

    def __contains__(self, name):
        try:
            self.key(name)
        except RawError:
            return False
        return True

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)

    def get(self, name, default=None):
        return self[name] if name in self else default


def _header(data, pos, path):
    """Parse one plot header from byte offset pos; return fields and the
    offset of its data block."""
    fields = {}
    variables = []
    nvars = None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before its data block "
                           f"(truncated or not a raw file)")
        try:
            line = data[pos:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: header line at byte {pos} is not text "
                           f"(garbled header)") from None
        pos = end + 1
        low = line.strip().lower()
        if low in ("binary:", "values:"):
            kind = low[:-1]
            break
        if low == "variables:":
            if "no. variables" not in fields:
                raise RawError(f"{path}: 'Variables:' comes before "
                               f"'No. Variables' (garbled header)")
            nvars = _count(fields["no. variables"], "No. Variables", path)
            for i in range(nvars):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short "
                                   f"(truncated)")
                try:
                    vline = data[pos:end].decode("ascii")
                except UnicodeDecodeError:
                    raise RawError(f"{path}: variable {i} is not text "
                                   f"(garbled header)") from None
                pos = end + 1
                parts = vline.split()
                if len(parts) < 3 or parts[0] != str(i):
                    raise RawError(f"{path}: variable line {i} reads "
                                   f"{vline.strip()!r} (garbled header)")
                variables.append(parts[1])
            continue
        if ":" not in line:
            raise RawError(f"{path}: header line {line!r} has no field "
                           f"name (garbled header)")
        name, value = line.split(":", 1)
        fields[name.strip().lower()] = value.strip()
    missing = [f for f in _REQUIRED if f not in fields]
    if missing:
        raise RawError(f"{path}: header lacks {', '.join(missing)} "
                       f"(garbled header)")
    if nvars is None:
        raise RawError(f"{path}: header lacks its 'Variables:' list "
                       f"(garbled header)")
    npoints = _count(fields["no. points"], "No. Points", path, zero=True)
    if npoints == 0:
        raise RawError(f"{path}: plot {fields['plotname']!r} has zero points")
    flags = fields["flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{path}: flags {fields['flags']!r} are neither real "
                       f"nor complex (garbled header)")
    if len(set(v.lower() for v in variables)) != len(variables):
        raise RawError(f"{path}: a vector name appears twice")
    return fields, variables, npoints, flags, kind, pos


def _count(text, what, path, zero=False):
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{path}: {what} reads {text!r} (garbled header)")
    n = int(text)
    if n == 0 and not zero:
        raise RawError(f"{path}: {what} is 0 (garbled header)")
    return n


def _binary(data, pos, nvars, npoints, is_complex, path):
    width = 16 if is_complex else 8
    need = nvars * npoints * width
    have = len(data) - pos
    if have < need:
        raise RawError(
            f"{path}: binary block holds {have} bytes, No. Points {npoints} "
            f"needs {need} (truncated file)")
    block = np.frombuffer(data, dtype="<f8", count=need // 8, offset=pos)
    if is_complex:
        block = block[0::2] + 1j * block[1::2]
    return block.reshape(npoints, nvars).T.copy(), pos + need


def _ascii(data, pos, nvars, npoints, is_complex, path):
    nxt = data.find(b"\nTitle:", pos)
    end = len(data) if nxt < 0 else nxt + 1
    block = data[pos:end]
    if block and block[-1:] not in (b" ", b"\t", b"\r", b"\n"):
        raise RawError(f"{path}: ascii block ends inside a number "
                       f"(truncated file)")
    tokens = block.split()
    per = nvars + 1
    have, extra = divmod(len(tokens), per)
    if have < npoints:
        raise RawError(f"{path}: ascii block holds {have} whole points, "
                       f"No. Points {npoints} (truncated file)")
    if have > npoints or extra:
        raise RawError(f"{path}: ascii block holds more than No. Points "
                       f"{npoints} (garbled header or data)")
    index = tokens[0::per]
    for p, tok in enumerate(index):
        if tok != b"%d" % p:
            raise RawError(f"{path}: point {p} is numbered {tok[:20]!r} "
                           f"(garbled data)")
    cols = np.empty((nvars, npoints), dtype=complex if is_complex else float)
    for v in range(nvars):
        col = tokens[v + 1::per]
        try:
            if is_complex:
                parts = [tok.split(b",") for tok in col]
                if any(len(x) != 2 for x in parts):
                    raise ValueError
                re_im = np.array(parts).astype(float)
                cols[v] = re_im[:, 0] + 1j * re_im[:, 1]
            else:
                cols[v] = np.array(col).astype(float)
        except ValueError:
            raise RawError(f"{path}: {_first_bad(col, is_complex)!r} in "
                           f"vector {v} is not a "
                           f"{'complex ' if is_complex else ''}number "
                           f"(garbled data)") from None
    return cols, end


def _first_bad(col, is_complex):
    for tok in col:
        parts = tok.split(b",")
        try:
            if len(parts) != (2 if is_complex else 1):
                raise ValueError
            [float(x) for x in parts]
        except ValueError:
            return tok[:40].decode("ascii", "replace")
    return "?"


def _parse(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as err:
        raise RawError(f"{path}: cannot read: {err.strerror}") from None
    if not data:
        raise RawError(f"{path}: empty file")
    out = []
    pos = 0
    while pos < len(data):
        fields, names, npoints, flags, kind, pos = _header(data, pos, path)
        is_complex = "complex" in flags
        if kind == "binary":
            cols, pos = _binary(data, pos, len(names), npoints, is_complex,
                                path)
        else:
            cols, pos = _ascii(data, pos, len(names), npoints, is_complex,
                               path)
        out.append((fields, names, flags, kind, cols))
        if pos < len(data) and not data.startswith(b"Title:", pos):
            raise RawError(
                f"{path}: {len(data) - pos} bytes after plot "
                f"{fields['plotname']!r} are not another plot (No. Points "
                f"{npoints} disagrees with the data, or garbled file)")
    return out


def _spicelib_check(path, parsed):
    """Decode the file again with spicelib; both readings must agree."""
    from spicelib import RawRead
    try:
        sl = RawRead(str(path), verbose=False)
        sl_plots = list(sl.plots)
    except Exception as err:
        raise RawError(f"{path}: spicelib cannot read it: "
                       f"{type(err).__name__}: {err}") from None
    if len(sl_plots) != len(parsed):
        raise RawError(f"{path}: spicelib finds {len(sl_plots)} plots, the "
                       f"layout {len(parsed)}")
    for sp, (fields, names, flags, kind, cols) in zip(sl_plots, parsed):
        sl_names = list(sp.get_trace_names())
        if [n.lower() for n in sl_names] != [n.lower() for n in names]:
            raise RawError(f"{path}: spicelib reads vectors {sl_names}, the "
                           f"header lists {names}")
        for i, name in enumerate(sl_names):
            wave = np.asarray(sp.get_wave(name))
            ours = cols[i]
            if wave.shape != ours.shape:
                raise RawError(
                    f"{path}: spicelib reads {wave.size} points of {name}, "
                    f"the layout {ours.size}")
            if kind == "binary":
                same = np.array_equal(wave, ours, equal_nan=True)
            else:
                same = np.allclose(wave, ours, rtol=1e-12, atol=0,
                                   equal_nan=True)
            if not same:
                raise RawError(f"{path}: spicelib and the byte layout "
                               f"disagree on {name}")


def plots(path):
    """Every plot of a raw file, each checked, as Plot objects."""
    parsed = _parse(path)
    _spicelib_check(path, parsed)
    result = []
    for fields, names, flags, kind, cols in parsed:
        vectors = {}
        for i, name in enumerate(names):
            col = cols[i]
            if i == 0 and np.iscomplexobj(col):
                if np.any(col.imag != 0):
                    raise RawError(f"{path}: scale {name} has an imaginary "
                                   f"part")
                col = col.real.copy()
            vectors[name] = col
        result.append(Plot(fields["title"], fields["plotname"], flags,
                           names[0], names, vectors, path))
    return result


def _check_scale(plot):
    s = plot.scale
    if not np.all(np.isfinite(s)):
        raise RawError(f"{plot.path}: scale {plot.scale_name} holds NaN or "
                       f"inf")
    if s.size > 1:
        d = np.diff(s)
        if not (np.all(d > 0) or np.all(d < 0)):
            k = int(np.argmax(d <= 0) if d[0] > 0 else np.argmax(d >= 0))
            raise RawError(
                f"{plot.path}: scale {plot.scale_name} is not monotonic: "
                f"point {k + 1} ({s[k + 1]:.6g}) follows {s[k]:.6g}")


def read(path, names=None, plot=None):
    """Read one plot of an ngspice raw file.

    Returns a Plot: a case-insensitive mapping from vector name to numpy
    array (float for transient and DC, complex for AC), with .scale (time,
    frequency or temp-sweep, always real), .scale_name and .plotname.
    names limits the vectors returned (the scale is always kept); a name
    the file lacks raises RawError. A file with several plots needs plot,
    the plot's index. Raises RawError on a missing, empty, truncated or
    garbled file, zero points, NaN or inf in a vector read, or a scale that
    is not strictly monotonic.
    """
    every = plots(path)
    if plot is None:
        if len(every) > 1:
            raise RawError(
                f"{path}: holds {len(every)} plots "
                f"({', '.join(p.plotname for p in every)}); say which")
        plot = 0
    if not -len(every) <= plot < len(every):
        raise RawError(f"{path}: no plot {plot}; it holds {len(every)}")
    chosen = every[plot]
    _check_scale(chosen)
    if names is None:
        keep = list(chosen.names)
    else:
        if isinstance(names, str):
            names = [names]
        keep = [chosen.scale_name]
        for name in names:
            k = chosen.key(name)
            if k not in keep:
                keep.append(k)
    vectors = {}
    for k in keep:
        col = chosen._vectors[k]
        bad = ~np.isfinite(col)
        if np.any(bad):
            i = int(np.argmax(bad))
            raise RawError(
                f"{path}: vector {k} is {col[i]} at point {i} "
                f"({chosen.scale_name} {chosen.scale[i]:.6g})")
        vectors[k] = col
    return Plot(chosen.title, chosen.plotname, chosen.flags,
                chosen.scale_name, keep, vectors, path)
