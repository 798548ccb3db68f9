import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECKER = ROOT / "tools" / "geomcheck" / "geomcheck.py"
PENDING = ROOT / "signoff" / "pending"

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "diffres": (65, 13),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "pnp": (82, 44), "capm": (89, 44),
}
# metal and the cut below it, bottom up
STACK = [("li", "licon"), ("met1", "mcon"), ("met2", "via"), ("met3", "via2"),
         ("met4", "via3"), ("met5", "via4")]


class Drawing:
    """a flat cell in nm, written as gds"""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.planes = []
        self.holes = {}

    def layer(self, name, purpose=None):
        layer, datatype = LAYER[name]
        return self.layout.layer(layer, purpose if purpose is not None else datatype)

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.Box(x0, y0, x1, y1))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def label(self, name, text, x, y):
        layer, _ = LAYER[name]
        index = self.layout.layer(layer, 5)
        self.top.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    # a stack from li at x y up to metal level, 1 li .. 6 met5
    def stack(self, x, y, level):
        self.square("li", x, y, 200)
        for number, (metal, cut) in enumerate(STACK[1:level], 2):
            self.square(cut, x, y, 100)
            self.square(metal, x, y, 200)
            if number < level:
                self.holes.setdefault(metal, []).append((x, y))

    # a labelled plane on one metal over an area, cleared round the stacks that pass it
    def plane(self, metal, net, x0, y0, x1, y1):
        self.planes.append((metal, net, x0, y0, x1, y1))

    def write(self, folder):
        for metal, net, x0, y0, x1, y1 in self.planes:
            region = db.Region(db.Box(x0, y0, x1, y1))
            for x, y in self.holes.get(metal, []):
                region -= db.Region(db.Box(x - 600, y - 600, x + 600, y + 600))
            self.top.shapes(self.layer(metal)).insert(region.merged())
            self.label(metal, net, x0 + 100, y0 + 100)
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path

    # units

    def pnp(self, x, y, level=1, net=None, emitter=((-500, -500, 500, 500),), collector=0):
        """emitter at x y, drawn as boxes about it; level: the metal that it
        reaches (1 li); collector: the width of a p-tap ring along the edge
        of the marker"""
        for x0, y0, x1, y1 in emitter:
            self.box("diff", x + x0, y + y0, x + x1, y + y1)
        self.square("psdm", x, y, 625)
        self.square("pnp", x, y, 1500)
        if collector:
            self.square("psdm", x, y, 1500)
            self.box("tap", x - 1500, y - 1500, x + 1500, y - 1500 + collector)
            self.box("tap", x - 1500, y + 1500 - collector, x + 1500, y + 1500)
            self.box("tap", x - 1500, y - 1500, x - 1500 + collector, y + 1500)
            self.box("tap", x + 1500 - collector, y - 1500, x + 1500, y + 1500)
        self.square("licon", x, y, 85)
        self.stack(x, y, level)
        if net:
            self.label("li", net, x, y)

    def ring(self, kind, x0, y0, x1, y1, width=500, gap=None, net="VSS", level=1):
        """tap ring inside x0 y0 x1 y1; gap: the side that is left open"""
        implant = "psdm" if kind == "ptap" else "nsdm"
        sides = {
            "bottom": (x0, y0, x1, y0 + width),
            "top": (x0, y1 - width, x1, y1),
            "left": (x0, y0, x0 + width, y1),
            "right": (x1 - width, y0, x1, y1),
        }
        for side, (a, b, c, d) in sides.items():
            if side == gap:
                middle = (a + c) // 2 if c - a > d - b else None
                if middle is not None:
                    self.box("tap", a, b, middle - 300, d)
                    self.box("tap", middle + 300, b, c, d)
                else:
                    middle = (b + d) // 2
                    self.box("tap", a, b, c, middle - 300)
                    self.box("tap", a, middle + 300, c, d)
            else:
                self.box("tap", a, b, c, d)
        self.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        # contact and label on the bottom side
        cx, cy = x0 + 2 * width, y0 + width // 2
        self.square("licon", cx, cy, 85)
        self.square("li", cx, cy, 200)
        self.label("li", net, cx, cy)

    def res(self, x, y, reach_bottom, reach_top, kind="poly"):
        """a body 400 wide and 2000 long centred at x y; its ends reach out
        by reach_bottom and reach_top past the body, with a contact at their far end;
        returns the two contact points"""
        material, marker = ("poly", "polyres") if kind == "poly" else ("diff", "diffres")
        self.box(material, x - 200, y - 1000 - reach_bottom, x + 200, y + 1000 + reach_top)
        self.box(marker, x - 200, y - 1000, x + 200, y + 1000)
        if kind == "diff":
            self.box("psdm", x - 325, y - 1125 - reach_bottom, x + 325, y + 1125 + reach_top)
        ends = [(x, y - 1000 - reach_bottom + 150), (x, y + 1000 + reach_top - 150)]
        for ex, ey in ends:
            self.square("licon", ex, ey, 85)
        return ends

    def mos(self, x, y, drain, source):
        """a finger at x y: gate poly across an n diffusion, source left,
        drain right, each with a labelled li pad"""
        self.box("diff", x - 1000, y - 500, x + 1000, y + 500)
        self.box("nsdm", x - 1125, y - 625, x + 1125, y + 625)
        self.box("poly", x - 150, y - 800, x + 150, y + 800)
        for px, net in ((x - 600, source), (x + 600, drain)):
            self.square("licon", px, y, 85)
            self.square("li", px, y, 200)
            if net:
                self.label("li", net, px, y)


@pytest.fixture
def drawing():
    return Drawing


@pytest.fixture
def run(tmp_path):
    """write the declaration, run the checker over tmp_path/gds"""
    gds = tmp_path / "gds"
    gds.mkdir()

    def go(declaration, folder=None):
        toml = tmp_path / "geometry.toml"
        toml.write_text(declaration)
        done = subprocess.run([sys.executable, str(CHECKER), str(toml), str(folder or gds)],
                              capture_output=True, text=True)
        return done

    go.gds = gds
    return go


# listed misses of signoff/pending
def listed_misses():
    try:
        rows = PENDING.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise pytest.UsageError(f"signoff/pending can't be read: {error}")
    return {m.group(1) for m in (re.match(r"miss:test:(\S+)\s", row) for row in rows) if m}


# a listed case runs and must fail on an assertion: one that passes or
# crashes fails the run
def pytest_collection_modifyitems(config, items):
    listed = listed_misses()
    # rows of test_* names are this side's: one that names no case is stale
    stale = sorted(n for n in listed if n.startswith("test_") and n not in {i.name for i in items})
    if stale:
        raise pytest.UsageError(f"miss:test:{stale[0]} is listed in signoff/pending, "
                                "but no case of tests/geomcheck has that name: the row must go")
    for item in items:
        if item.name in listed:
            item.add_marker(pytest.mark.xfail(
                reason=f"signoff/pending, miss:test:{item.name}", strict=True, raises=AssertionError))


def pytest_terminal_summary(terminalreporter):
    for report in terminalreporter.stats.get("xfailed", []):
        name = report.nodeid.split("::")[-1]
        terminalreporter.write_line(f"listed miss: {name} (signoff/pending, miss:test:{name})")
