#!/usr/bin/env python3
import math
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# sky130 gds layers
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "diffres": (65, 13),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "pnp": (82, 44),
    "capm": (89, 44),
}
# label and pin purposes of the labelled conductors
LABELLED = ("poly", "li", "met1", "met2", "met3", "met4", "met5")
LABEL_PURPOSES = (5, 16, 20)

UNITS = ("pnp", "res", "mos", "mim", "none")
PATTERNS = ("common-centroid", "interdigitated")
SIDES = ("left", "right", "bottom", "top")
RINGS = ("ptap", "ntap", "none")
KEYS = {"cell", "units", "devices", "pattern", "error_nm", "dummies", "ring", "ring_net"}

# limits, nm
CENTROID_LIMIT = 0.1
# units whose centres lie within this of each other share a row or column
CLUSTER_NM = 50


class Refusal(Exception):
    pass


def refuse(message):
    raise Refusal(message)


# declarations

def read_declarations(path):
    path = Path(path)
    if not path.is_file():
        refuse(f"{path}: no such declaration file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        refuse(f"{path}: not a toml file ({error})")
    extra = set(data) - {"entry"}
    if extra:
        refuse(f"{path}: unknown key {sorted(extra)[0]} (only [[entry]] tables)")
    entries = data.get("entry")
    if not isinstance(entries, list) or not entries:
        refuse(f"{path}: no [[entry]] table")
    seen = set()
    checked = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: entry {number}"
        if not isinstance(entry, dict):
            refuse(f"{where}: not a table")
        checked.append(check_entry(entry, where))
        cell = checked[-1]["cell"]
        if cell in seen:
            refuse(f"{where}: cell {cell} is declared twice")
        seen.add(cell)
    return checked


def check_entry(entry, where):
    for key in entry:
        if key not in KEYS:
            refuse(f"{where}: unknown key {key}")
    for key in ("cell", "units", "ring"):
        if key not in entry:
            refuse(f"{where}: key {key} is missing")
    cell = entry["cell"]
    if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", cell):
        refuse(f"{where}: key cell is {cell!r}, not a cell name")
    where = f"{where} ({cell})"
    units = entry["units"]
    if units not in UNITS:
        refuse(f"{where}: key units is {units!r}, not one of {', '.join(UNITS)}")
    ring = entry["ring"]
    if ring not in RINGS:
        refuse(f"{where}: key ring is {ring!r}, not one of {', '.join(RINGS)}")
    if ring == "none":
        if "ring_net" in entry:
            refuse(f"{where}: key ring_net is given with ring none")
        ring_net = None
    else:
        if "ring_net" not in entry:
            refuse(f"{where}: key ring_net is missing (ring {ring})")
        ring_net = entry["ring_net"]
        if not isinstance(ring_net, str) or not ring_net:
            refuse(f"{where}: key ring_net is {ring_net!r}, not a net name")

    if units == "none":
        if ring == "none":
            refuse(f"{where}: units none with ring none leaves nothing to check")
        for key in ("pattern", "error_nm"):
            if key in entry:
                refuse(f"{where}: key {key} is given with units none")
        for key in ("devices", "dummies"):
            if entry.get(key, []) != []:
                refuse(f"{where}: key {key} must be empty with units none")
        return dict(cell=cell, units=units, devices=[], pattern=None, error_nm=0.0,
                    dummies=[], ring=ring, ring_net=ring_net)

    for key in ("devices", "pattern", "dummies"):
        if key not in entry:
            refuse(f"{where}: key {key} is missing")
    devices = entry["devices"]
    if (not isinstance(devices, list) or len(devices) < 2
            or not all(isinstance(d, str) and d for d in devices)):
        refuse(f"{where}: key devices is {devices!r}, not a list of two or more net names")
    if len(set(devices)) != len(devices):
        refuse(f"{where}: key devices names a net twice")
    pattern = entry["pattern"]
    if pattern not in PATTERNS:
        refuse(f"{where}: key pattern is {pattern!r}, not one of {', '.join(PATTERNS)}")
    error_nm = entry.get("error_nm")
    if pattern == "interdigitated" and error_nm is None:
        refuse(f"{where}: key error_nm is missing (pattern interdigitated)")
    if error_nm is None:
        error_nm = 0.0
    if isinstance(error_nm, bool) or not isinstance(error_nm, (int, float)) \
            or not math.isfinite(error_nm) or error_nm < 0:
        refuse(f"{where}: key error_nm is {error_nm!r}, not a length in nm")
    if pattern == "common-centroid" and error_nm != 0:
        refuse(f"{where}: key error_nm is {error_nm} with pattern common-centroid")
    dummies = entry["dummies"]
    if (not isinstance(dummies, list) or not all(s in SIDES for s in dummies)
            or len(set(dummies)) != len(dummies)):
        refuse(f"{where}: key dummies is {dummies!r}, not a list of sides ({', '.join(SIDES)})")
    return dict(cell=cell, units=units, devices=devices, pattern=pattern,
                error_nm=float(error_nm), dummies=dummies, ring=ring, ring_net=ring_net)


# layout

def read_layout(folder, cell):
    path = Path(folder) / f"{cell}.gds"
    if not path.is_file():
        refuse(f"{path}: no such gds file")
    if path.stat().st_size == 0:
        refuse(f"{path}: empty file")
    # klayout reads other formats too; a gds stream opens with its header record
    with open(path, "rb") as handle:
        if handle.read(4) != b"\x00\x06\x00\x02":
            refuse(f"{path}: not a gds file (no header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        refuse(f"{path}: not a readable gds file ({error})")
    if not layout.has_cell(cell):
        refuse(f"{path}: holds no cell named {cell}")
    top = layout.cell(cell)
    if top.bbox().empty():
        refuse(f"{path}: cell {cell} is empty")
    return layout, top


class Geometry:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.region = {name: self.read(*ld) for name, ld in LAYERS.items()}
        for name in LABELLED:
            layer, _ = LAYERS[name]
            self.region[name] = (self.region[name] + self.read(layer, 16)).merged()
        self.connect()

    def read(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        shapes = self.top.begin_shapes_rec(index)
        return db.Region(shapes).merged()

    # conductors and their joins
    def connect(self):
        r = self.region
        psdm, nsdm = r["psdm"], r["nsdm"]
        body_diff = r["diff"] - r["poly"] - r["diffres"]
        self.conductor = {
            "pdiff": body_diff & psdm,
            "ndiff": (body_diff & nsdm) - psdm,
            "diff": body_diff - psdm - nsdm,
            "ptap": r["tap"] & psdm,
            "ntap": (r["tap"] & nsdm) - psdm,
            "tap": r["tap"] - psdm - nsdm,
            "poly": r["poly"] - r["polyres"],
            "licon": r["licon"],
            "li": r["li"],
            "mcon": r["mcon"],
            "met1": r["met1"],
            "via": r["via"],
            "met2": r["met2"],
            "via2": r["via2"],
            "met3": r["met3"],
            "via3cap": r["via3"] & r["capm"],
            "via3": r["via3"] - r["capm"],
            "capm": r["capm"],
            "met4": r["met4"],
            "via4": r["via4"],
            "met5": r["met5"],
        }
        joins = [("licon", low) for low in ("pdiff", "ndiff", "diff", "ptap", "ntap", "tap", "poly")]
        joins += [("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"),
                  ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"),
                  ("via3", "met4"), ("capm", "via3cap"), ("via3cap", "met4"),
                  ("met4", "via4"), ("via4", "met5")]
        self.l2n = db.LayoutToNetlist(self.top.name, self.layout.dbu)
        for name, region in self.conductor.items():
            self.l2n.register(region, name)
        for name, region in self.conductor.items():
            self.l2n.connect(region)
        for a, b in joins:
            self.l2n.connect(self.conductor[a], self.conductor[b])
        self.l2n.extract_netlist()
        self.labels = {}
        self.stray = []
        for name in LABELLED:
            layer, _ = LAYERS[name]
            for purpose in LABEL_PURPOSES:
                for text, point in self.texts(layer, purpose):
                    net = self.l2n.probe_net(self.conductor[name], point)
                    if net is None:
                        self.stray.append((text, name, point))
                    else:
                        self.labels.setdefault(net.cluster_id, set()).add(text)

    # port labels of the cell itself, not of its subcells
    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return []
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, shape.text.trans.disp))
        return found

    # net id of a conductor polygon
    def net(self, conductor, polygon):
        net = self.l2n.probe_net(self.conductor[conductor], inner_point(polygon))
        if net is None:
            return None
        return net.cluster_id

    def names(self, net):
        return self.labels.get(net, set())


def inner_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    return db.Point(x, y)


def pieces(region):
    return [polygon for polygon in region.each()]


# area centroid, in database units
def centroid(polygon):
    area = x = y = 0.0
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        twice = sx = sy = 0.0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = float(p.x) * q.y - float(q.x) * p.y
            twice += cross
            sx += (p.x + q.x) * cross
            sy += (p.y + q.y) * cross
        if twice == 0:
            continue
        weight = abs(twice)
        area += weight
        x += weight * sx / (3.0 * twice)
        y += weight * sy / (3.0 * twice)
    return x / area, y / area


class Unit:
    nm = 1.0   # nm a database unit, set for each layout

    # box centre for rows and columns, area centroid for the gradient
    def __init__(self, polygon, footprint, terminals):
        box = polygon.bbox()
        self.x = (box.left + box.right) / 2.0 * Unit.nm
        self.y = (box.bottom + box.top) / 2.0 * Unit.nm
        cx, cy = centroid(polygon)
        self.cx = cx * Unit.nm
        self.cy = cy * Unit.nm
        self.polygon = polygon
        self.footprint = footprint
        self.terminals = terminals   # list of (conductor, net id)
        self.device = None
        self.touched = set()


def touching(conductors, polygon):
    found = []
    grown = db.Region(polygon).sized(1)
    for name, region in conductors:
        found += [(name, p) for p in pieces(region.overlapping(grown))]
    return found


# unit finders

def find_pnp(g):
    r, c = g.region, g.conductor
    units = []
    for emitter in pieces(r["diff"].interacting(r["pnp"])):
        footprint = r["pnp"].interacting(db.Region(emitter))
        conductor = "pdiff" if not (c["pdiff"] & db.Region(emitter)).is_empty() else "diff"
        units.append(Unit(emitter, footprint, [(conductor, g.net(conductor, emitter))]))
    return units


def find_res(g):
    r, c = g.region, g.conductor
    units = []
    kinds = [(r["poly"] & r["polyres"], [("poly", c["poly"])]),
             (r["diff"] & r["diffres"], [(k, c[k]) for k in ("pdiff", "ndiff", "diff")])]
    for bodies, conductors in kinds:
        for body in pieces(bodies):
            ends = [(name, g.net(name, p)) for name, p in touching(conductors, body)]
            units.append(Unit(body, db.Region(body), ends))
    return units


def find_mos(g):
    r, c = g.region, g.conductor
    units = []
    conductors = [(k, c[k]) for k in ("pdiff", "ndiff", "diff")]
    for gate in pieces((r["poly"] - r["polyres"]) & (r["diff"] - r["diffres"])):
        ends = [(name, g.net(name, p)) for name, p in touching(conductors, gate)]
        units.append(Unit(gate, db.Region(gate), ends))
    return units


def find_mim(g):
    units = []
    for plate in pieces(g.region["capm"]):
        units.append(Unit(plate, db.Region(plate), [("capm", g.net("capm", plate))]))
    return units


FINDERS = {"pnp": find_pnp, "res": find_res, "mos": find_mos, "mim": find_mim}


def um(value):
    return f"{value / 1000.0:.3f}"


class Check:
    def __init__(self):
        self.lines = []
        self.findings = []
        self.centroid_worst = None
        self.units_without_dummy = 0
        self.rings_open = 0

    def finding(self, cell, text):
        self.findings.append(f"finding: {cell}: {text}")

    # attribution
    def attribute(self, entry, g, units):
        cell, devices = entry["cell"], entry["devices"]
        if entry["units"] == "res":
            self.walk_chains(entry, g, units)
        else:
            for unit in units:
                hit = sorted({d for _, net in unit.terminals for d in devices
                              if net is not None and d in g.names(net)},
                             key=devices.index)
                unit.touched = set(hit)
                if len(hit) > 1:
                    self.finding(cell, f"unit at {um(unit.x)} {um(unit.y)} touches {' and '.join(hit)}")
                    unit.device = "*"
                elif hit:
                    unit.device = hit[0]

    def walk_chains(self, entry, g, units):
        cell, devices = entry["cell"], entry["devices"]
        for device in devices:
            starts = {net for unit in units for _, net in unit.terminals
                      if net is not None and device in g.names(net)}
            nets, frontier, chain = set(starts), set(starts), set()
            while frontier:
                reached = [u for u in units if id(u) not in chain
                           and any(net in frontier for _, net in u.terminals)]
                frontier = set()
                for unit in reached:
                    chain.add(id(unit))
                    unit.touched.add(device)
                    if unit.device not in (None, device):
                        if unit.device != "*":
                            self.finding(cell, f"unit at {um(unit.x)} {um(unit.y)} touches {unit.device} and {device}")
                        unit.device = "*"
                    else:
                        unit.device = device
                    for _, net in unit.terminals:
                        if net is not None and net not in nets:
                            nets.add(net)
                            frontier.add(net)

    # a unit on no named net is neither a device nor a dummy
    def loose(self, entry, g, units):
        for unit in units:
            if unit.device is None and not any(net is not None and g.names(net)
                                               for _, net in unit.terminals):
                self.finding(entry["cell"], f"unit at {um(unit.x)} {um(unit.y)} is on no labelled net")

    # centroids under a linear gradient
    def centroids(self, entry, units):
        cell, devices = entry["cell"], entry["devices"]
        centre = {}
        for device in devices:
            if not any(device in u.touched for u in units):
                refuse(f"{cell}: device {device} has no unit in the layout")
            own = [u for u in units if u.device == device]
            if own:
                centre[device] = (sum(u.cx for u in own) / len(own), sum(u.cy for u in own) / len(own))
        worst = None
        for i, a in enumerate(devices):
            for b in devices[i + 1:]:
                # a device whose every unit touches another is a finding already
                if a not in centre or b not in centre:
                    continue
                error = max(abs(centre[a][0] - centre[b][0]), abs(centre[a][1] - centre[b][1]))
                if entry["pattern"] == "common-centroid":
                    self.lines.append(f"{cell}: {a} {b} error_nm {error:.3f} (common-centroid)")
                    if self.centroid_worst is None or error > self.centroid_worst:
                        self.centroid_worst = error
                    if error > CENTROID_LIMIT:
                        self.finding(cell, f"centroid error {error:.3f} nm between {a} and {b}, declared common-centroid")
                else:
                    self.lines.append(f"{cell}: {a} {b} error_nm {error:.3f} (interdigitated, declared {entry['error_nm']:.3f})")
                    if worst is None or error > worst[2]:
                        worst = (a, b, error)

        # error_nm is the largest over the pairs of an interdigitated array
        if worst is not None:
            a, b, error = worst
            declared = entry["error_nm"]
            if abs(error - declared) > CENTROID_LIMIT:
                self.finding(cell, f"centroid error {error:.3f} nm between {a} and {b}, declared interdigitated at {declared:.3f} nm")

    # a neighbour on each declared side, in the unit's row or column
    def dummies(self, entry, units):
        cell = entry["cell"]
        row = clusters([u.y for u in units])
        column = clusters([u.x for u in units])
        missing = 0
        for unit in units:
            if unit.device is None:
                continue
            bad = False
            for side in entry["dummies"]:
                if side in ("left", "right"):
                    line = [u.x for u in units if u is not unit and row[u.y] == row[unit.y]]
                    here = unit.x
                else:
                    line = [u.y for u in units if u is not unit and column[u.x] == column[unit.x]]
                    here = unit.y
                if side in ("left", "bottom"):
                    found = any(v < here - CLUSTER_NM for v in line)
                else:
                    found = any(v > here + CLUSTER_NM for v in line)
                if not found:
                    bad = True
                    self.finding(cell, f"unit without a dummy on its {side} at {um(unit.x)} {um(unit.y)}")
            missing += bad
        self.units_without_dummy += missing

    # a closed tap ring round every unit, on its net
    def ring(self, entry, g, units):
        cell, kind, net_name = entry["cell"], entry["ring"], entry["ring_net"]
        taps = g.conductor[kind]
        closed = []
        for polygon in pieces(taps):
            if polygon.holes() == 0:
                continue
            holes = db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
            if all((u.footprint - holes).is_empty() for u in units):
                closed.append(polygon)
        if not closed:
            self.rings_open += 1
            self.finding(cell, f"ring open ({kind} on {net_name})")
            return
        if not any(net_name in g.names(g.net(kind, p)) for p in closed):
            self.rings_open += 1
            self.finding(cell, f"ring {kind} not on {net_name}")


def clusters(values):
    label = {}
    group = -1
    last = None
    for value in sorted(set(values)):
        if last is None or value - last > CLUSTER_NM:
            group += 1
        label[value] = group
        last = value
    return label


def check_cell(entry, folder, check):
    layout, top = read_layout(folder, entry["cell"])
    g = Geometry(layout, top)
    Unit.nm = layout.dbu * 1000.0
    for text, name, point in g.stray:
        check.finding(entry["cell"], f"label {text} on {name} at {um(point.x * Unit.nm)} "
                      f"{um(point.y * Unit.nm)} lies on no shape")
    units = []
    if entry["units"] != "none":
        units = sorted(FINDERS[entry["units"]](g), key=lambda u: (u.y, u.x))
        if not units:
            refuse(f"{entry['cell']}: no unit of kind {entry['units']} in the layout")
        check.attribute(entry, g, units)
        check.loose(entry, g, units)
        check.centroids(entry, units)
        check.dummies(entry, units)
    if entry["ring"] != "none":
        check.ring(entry, g, units)


def main(argv):
    if len(argv) != 3:
        print("usage: geomcheck.py DECLARATIONS GDS_FOLDER", file=sys.stderr)
        return 2
    check = Check()
    refused = []
    try:
        entries = read_declarations(argv[1])
    except Refusal as error:
        print(f"geomcheck: {error}", file=sys.stderr)
        return 2
    for entry in entries:
        try:
            check_cell(entry, argv[2], check)
        except Refusal as error:
            refused.append(str(error))
    if refused:
        for message in refused:
            print(f"geomcheck: {message}", file=sys.stderr)
        print(f"geomcheck: {len(refused)} cell(s) could not be checked", file=sys.stderr)
        return 2
    for line in check.lines:
        print(line)
    worst = "none" if check.centroid_worst is None else f"{check.centroid_worst:.3f}"
    print(f"centroid_error_nm {worst}")
    print(f"units_without_dummy {check.units_without_dummy}")
    print(f"rings_open {check.rings_open}")
    for line in check.findings:
        print(line)
    return 1 if check.findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
