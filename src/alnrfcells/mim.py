"""MIM capacitor array: cap_mim_m3_1 units in a common-centroid grid inside a ring of dummy units."""

import itertools
import math

from . import devices
from .layout import DBU, LAYERS, Primitive, Sketch, import_cell, new_layout, snap
from .rings import RING_WIDTH, ring_around

DEVICE = "cap_mim_m3_1"

# Magic's capm.11 keeps capm 1.34 um from unrelated met3, and the generator's plate
# surrounds capm by 0.2 um, so plates of neighbouring units stand 1.14 um apart
PLATE_GAP = 1.14
MET4_SPACE = 0.3
# top-plate trunks 0.1 um over met4's minimum: on mim_l's 4 pF capacitor they took the series
# resistance at 315 MHz from 3.5 to 3.0 ohm (rc extraction, tt) for 0.2 um more a row
TRUNK = 0.4
STUB = 0.4
BOTTOM_TRUNK_MIN = 0.4
BOTTOM_TRUNK_MAX = 2.0
BOTTOM_SPACE = 0.4
PLATE_MARGIN = 0.2
VIA_WIDTH = 0.8
TIE = 1.0
SPINE_EDGE = 0.5
TOP_SPINE = 1.6
TOP_SPINE_LENGTH = 2.5
BOTTOM_SPINE = 1.0
BOTTOM_SPINE_SPACE = 0.4
RING_CLEARANCE = 0.5
RING_TIE = 1.0
RING_TIE_REACH = 0.5


def ports(count):
    """Port order of an array of count capacitors: each top plate before its bottom plate, then VSS."""
    names = []
    for index in range(1, count + 1):
        names += [f"T{index}", f"B{index}"]
    return tuple(names + ["VSS"])


def check_counts(counts):
    counts = tuple(counts)
    if not counts:
        raise ValueError(f"counts = {counts}: an array needs at least one capacitor")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"counts = {counts}: every capacitor needs a whole number of units, at least 1")
    return counts


def grid_size(total, rows=None, columns=None):
    """Rows and columns of active units, one of them given or both."""
    for key, value in (("rows", rows), ("columns", columns)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise ValueError(f"{key} = {value} must be a whole number of at least 1")
    if rows is None:
        rows = math.ceil(total / columns)
    if columns is None:
        columns = math.ceil(total / rows)
    if rows * columns < total:
        raise ValueError(f"a grid of {rows} x {columns} units cannot hold {total} units")
    return rows, columns


def plan(counts, rows=None, columns=None):
    """Rows, columns and pattern of the active units.

    With neither given, the grid with the fewest spare cells is taken among those
    no more than twice as long as wide, squarer first.
    """
    counts = check_counts(counts)
    total = sum(counts)
    if rows is not None or columns is not None:
        rows, columns = grid_size(total, rows, columns)
        return rows, columns, arrange(counts, rows, columns)
    sizes = [(r, c) for r in range(1, 2 * total + 3) for c in range(1, 2 * total + 3) if total <= r * c <= 2 * total + 2]
    sizes.sort(key=lambda size: (max(size) > 2 * min(size), size[0] * size[1], abs(size[0] - size[1]), -size[1]))
    for rows, columns in sizes:
        try:
            return rows, columns, arrange(counts, rows, columns)
        except ValueError:
            continue
    raise ValueError(f"counts {counts} cannot be placed symmetrically with at most two capacitors a row")


def _spread(composition, length):
    """A run of cells, outer end first: spares at the outer end, the smaller capacitor spread evenly in the larger."""
    spares = composition.get(None, 0)
    caps = sorted((k for k, n in composition.items() if k is not None and n), key=lambda k: (-composition[k], k))
    inner = length - spares
    if not caps:
        body = []
    elif len(caps) == 1:
        body = [caps[0]] * inner
    else:
        major, minor = caps
        marks = {int((j + 0.5) * inner / composition[minor]) for j in range(composition[minor])}
        body = [minor if i in marks else major for i in range(inner)]
    return [None] * spares + body


def _row(composition, length):
    """One row of a pair of rows, left to right; a palindrome when the counts allow."""
    odd = [k for k, n in composition.items() if n % 2]
    if len(odd) <= length % 2:
        side = _spread({k: n // 2 for k, n in composition.items()}, length // 2)
        return side + odd + side[::-1]
    spares = composition.get(None, 0)
    core = _spread({k: n for k, n in composition.items() if k is not None}, length - spares)
    return [None] * (spares // 2) + core + [None] * (spares - spares // 2)


def _share_out(demand, sizes, spare, first):
    """Slots of each capacitor in each bin, at most two capacitors a bin.

    Two capacitors are shared out in proportion to each bin's size, with the spares
    in the outer bins.  More capacitors are packed smallest first, the largest
    filling the rest of the bin, which empties one capacitor a bin.
    """
    shares = [dict() for _ in sizes]
    if len(demand) == 2:
        free = list(sizes)
        left = spare
        for index in reversed(range(len(sizes))):
            take = min(left, free[index])
            if take:
                shares[index][None] = take
                free[index] -= take
                left -= take
        remaining = list(demand)
        for index, size in enumerate(free):
            total = sum(remaining)
            if not size or not total:
                continue
            quotas = [need * size / total for need in remaining]
            given = [int(quota) for quota in quotas]
            order = sorted(range(len(quotas)), key=lambda k: (given[k] - quotas[k], k))
            for k in order[:size - sum(given)]:
                given[k] += 1
            for k, count in enumerate(given):
                if count:
                    shares[index][k] = count
                    remaining[k] -= count
        return shares

    remaining = {k: need for k, need in enumerate(demand) if need}
    for index, size in enumerate(sizes):
        room = size

        def give(k):
            amount = min(room, remaining.get(k, 0))
            if amount:
                shares[index][k] = amount
                remaining[k] -= amount
            return amount

        chosen = [first] if index == 0 and first is not None else []
        if chosen:
            room -= give(first)
        else:
            options = [k for k in remaining if remaining[k]]
            if options:
                chosen.append(min(options, key=lambda k: (remaining[k], k)))
                room -= give(chosen[-1])
        options = [k for k in remaining if remaining[k] and k not in chosen]
        if room and options:
            room -= give(max(options, key=lambda k: (remaining[k], -k)))
        if room:
            shares[index][None] = room
    if any(remaining.values()):
        return None
    return shares


SEQUENCES = 5000
COMBINATIONS = 50000


def _sequences(composition, length):
    """Every distinct order of a run's cells, or None when there are too many to try."""
    counts = {k: n for k, n in composition.items() if n}
    total = math.factorial(length)
    for n in counts.values():
        total //= math.factorial(n)
    if sum(counts.values()) != length or total > SEQUENCES:
        return None
    found = []

    def extend(prefix):
        if len(prefix) == length:
            found.append(list(prefix))
            return
        for k in sorted(counts, key=lambda k: -1 if k is None else k):
            if counts[k]:
                counts[k] -= 1
                extend(prefix + [k])
                counts[k] += 1

    extend([])
    return found


def _adjacent(cells):
    """Units whose left neighbour belongs to the same capacitor, by capacitor."""
    pairs = {}
    for left, right in zip(cells, cells[1:]):
        if left is not None and left == right:
            pairs[left] = pairs.get(left, 0) + 1
    return pairs


def _preference(cells):
    """Order among rows of equal merit: palindromes, spares at the ends, short runs."""
    runs, previous, length = {}, object(), 0
    for cap in cells:
        length = length + 1 if cap == previous else 1
        previous = cap
        if cap is not None:
            runs[cap] = max(runs.get(cap, 0), length)
    spares = sum(min(i, len(cells) - 1 - i) for i, cap in enumerate(cells) if cap is None)
    return (cells != cells[::-1], spares, sum(runs.values()), tuple(-1 if cap is None else cap for cap in cells))


def arrange(counts, rows, columns):
    """Capacitor index of every active cell, rows from the bottom; None is a spare cell drawn as a dummy.

    Every unit has a partner point-symmetric about the array's centre, so each
    capacitor's centroid is the centre.  A capacitor of odd count takes the centre
    cell where the grid has one; any other odd unit is partnered by a dummy.  A row
    holds at most two capacitors, because a unit reaches only the nearest trunk of
    the channel above or below it.
    """
    counts = check_counts(counts)
    total = sum(counts)
    if rows * columns < total:
        raise ValueError(f"a grid of {rows} x {columns} units cannot hold {total} units")
    odd = [k for k, n in enumerate(counts) if n % 2]
    centre = odd[0] if odd and rows % 2 and columns % 2 else None
    halves = [k for k in odd if k != centre]
    demand = [n // 2 + (k in halves) for k, n in enumerate(counts)]

    # bins of cell pairs: the middle row first, then pairs of rows outwards
    bins = []
    if rows % 2:
        bins.append((rows // 2, rows // 2, columns // 2))
    for low in range(rows // 2 - 1, -1, -1):
        bins.append((low, rows - 1 - low, columns))
    spare = sum(size for _, _, size in bins) - sum(demand)
    shares = None if spare < 0 else _share_out(demand, [size for _, _, size in bins], spare,
                                                centre if rows % 2 else None)
    if shares is None:
        raise ValueError(f"counts {counts} cannot be placed symmetrically in {rows} x {columns} units "
                         "with at most two capacitors a row")

    # every arrangement of each bin, kept where it changes how many units sit right of their own kind
    options = []
    for (low, high, size), share in zip(bins, shares):
        if low == high:
            halves_of_row = _sequences(share, size) or [_spread(share, size)]
            rows_of_bin = [half + [centre] * (columns % 2) + half[::-1] for half in halves_of_row]
        else:
            rows_of_bin = _sequences(share, columns) or [_row(share, columns)]
        groups = {}
        for cells in rows_of_bin:
            weight = 1 if low == high else 2
            key = tuple(sorted((cap, weight * pairs) for cap, pairs in _adjacent(cells).items()))
            if key not in groups or _preference(cells) < _preference(groups[key]):
                groups[key] = cells
        options.append(sorted(groups.items(), key=lambda item: _preference(item[1])))
    if math.prod(len(groups) for groups in options) > COMBINATIONS:
        options = [groups[:1] for groups in options]

    best = None
    for combination in itertools.product(*options):
        beside = {k: 0 for k in range(len(counts))}
        for key, _ in combination:
            for cap, pairs in key:
                beside[cap] += pairs
        shares_beside = [beside[k] / counts[k] for k in range(len(counts))]
        score = (round(max(shares_beside) - min(shares_beside), 9), round(max(shares_beside), 9),
                 [_preference(cells) for _, cells in combination])
        if best is None or score < best[0]:
            best = (score, combination)

    grid = [[None] * columns for _ in range(rows)]
    for (low, high, size), (_, cells) in zip(bins, best[1]):
        grid[low] = list(cells)
        grid[high] = list(cells[::-1])
    # an odd unit that has no centre cell keeps the outermost place and loses its partner
    for k in halves:
        for low, high, size in reversed(bins):
            places = [c for c in range(columns) if grid[low][c] == k and grid[high][columns - 1 - c] == k
                      and (low, c) != (high, columns - 1 - c)]
            if places:
                column = min(places, key=lambda c: (min(c, columns - 1 - c), c))
                grid[high][columns - 1 - column] = None
                break
    return grid


SEARCH_ROWS = 12


def directions(pattern):
    """Which capacitor of each row climbs to the channel above and which drops to the one below.

    Each unit sees a trunk of its own capacitor on its far side wherever the row
    below sends that capacitor up or the row above sends it down; a spare trunk
    in the outer channels stands in for the missing rows.  The choice evens out
    that extra top-to-bottom capacitance over the capacitors, which is all of the
    channels' share in the ratio error.  Returns up and down by row, with the
    spare trunks as up[-1] and down[len(pattern)].
    """
    rows = len(pattern)
    caps = [sorted({cap for cap in cells if cap is not None}) for cells in pattern]
    units = [{cap: cells.count(cap) for cap in row} for cells, row in zip(pattern, caps)]
    every = sorted({cap for row in caps for cap in row})
    choices = []
    for row in caps:
        if len(row) == 2:
            choices.append([(row[0], row[1]), (row[1], row[0])])
        elif row:
            choices.append([(row[0], None), (None, row[0])])
        else:
            choices.append([(None, None)])
    if rows > SEARCH_ROWS:
        choices = [options[:1] for options in choices]

    def spread(up, down):
        own = {cap: 0.0 for cap in every}
        for r in range(rows):
            for cap, count in units[r].items():
                own[cap] += count * ((up[r - 1] == cap) + (down[r + 1] == cap))
        totals = {cap: sum(units[r].get(cap, 0) for r in range(rows)) for cap in every}
        shares = [own[cap] / totals[cap] for cap in every]
        return max(shares) - min(shares)

    best = None
    edges = [None] + every
    for combination in itertools.product(*choices):
        for low, high in itertools.product(edges, edges):
            up = {r: combination[r][0] for r in range(rows)}
            down = {r: combination[r][1] for r in range(rows)}
            up[-1], down[rows] = low, high
            score = (round(spread(up, down), 9), (low is not None) + (high is not None))
            if best is None or score < best[0]:
                best = (score, up, down)
    return best[1], best[2]


def _boxes(layout, cell, name):
    number, datatype = LAYERS[name]
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (number, datatype):
            found += [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]
    return [(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU) for b in found]


def unit_geometry(layout, cell):
    """Bottom plate, capm, top-plate met4 and bottom-contact met4 of a unit drawn by Magic, in um."""
    capm = _boxes(layout, cell, "capm")
    plate = _boxes(layout, cell, "met3")
    met4 = _boxes(layout, cell, "met4")
    if len(capm) != 1 or len(plate) != 1 or len(met4) != 2:
        raise ValueError(f"{cell.name} is not a single MIM unit with one top and one bottom contact")
    capm = capm[0]

    def over_capm(box):
        return box[0] < capm[2] and box[2] > capm[0] and box[1] < capm[3] and box[3] > capm[1]

    top = [box for box in met4 if over_capm(box)]
    strip = [box for box in met4 if not over_capm(box)]
    if len(top) != 1 or len(strip) != 1 or strip[0][0] < capm[2]:
        raise ValueError(f"{cell.name}: the bottom contact is not to the right of the plate")
    return {"capm": capm, "plate": plate[0], "top": top[0], "strip": strip[0]}


def mim(w=5.0, l=5.0, counts=(2, 2), columns=None, rows=None, name=None, layout=None, kit=None,
        device_dir=devices.DEVICE_DIR):
    """Draw an array of w x l um units split into capacitors of counts units each, one capacitor or more.

    The active units fill a rows x columns grid in a common-centroid pattern, and
    a ring of dummy units encloses them.  Top plates reach met4 trunks in the
    channels between rows, which join met5 spines on the left, because trunks of
    interleaved capacitors cannot all reach their spines in one layer.  Bottom
    plates drop through via2 to met2 trunks under each row, which join met3
    spines on the right.  A dummy's plates are shorted by met4 and tied to VSS,
    and a substrate ring on VSS encloses the whole array.
    """
    counts = check_counts(counts)
    devices.check_capacitor(DEVICE, {"w": w, "l": l}, kit)
    rows, columns, pattern = plan(counts, rows, columns)

    name = name or devices.cell_name("mim", {"w": w, "l": l}) + "_n" + "_".join(map(str, counts))
    layout = layout or new_layout()
    top = layout.create_cell(name)
    sketch = Sketch(layout, top)
    unit = import_cell(layout, devices.generate(DEVICE, device_dir, kit, w=w, l=l))
    geo = unit_geometry(layout, unit)

    px1, py1, px2, py2 = geo["plate"]
    width, height = px2 - px1, py2 - py1
    above = py2 - geo["strip"][3]
    below = geo["strip"][1] - py1
    # two trunks a channel, each a met4 space from the bottom contacts that end near the plate's edge
    row_gap = max(PLATE_GAP, snap(2 * TRUNK + 3 * MET4_SPACE - above - below))
    pitch_x = snap(width + PLATE_GAP)
    pitch_y = snap(height + row_gap)

    # the ring of dummies around the active grid
    full = [[None] * (columns + 2) for _ in range(rows + 2)]
    for r, cells in enumerate(pattern):
        full[r + 1][1:columns + 1] = cells
    placed = {}
    for i, cells in enumerate(full):
        for j, cap in enumerate(cells):
            x, y = j * pitch_x - px1, i * pitch_y - py1
            sketch.place(unit, x, y)
            placed[(i, j)] = (x, y)

    def shifted(box, i, j):
        x, y = placed[(i, j)]
        return box[0] + x, box[1] + y, box[2] + x, box[3] + y

    # full rows: the dummy rows are 0 and rows + 1, channel i lies above full row i
    up, down = directions(pattern)
    up = {r + 1: cap for r, cap in up.items()}
    down = {r + 1: cap for r, cap in down.items()}

    def lower_trunk(channel):
        bottom = channel * pitch_y + height - above + MET4_SPACE
        return bottom, bottom + TRUNK

    def upper_trunk(channel):
        ceiling = (channel + 1) * pitch_y + below - MET4_SPACE
        return ceiling - TRUNK, ceiling

    # top plates: a stub from each unit to its trunk
    for (i, j), _ in sorted(placed.items()):
        cap = full[i][j]
        if cap is None:
            continue
        tx1, ty1, tx2, ty2 = shifted(geo["top"], i, j)
        middle = (tx1 + tx2) / 2
        if cap == up[i]:
            y1, y2 = lower_trunk(i)
            sketch.rect("met4", middle - STUB / 2, ty2 - STUB, middle + STUB / 2, y2)
        else:
            y1, y2 = upper_trunk(i - 1)
            sketch.rect("met4", middle - STUB / 2, y1, middle + STUB / 2, ty1 + STUB)

    # trunks run the whole width, so every unit has the same trunks beside it
    trunks = []
    for channel in range(rows + 1):
        if up.get(channel) is not None:
            trunks.append((up[channel], "lower", lower_trunk(channel)))
        if down.get(channel + 1) is not None:
            trunks.append((down[channel + 1], "upper", upper_trunk(channel)))

    # met5 spines on the left, one a capacitor, the first nearest the array
    count = len(counts)
    right_edge = (columns + 1) * pitch_x + width
    spine_x = {k: -SPINE_EDGE - 2 * k * TOP_SPINE for k in range(count)}
    reach = {k: [] for k in range(count)}
    for cap, side, (y1, y2) in trunks:
        x2 = spine_x[cap]
        x1 = x2 - TOP_SPINE
        sketch.rect("met4", x1, y1, right_edge, y2)
        pad = (y2 - TOP_SPINE, y2) if side == "lower" else (y1, y1 + TOP_SPINE)
        sketch.via4(x1, pad[0], x2, pad[1])
        reach[cap] += list(pad)
    for k in range(count):
        if not reach[k]:
            raise ValueError(f"capacitor {k + 1} has no trunk")
        x2 = spine_x[k]
        low, high = min(reach[k]), max(reach[k])
        # a spine of one trunk is stretched to met5's minimum area
        high = max(high, low + TOP_SPINE_LENGTH)
        sketch.rect("met5", x2 - TOP_SPINE, low, x2, high)
        sketch.pin("met5", f"T{k + 1}", x2 - TOP_SPINE, low, x2, low + TOP_SPINE)

    # bottom plates: via2 in the plate beside the capm, onto met2 trunks under the row;
    # three trunks share the plate's height, kept clear of its edges
    trunk = min(BOTTOM_TRUNK_MAX, max(BOTTOM_TRUNK_MIN,
                                      math.floor((height - 2 * PLATE_MARGIN - 2 * BOTTOM_SPACE) / 3 * 20) / 20))
    pitch = trunk + BOTTOM_SPACE
    via_x = (geo["capm"][2] + geo["strip"][0]) / 2
    slots = {}
    for (i, j), (x, y) in sorted(placed.items()):
        cap = full[i][j]
        centre_y = i * pitch_y + height / 2
        if cap is None:
            net, offset = "VSS", 0.0
            # the dummy's top plate is strapped to its own bottom contact
            tx1, ty1, tx2, ty2 = shifted(geo["top"], i, j)
            sx1 = geo["strip"][0] + x
            sketch.rect("met4", tx2 - STUB, centre_y - TIE / 2, sx1 + STUB, centre_y + TIE / 2)
        else:
            # each bottom trunk keeps to the side of the row away from its own top trunk
            net, offset = cap, (-pitch if cap == up[i] else pitch)
        vx = via_x + x
        vy = centre_y + offset
        sketch.via2(vx - VIA_WIDTH / 2, vy - trunk / 2, vx + VIA_WIDTH / 2, vy + trunk / 2)
        slots.setdefault((i, net), [vy, vx - VIA_WIDTH / 2])
        slots[(i, net)][1] = min(slots[(i, net)][1], vx - VIA_WIDTH / 2)

    # met3 spines on the right, one a capacitor and one for VSS, clear of the capm by capm.11
    nets = list(range(count)) + ["VSS"]
    for position, net in enumerate(nets):
        x1 = right_edge + SPINE_EDGE + position * (BOTTOM_SPINE + BOTTOM_SPINE_SPACE)
        x2 = x1 + BOTTOM_SPINE
        span = []
        for (i, slot_net), (vy, left) in sorted(slots.items(), key=lambda item: (item[0][0], str(item[0][1]))):
            if slot_net != net:
                continue
            sketch.rect("met2", left, vy - trunk / 2, x2, vy + trunk / 2)
            sketch.via2(x1, vy - trunk / 2, x2, vy + trunk / 2)
            span += [vy - trunk / 2, vy + trunk / 2]
        low, high = min(span), max(span)
        # a spine of one trunk is stretched to hold its pin, whose label would fall off the metal
        high = max(high, low + BOTTOM_SPINE)
        sketch.rect("met3", x1, low, x2, high)
        label = "VSS" if net == "VSS" else f"B{net + 1}"
        sketch.pin("met3", label, x1, low, x2, low + BOTTOM_SPINE)
        if net == "VSS":
            spine = (x1, low, high)

    # substrate ring, joined to the VSS spine by a met3 strap and a via stack on its right side
    inner = ring_around(sketch, RING_CLEARANCE, "VSS", pin=False)
    outer = inner[2] + RING_WIDTH
    spine_left, low, high = spine
    middle = snap((low + high) / 2)
    y1, y2 = middle - RING_TIE / 2, middle + RING_TIE / 2
    sketch.rect("met3", spine_left, y1, outer, y2)
    sketch.via1(inner[2] - RING_TIE_REACH, y1, outer, y2)
    sketch.via2(inner[2] - RING_TIE_REACH, y1, outer, y2)

    dummies = (rows + 2) * (columns + 2) - sum(counts)
    letters = {None: "d"}
    letters.update({k: str(k + 1) for k in range(count)})
    params = {
        "w": w, "l": l, "counts": counts, "rows": rows, "columns": columns, "dummies": dummies,
        "pattern": ["".join(letters[cap] for cap in cells) for cells in reversed(full)],
    }
    return Primitive(top, ports(count), params)
