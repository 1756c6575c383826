import itertools
import json
import math
import os
from pathlib import Path

import numpy
import pandas
from scipy.interpolate import PchipInterpolator

from glamix.characterise import COLUMNS, RATIOS, table_path

DEFAULT_FOLDER = "build/tables"
GRID_TOLERANCE = 1e-6
MANIFEST_KEYS = ("devices", "processes", "temps", "lengths", "vgs", "vds", "vsb", "columns")


class TableError(ValueError):
    pass


class RangeError(TableError):
    def __init__(self, axis, value, low, high, where=""):
        self.axis, self.value, self.low, self.high = axis, value, low, high
        place = f" at {where}" if where else ""
        super().__init__(f"{axis} = {value:g} is outside the table ({low:g} to {high:g}){place}")


def _bracket(axis, nodes, value, log=False):
    """Neighbouring grid nodes of a value with their weights; a value off the grid is an error."""
    nodes = numpy.asarray(nodes, dtype=float)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise TableError(f"{axis} must be a finite number, got {value!r}")
    low, high = float(nodes[0]), float(nodes[-1])
    tolerance = GRID_TOLERANCE * max(1.0, abs(high))
    if value < low - tolerance or value > high + tolerance:
        raise RangeError(axis, value, low, high)
    nearest = int(numpy.argmin(numpy.abs(nodes - value)))
    if abs(nodes[nearest] - value) <= tolerance:
        return [(nearest, 1.0)]
    upper = int(numpy.searchsorted(nodes, value))
    scale = numpy.log if log else (lambda x: x)
    weight = float((scale(value) - scale(nodes[upper - 1])) / (scale(nodes[upper]) - scale(nodes[upper - 1])))
    return [(upper - 1, 1.0 - weight), (upper, weight)]


class _Trilinear:
    """One column interpolated linearly on the uniform (vsb, vds, vgs) grid of one table.

    With log set, log(value) is interpolated, which is exact for ID/W in weak inversion.
    """

    FLOOR = 1e-15

    def __init__(self, vgs, vds, vsb, values, log=False):
        self.axes = [numpy.asarray(axis, dtype=float) for axis in (vsb, vds, vgs)]
        for axis in self.axes:
            steps = numpy.diff(axis)
            if not numpy.allclose(steps, steps[0], rtol=1e-6, atol=1e-9):
                raise TableError("circuit solves need a uniform grid in vgs, vds and vsb")
        self.log = log
        values = numpy.log(numpy.maximum(values, self.FLOOR)) if log else numpy.nan_to_num(values)
        self.values = values
        self.nested = values.tolist()
        self.start = [float(axis[0]) for axis in self.axes]
        self.step = [float(axis[1] - axis[0]) for axis in self.axes]
        self.last = [len(axis) - 1 for axis in self.axes]

    def __call__(self, vgs, vds, vsb):
        if all(isinstance(value, float) for value in (vgs, vds, vsb)):
            return self._scalar(vsb, vds, vgs)
        return numpy.vectorize(self._scalar)(vsb, vds, vgs)

    def _scalar(self, vsb, vds, vgs):
        indices, weights = [], []
        for value, start, step, last in zip((vsb, vds, vgs), self.start, self.step, self.last):
            position = min(max((value - start) / step, 0.0), float(last))
            index = min(int(position), last - 1)
            indices.append(index)
            weights.append(position - index)
        (i, j, k), (a, b, c) = indices, weights
        v = self.nested
        low = ((v[i][j][k] * (1 - c) + v[i][j][k + 1] * c) * (1 - b)
               + (v[i][j + 1][k] * (1 - c) + v[i][j + 1][k + 1] * c) * b)
        high = ((v[i + 1][j][k] * (1 - c) + v[i + 1][j][k + 1] * c) * (1 - b)
                + (v[i + 1][j + 1][k] * (1 - c) + v[i + 1][j + 1][k + 1] * c) * b)
        total = low * (1 - a) + high * a
        return math.exp(total) if self.log else total


class Tables:
    """gm/ID tables of one build: one CSV per device, process, temperature and length."""

    def __init__(self, folder=DEFAULT_FOLDER):
        self.folder = Path(folder)
        path = self.folder / "manifest.json"
        if not path.is_file():
            raise TableError(f"no tables at {self.folder}: {path.name} is missing (make tables builds them)")
        try:
            self.manifest = json.loads(path.read_text())
        except json.JSONDecodeError as garbled:
            raise TableError(f"table manifest {path} is not valid JSON: {garbled}") from garbled
        for key in MANIFEST_KEYS:
            if key not in self.manifest:
                raise TableError(f"table manifest {path} has no {key!r}")
        if list(self.manifest["columns"]) != list(COLUMNS):
            raise TableError(f"table manifest {path} lists columns {self.manifest['columns']}, expected {list(COLUMNS)}")
        self.temps = numpy.array(self.manifest["temps"], dtype=float)
        self.lengths = numpy.array(self.manifest["lengths"], dtype=float)
        self.vsb = numpy.array(self.manifest["vsb"], dtype=float)
        self.vds = numpy.array(self.manifest["vds"], dtype=float)
        self.vgs = numpy.array(self.manifest["vgs"], dtype=float)
        self.column = {name: index for index, name in enumerate(COLUMNS)}
        self._data = {}
        self._nodes = {}
        self._currents = {}

    # LOADING
    def _read(self, path):
        if not path.is_file():
            raise TableError(f"table {path} is missing")
        try:
            frame = pandas.read_csv(path, comment="#", dtype=float)
        except (ValueError, pandas.errors.ParserError, pandas.errors.EmptyDataError) as garbled:
            raise TableError(f"table {path} is garbled: {garbled}") from garbled
        for name in COLUMNS:
            if name not in frame.columns:
                raise TableError(f"table {path} has no column {name!r}")
        shape = (len(self.vsb), len(self.vds), len(self.vgs))
        if len(frame) != math.prod(shape):
            raise TableError(f"table {path} has {len(frame)} rows, expected {math.prod(shape)}")
        block = frame[list(COLUMNS)].to_numpy().reshape(*shape, len(COLUMNS))
        vsb, vds, vgs = numpy.meshgrid(self.vsb, self.vds, self.vgs, indexing="ij")
        for name, expected in (("vsb", vsb), ("vds", vds), ("vgs", vgs)):
            if not numpy.allclose(block[..., self.column[name]], expected, atol=GRID_TOLERANCE, rtol=0):
                raise TableError(f"table {path}: column {name} is off the grid of the manifest")
        blank = numpy.isnan(block)
        allowed = numpy.zeros_like(blank)
        for name in RATIOS:
            allowed[:, self.vds == 0, :, self.column[name]] = True
        if numpy.any(blank & ~allowed):
            row = int(numpy.argwhere((blank & ~allowed).reshape(-1, len(COLUMNS)))[0][0])
            raise TableError(f"table {path} has a blank value in data row {row + 1}")
        return block

    def data(self, device, process):
        if device not in self.manifest["devices"]:
            raise TableError(f"device {device!r} is not in the tables at {self.folder} "
                             f"(they hold {', '.join(self.manifest['devices'])})")
        if process not in self.manifest["processes"]:
            raise TableError(f"process {process!r} is not in the tables at {self.folder} "
                             f"(they hold {', '.join(self.manifest['processes'])})")
        key = (device, process)
        if key not in self._data:
            self._data[key] = numpy.stack([
                numpy.stack([self._read(table_path(self.folder, device, process, f"{temp:g}", length))
                             for length in self.lengths])
                for temp in self.temps])
        return self._data[key]

    # ONE GRID NODE
    def _node(self, device, process, temp, length, vsb, vds, by):
        key = (device, process, temp, length, vsb, vds, by)
        if key in self._nodes:
            return self._nodes[key]
        block = self.data(device, process)[temp, length, vsb, vds]
        if by == "vgs":
            axis = block[:, self.column["vgs"]]
            points = block
        else:
            # From the peak of gm/ID upwards in VGS, where gm/ID falls; points where
            # it does not fall below every earlier one are dropped to keep it monotone.
            gm_id = block[:, self.column["gm_id"]]
            peak = int(numpy.nanargmax(gm_id))
            kept = [peak]
            for index in range(peak + 1, len(gm_id)):
                if gm_id[index] < gm_id[kept[-1]]:
                    kept.append(index)
            points = block[kept[::-1]]
            axis = points[:, self.column["gm_id"]]
        node = (PchipInterpolator(axis, points, axis=0, extrapolate=False), float(axis[0]), float(axis[-1]))
        self._nodes[key] = node
        return node

    # LOOKUP
    def lookup(self, device, process, temp, length, vds, vsb, gm_id=None, vgs=None):
        """Every column at one bias, found by gm_id or by vgs, interpolated between grid nodes.

        Temperature, VSB and VDS are interpolated linearly and length linearly in log(L).
        Along gm/ID and VGS the interpolation is monotone (PCHIP).
        """
        if (gm_id is None) == (vgs is None):
            raise TableError("give exactly one of gm_id and vgs")
        by, target = ("gm_id", gm_id) if gm_id is not None else ("vgs", vgs)
        self.data(device, process)

        # Ratios are blank at VDS = 0, so lookups start at the first VDS with current.
        first = int(numpy.argmax(self.vds > 0))
        axes = [
            _bracket("temp", self.temps, temp),
            _bracket("length", self.lengths, length, log=True),
            _bracket("vsb", self.vsb, vsb),
            [(index + first, weight) for index, weight in _bracket("vds", self.vds[first:], vds)],
        ]
        if by == "vgs":
            _bracket("vgs", self.vgs, vgs)
        elif not isinstance(gm_id, (int, float)) or isinstance(gm_id, bool) or not math.isfinite(gm_id):
            raise TableError(f"gm_id must be a finite number, got {gm_id!r}")

        total = numpy.zeros(len(COLUMNS))
        for combination in itertools.product(*axes):
            indices = tuple(index for index, _ in combination)
            weight = math.prod(weight for _, weight in combination)
            interpolator, low, high = self._node(device, process, *indices, by)
            if not low - GRID_TOLERANCE <= target <= high + GRID_TOLERANCE:
                where = (f"{device} {process} {self.temps[indices[0]]:g} C, L = {self.lengths[indices[1]]:g} um, "
                         f"vsb = {self.vsb[indices[2]]:g} V, vds = {self.vds[indices[3]]:g} V")
                raise RangeError(by, target, low, high, where)
            total += weight * interpolator(min(max(target, low), high))
        return dict(zip(COLUMNS, (float(value) for value in total)))

    def current(self, device, process, temp, length):
        """ID/W(vgs, vds, vsb) of one grid temperature and length, fast, for circuit solvers.

        Interpolation is linear in log(ID/W), exact in weak inversion and within
        about 0.5% in strong inversion at the 25 mV step. Values off the grid are
        clipped to it, so a solver can probe freely. The operating point it settles
        on is read again with lookup().
        """
        return self.fast(device, process, temp, length, "id_w")

    def fast(self, device, process, temp, length, column):
        indices = []
        for axis, nodes, value in (("temp", self.temps, temp), ("length", self.lengths, length)):
            found = _bracket(axis, nodes, value)
            if len(found) != 1:
                raise TableError(f"{axis} = {value:g} is not a grid node; circuit solves take grid values only")
            indices.append(found[0][0])
        key = (device, process, *indices, column)
        if key not in self._currents:
            block = self.data(device, process)[indices[0], indices[1]]
            self._currents[key] = _Trilinear(self.vgs, self.vds, self.vsb, block[..., self.column[column]],
                                             log=column == "id_w")
        return self._currents[key]

    def curve(self, device, process, temp, length, vds, vsb):
        """The VGS sweep of one grid node, as columns."""
        indices = [int(numpy.argmin(numpy.abs(nodes - value)))
                   for nodes, value in ((self.temps, temp), (self.lengths, length), (self.vsb, vsb), (self.vds, vds))]
        for axis, nodes, value, index in zip(("temp", "length", "vsb", "vds"),
                                             (self.temps, self.lengths, self.vsb, self.vds),
                                             (temp, length, vsb, vds), indices):
            if abs(nodes[index] - value) > GRID_TOLERANCE * max(1.0, abs(nodes[-1])):
                raise TableError(f"{axis} = {value:g} is not a grid node of the tables")
        block = self.data(device, process)[tuple(indices)]
        return {name: block[:, self.column[name]] for name in COLUMNS}


_OPEN = {}


def open_tables(folder=None):
    folder = Path(folder or os.environ.get("GLAMIX_TABLES", DEFAULT_FOLDER)).resolve()
    if folder not in _OPEN:
        _OPEN[folder] = Tables(folder)
    return _OPEN[folder]


def lookup(device, process, temp, length, vds, vsb, gm_id=None, vgs=None, folder=None):
    return open_tables(folder).lookup(device, process, temp, length, vds, vsb, gm_id=gm_id, vgs=vgs)
