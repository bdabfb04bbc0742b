"""Reader of the gm/ID table that benches/gmid/sweep.py writes.

    python3 -m alnrfcells.gmid TABLE DEVICE L CORNER TEMP (--gm-id X | --vgs X) [--vbs X]
"""

import argparse
import bisect
import csv
import math
import sys
from pathlib import Path

# header column, key of the point, unit as printed
QUANTITIES = [
    ("vgs[V]", "vgs", "V"),
    ("id_w[A/um]", "id_w", "A/um"),
    ("gm_id[1/V]", "gm_id", "1/V"),
    ("gm_gds[1]", "gm_gds", ""),
    ("ft[Hz]", "ft", "Hz"),
    ("cgg_w[F/um]", "cgg_w", "F/um"),
    ("cgd_w[F/um]", "cgd_w", "F/um"),
    ("cdb_w[F/um]", "cdb_w", "F/um"),
    ("gamma[1]", "gamma", ""),
]
COLUMNS = ["device", "l[um]", "w[um]", "corner", "temp[C]", "vbs[V]", "vgs[V]", "vds[V]",
           *[column for column, _, _ in QUANTITIES[1:]]]

# quantities that must be positive; cgd_w and cdb_w carry no sign convention of their own
POSITIVE = {"id_w", "gm_id", "gm_gds", "ft", "cgg_w", "gamma"}


class TableError(ValueError):
    pass


def _key(value):
    """A swept value as a lookup key, so 0.15 and 0.150000001 name the same length."""
    return round(float(value), 6)


def _listed(values):
    return ", ".join(f"{value:g}" if isinstance(value, float) else str(value) for value in values)


class Curve:
    """One VGS sweep of one device at one length, corner, temperature and body bias."""

    def __init__(self, name, points):
        self.name = name
        points = sorted(points, key=lambda point: point["vgs"])
        self.vgs = [point["vgs"] for point in points]
        self.columns = {key: [point[key] for point in points] for _, key, _ in QUANTITIES}

        # weak to moderate inversion starts where gm/ID peaks; below that VGS the
        # drain leakage holds gm/ID down, so a gm/ID there has a second root
        gm_id = self.columns["gm_id"]
        self.peak = max(range(len(gm_id)), key=lambda index: (gm_id[index], -index))

    def at_vgs(self, vgs):
        low, high = self.vgs[0], self.vgs[-1]
        if not low <= vgs <= high:
            raise TableError(f"{self.name}: VGS {vgs:g} V is outside the table, which holds {low:g} to {high:g} V")
        index = min(bisect.bisect_right(self.vgs, vgs), len(self.vgs) - 1)
        left, right = index - 1, index
        fraction = (vgs - self.vgs[left]) / (self.vgs[right] - self.vgs[left])
        point = {}
        for _, key, _ in QUANTITIES:
            a, b = self.columns[key][left], self.columns[key][right]
            if key == "id_w":
                # ID is exponential in VGS below threshold, so it is interpolated in its logarithm
                point[key] = math.exp(math.log(a) + fraction * (math.log(b) - math.log(a)))
            else:
                point[key] = a + fraction * (b - a)
        point["vgs"] = vgs
        return point

    def at_gm_id(self, gm_id):
        values = self.columns["gm_id"]
        top = values[self.peak]
        if gm_id > top:
            raise TableError(f"{self.name}: gm/ID {gm_id:g} /V is above the peak of the table, "
                             f"{top:g} /V at VGS {self.vgs[self.peak]:g} V")
        for index in range(self.peak, len(values) - 1):
            upper, lower = values[index], values[index + 1]
            if upper >= gm_id >= lower and upper > lower:
                fraction = (upper - gm_id) / (upper - lower)
                vgs = self.vgs[index] + fraction * (self.vgs[index + 1] - self.vgs[index])
                point = self.at_vgs(vgs)
                point["gm_id"] = gm_id
                return point
        if gm_id == top:
            return self.at_vgs(self.vgs[self.peak])
        least = min(values[self.peak:])
        raise TableError(f"{self.name}: gm/ID {gm_id:g} /V is below the table, whose branch above the peak "
                         f"holds {least:g} to {top:g} /V (VGS {self.vgs[self.peak]:g} to {self.vgs[-1]:g} V)")


class Table:
    def __init__(self, curves, widths, source="table"):
        self.source = source
        self._curves = curves
        self._widths = widths

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table; make gmid writes build/gmid/table.csv")
        with path.open(newline="") as stream:
            lines = stream.read().splitlines()
        body = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
        while body and body[0][1].startswith("#"):
            body.pop(0)
        if not body:
            raise TableError(f"{path}: the table is empty")

        reader = csv.reader([line for _, line in body])
        header = [name.strip() for name in next(reader)]
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise TableError(f"{path}: column {', '.join(missing)} missing from the header at line {body[0][0]}")
        duplicated = sorted({name for name in header if header.count(name) > 1})
        if duplicated:
            raise TableError(f"{path}: column {', '.join(duplicated)} appears twice in the header")
        place = {name: header.index(name) for name in COLUMNS}
        if len(body) == 1:
            raise TableError(f"{path}: the table has a header and no rows")

        groups = {}
        widths = {}
        seen = set()
        for (number, _), cells in zip(body[1:], reader):
            where = f"{path}, line {number}"
            if len(cells) != len(header):
                raise TableError(f"{where}: {len(cells)} fields, the header has {len(header)}")
            device, corner = cells[place["device"]].strip(), cells[place["corner"]].strip()
            if not device or not corner:
                raise TableError(f"{where}: device or corner is empty")
            numbers = {}
            for column in COLUMNS[1:]:
                if column == "corner":
                    continue
                text = cells[place[column]].strip()
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{where}: {column} {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{where}: {column} is {text}, not a finite number")
                numbers[column] = value
            point = {key: numbers[column] for column, key, _ in QUANTITIES}
            for key in POSITIVE:
                if point[key] <= 0:
                    raise TableError(f"{where}: {key} is {point[key]:g}, it must be positive")

            curve = (device, _key(numbers["l[um]"]), corner, _key(numbers["temp[C]"]), _key(numbers["vbs[V]"]))
            if (*curve, _key(point["vgs"])) in seen:
                raise TableError(f"{where}: a second row for {device} l {curve[1]:g} um, {corner}, "
                                 f"{curve[3]:g} C, vbs {curve[4]:g} V, vgs {point['vgs']:g} V")
            seen.add((*curve, _key(point["vgs"])))
            groups.setdefault(curve, []).append(point)

            size = (_key(numbers["w[um]"]), _key(numbers["vds[V]"]))
            known = widths.setdefault(curve[:2], size)
            if known != size:
                raise TableError(f"{where}: {device} l {curve[1]:g} um has w {size[0]:g} um and vds {size[1]:g} V "
                                 f"here and w {known[0]:g} um and vds {known[1]:g} V on an earlier row")

        cls._check_grid(path, groups)
        curves = {}
        for curve, points in groups.items():
            device, l, corner, temp, vbs = curve
            name = f"{device} l {l:g} um {corner} {temp:g} C vbs {vbs:g} V"
            curves[curve] = Curve(name, points)
        return cls(curves, {key: value[0] for key, value in widths.items()}, str(path))

    @staticmethod
    def _check_grid(path, groups):
        corners = sorted({curve[2] for curve in groups})
        temps = sorted({curve[3] for curve in groups})
        bias = sorted({curve[4] for curve in groups})
        lengths = {}
        for curve in groups:
            lengths.setdefault(curve[0], set()).add(curve[1])
        for device, device_lengths in sorted(lengths.items()):
            for l in sorted(device_lengths):
                for corner in corners:
                    for temp in temps:
                        for vbs in bias:
                            if (device, l, corner, temp, vbs) not in groups:
                                raise TableError(f"{path}: hole in the grid, no rows for {device} l {l:g} um, "
                                                 f"{corner}, {temp:g} C, vbs {vbs:g} V")
        for device in sorted(lengths):
            sweeps = {curve: sorted(_key(point["vgs"]) for point in points)
                      for curve, points in groups.items() if curve[0] == device}
            first, reference = next(iter(sorted(sweeps.items())))
            for curve, vgs in sorted(sweeps.items()):
                if len(vgs) < 2:
                    raise TableError(f"{path}: {device} l {curve[1]:g} um, {curve[2]}, {curve[3]:g} C, "
                                     f"vbs {curve[4]:g} V has {len(vgs)} VGS point")
                if vgs != reference:
                    gap = sorted(set(reference) ^ set(vgs))[0]
                    raise TableError(f"{path}: hole in the grid, {device} l {curve[1]:g} um, {curve[2]}, "
                                     f"{curve[3]:g} C, vbs {curve[4]:g} V and l {first[1]:g} um, {first[2]}, "
                                     f"{first[3]:g} C, vbs {first[4]:g} V differ at VGS {gap:g} V")

    def devices(self):
        return sorted({curve[0] for curve in self._curves})

    def lengths(self, device):
        found = sorted({curve[1] for curve in self._curves if curve[0] == device})
        if not found:
            raise TableError(f"{self.source}: device {device!r} was not swept; the table holds "
                             f"{', '.join(self.devices())}")
        return found

    def corners(self):
        return sorted({curve[2] for curve in self._curves})

    def temps(self):
        return sorted({curve[3] for curve in self._curves})

    def vbs(self):
        return sorted({curve[4] for curve in self._curves})

    def width(self, device, l):
        """The swept width (um) that the per-width figures of one device and length came from."""
        lengths = self.lengths(device)
        if _key(l) not in lengths:
            raise TableError(f"{self.source}: {device} was not swept at l {l:g} um; it was at {_listed(lengths)} um")
        return self._widths[(device, _key(l))]

    def at(self, device, l, corner, temp, vbs, vgs=None, gm_id=None):
        """Every quantity of one bias point, given either VGS or gm/ID.

        vbs is the reverse body bias as a magnitude and vgs the magnitude of VGS,
        for the pfet as for the nfets.
        """
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        lengths = self.lengths(device)
        asked = [
            ("l", _key(l), lengths, "um"),
            ("corner", corner, self.corners(), ""),
            ("temperature", _key(temp), self.temps(), "C"),
            ("vbs", _key(vbs), self.vbs(), "V"),
        ]
        for axis, value, swept, unit in asked:
            if value not in swept:
                shown = f"{value:g}" if isinstance(value, float) else repr(value)
                raise TableError(f"{self.source}: {device} was not swept at {axis} {shown}{' ' + unit if unit else ''}; "
                                 f"the table holds {_listed(swept)}{' ' + unit if unit else ''}")
        curve = self._curves[(device, _key(l), corner, _key(temp), _key(vbs))]
        if vgs is not None:
            return curve.at_vgs(float(vgs))
        return curve.at_gm_id(float(gm_id))

    def vgs_at_density(self, device, l, corner, temp, vbs, id_w):
        """The VGS at which ID/W is id_w (A/um), by bisection over the swept VGS."""
        curve = self._curves.get((device, _key(l), corner, _key(temp), _key(vbs)))
        if curve is None:
            self.at(device, l, corner, temp, vbs, vgs=0.0)
        low, high = curve.vgs[0], curve.vgs[-1]
        if not curve.at_vgs(low)["id_w"] < id_w < curve.at_vgs(high)["id_w"]:
            raise TableError(f"{curve.name}: ID/W {id_w:g} A/um lies outside the table")
        for _ in range(60):
            middle = (low + high) / 2
            if curve.at_vgs(middle)["id_w"] < id_w:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alnrfcells.gmid", description="one point of the gm/ID table")
    parser.add_argument("table")
    parser.add_argument("device")
    parser.add_argument("l", type=float, help="um")
    parser.add_argument("corner")
    parser.add_argument("temp", type=float, help="C")
    parser.add_argument("--vbs", type=float, default=0.0, help="reverse body bias, V (default 0)")
    given = parser.add_mutually_exclusive_group(required=True)
    given.add_argument("--gm-id", type=float, help="1/V")
    given.add_argument("--vgs", type=float, help="V")
    args = parser.parse_args(argv)
    try:
        table = Table.load(args.table)
        point = table.at(args.device, args.l, args.corner, args.temp, args.vbs, vgs=args.vgs, gm_id=args.gm_id)
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"device = {args.device}")
    print(f"w = {table.width(args.device, args.l):g} um")
    for _, key, unit in QUANTITIES:
        print(f"{key} = {point[key]:.4g}{' ' + unit if unit else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
