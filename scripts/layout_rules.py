#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_REACH_UM = 20.0
WIDE_RULES = [  # figure, layers, width above, space, run above (um)
    ("metal1_wide", ["Metal1"], 0.30, 0.22, 1.0),
    ("metal2_5_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 0.24, 1.0),
    ("metal_10um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.60, 10.0),
    ("topmetal2_wide", ["TopMetal2"], 5.0, 5.0, 50.0),
]


class RulesError(Exception):
    pass


# INPUT

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable layout ({str(error).split(' in Layout.read')[0]})") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise RulesError(f"{path}: give --cell, the top cells are {names}")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {cell_name}")
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# LATCH-UP

def beyond(target, ties, reach):
    # The circle around each tie has enough points to stay within one database unit of a true
    # circle. Ties are clipped to the reach around the target first, which keeps every tie point
    # that can cover it and makes the search cheap once the target has shrunk.
    points = 8 * max(2, math.ceil(math.pi / math.acos(reach / (reach + 1.0)) / 8))
    near = ties & db.Region(target.bbox().enlarged(reach, reach))
    return target - near.drc_hull(db.Metrics.Euclidian, reach, points)


def farthest(target, ties, reach):
    """Largest distance from a point of target to the nearest tie, to one database unit."""
    low, high, remainder = 0, reach, target
    outside = beyond(target, ties, high)
    while not outside.is_empty():
        low, high, remainder = high, 2 * high, outside
        outside = beyond(remainder, ties, high)

    while high - low > 1:
        middle = (low + high) // 2
        outside = beyond(remainder, ties, middle)
        if outside.is_empty():
            high = middle
        else:
            low, remainder = middle, outside
    return high, remainder.bbox().center()


def latchup(layout, cell):
    dbu = layout.dbu
    reach = round(TIE_REACH_UM / dbu)
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    substrate = db.Region(cell.bbox()) - flat_region(layout, cell, NWELL) - flat_region(layout, cell, PWELL_BLOCK)

    nplus = ((activ - psd - flat_region(layout, cell, NSD_BLOCK) - flat_region(layout, cell, GATPOLY)) & substrate).merged()
    ties = (activ & psd & substrate).merged()
    figures = {"lub_nplus_areas": nplus.count(), "lub_tie_areas": ties.count()}
    messages = []

    if nplus.is_empty():
        figures.update(lub_violations=0, lub_untied_areas=0, lub_worst_um=0.0)
        return figures, messages

    if ties.is_empty():
        for polygon in nplus.each():
            center = polygon.bbox().center()
            messages.append(f"lub: N+ area at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um has no substrate tie in {cell.name}")
        figures.update(lub_violations=nplus.count(), lub_untied_areas=nplus.count(), lub_worst_um=math.inf)
        return figures, messages

    worst = 0
    violating = nplus.interacting(beyond(nplus, ties, reach))
    for polygon in violating.each():
        distance, point = farthest(db.Region(polygon), ties, reach)
        worst = max(worst, distance)
        box = polygon.bbox()
        messages.append(f"lub: N+ area ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um "
                        f"reaches {distance * dbu:.3f} um from a substrate tie at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um")
    if violating.is_empty():
        worst, _ = farthest(nplus, ties, reach)
    figures.update(lub_violations=violating.count(), lub_untied_areas=0, lub_worst_um=worst * dbu)
    return figures, messages


# WIDE-METAL SPACING

def project(edge, origin, axis):
    first = (edge.p1.x - origin.x) * axis[0] + (edge.p1.y - origin.y) * axis[1]
    second = (edge.p2.x - origin.x) * axis[0] + (edge.p2.y - origin.y) * axis[1]
    return min(first, second), max(first, second)


def union(intervals):
    merged = []
    for start, stop in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return merged


def subtract(intervals, holes):
    result = []
    for start, stop in intervals:
        pieces = [(start, stop)]
        for hole_start, hole_stop in holes:
            pieces = [part for low, high in pieces
                      for part in ((low, min(high, hole_start)), (max(low, hole_stop), high)) if part[1] > part[0]]
        result.extend(pieces)
    return result


def min_max(intervals):
    intervals = list(intervals)
    return min(low for low, _ in intervals), max(high for _, high in intervals)


def facing_run(pair, metal, shielded):
    """Longest open stretch of the gap along the wide line's edge, in database units."""
    origin = pair.first.p1
    length = pair.first.length()
    if length == 0:
        return 0.0
    axis = (pair.first.dx() / length, pair.first.dy() / length)
    overlap = project(pair.first, origin, axis)
    if not shielded:
        return overlap[1] - overlap[0]

    # Metal inside the gap hides the part of the run behind it, which also drops the inner edge
    # where a wide part joins a narrow one.
    shields = union(min_max(project(edge, origin, axis) for edge in polygon.each_edge())
                    for polygon in (metal & db.Region(pair.polygon(0))).each())
    open_run = subtract([overlap], shields)
    return max((stop - start for start, stop in open_run), default=0.0)


def wide_spacing(metal, wide_source, width, space, run):
    half = width // 2
    wide = wide_source.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # KLayout's own shielding is switched off because the wide part's edges lie on the metal's
    # edges and would hide every gap. Gaps with metal inside are cut by facing_run instead.
    pairs = list(wide.separation_check(metal, space, False, db.Metrics.Projection, None, None, None, False).each())
    gaps = db.Region()
    gaps.merged_semantics = False
    for pair in pairs:
        gaps.insert(pair.polygon(0))
    blocked = set(gaps.overlapping(metal).each())

    # Two wide lines report their gap twice, once from each side
    found = {}
    for pair in pairs:
        key = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])) for edge in (pair.first, pair.second))
        length = facing_run(pair, metal, pair.polygon(0) in blocked)
        if length > run and length > found.get(key, (0, 0))[1]:
            found[key] = (pair.distance(), length, pair.bbox().center())
    return sorted(found.values(), key=lambda item: (item[2].x, item[2].y))


def spacing(layout, cell):
    dbu = layout.dbu
    metals = {name: flat_region(layout, cell, layer).merged() for name, layer in METALS.items()}
    inductor = flat_region(layout, cell, IND)
    figures = {}
    messages = []
    for figure, layers, width, space, run in WIDE_RULES:
        count = 0
        for name in layers:
            metal = metals[name]
            wide_source = metal - inductor if name == "TopMetal2" else metal
            found = wide_spacing(metal, wide_source, round(width / dbu), round(space / dbu), round(run / dbu))
            for gap, length, center in found:
                messages.append(f"{figure}: {name} space {gap * dbu:.3f} um (rule {space:.2f}) over a {length * dbu:.3f} um run "
                                f"beside a line wider than {width:g} um at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")
            count += len(found)
        figures[f"{figure}_violations"] = count
    figures["spacing_violations"] = sum(figures.values())
    return figures, messages


# NETLIST

def check_netlist(path, cell_name):
    """The netlist that the layout stands for must define the measured cell."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RulesError(f"cannot read netlist {path}: {error.strerror}") from None
    names = {line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell_name.lower() not in names:
        raise RulesError(f"{path} defines no subcircuit {cell_name}")


# REPORT

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Latch-up tie distance (LU.b) and wide-metal spacing of an IHP SG13G2 layout.")
    parser.add_argument("gds", help="layout file (GDS or OASIS)")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist that must define the cell, such as its extraction")
    options = parser.parse_args(arguments)
    try:
        layout, cell = load(options.gds, options.cell)
        if options.netlist:
            check_netlist(options.netlist, cell.name)
        lub, lub_messages = latchup(layout, cell)
        space, space_messages = spacing(layout, cell)
    except RulesError as error:
        print(f"layout_rules.py: {error}", file=sys.stderr)
        return 1

    for message in lub_messages + space_messages:
        print(message, file=sys.stderr)
    print(f"# cell {cell.name} of {options.gds}")
    for name, value in {**lub, **space}.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
