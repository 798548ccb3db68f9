import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import conftest
from conftest import CHECKER, ROOT

LEVEL = {"1": 3, "2": 4}   # E1 on a met2 plane, E2 on a met3 plane


def pnp_array(drawing, name, rows, pitch=4000, moves=None, ring=None, gap=None,
              ring_net="VSS", emitters=None, collector=0, margin=2500):
    """rows bottom first, one character a unit: 1 (E1), 2 (E2), D (dummy)
    or F (dummy on an unlabelled net); moves: {(row, column): (dx, dy)} in nm;
    emitters: {(row, column): boxes} in nm about the unit; margin: from the
    outer units to the outer edge of the ring"""
    moves = moves or {}
    emitters = emitters or {}
    d = drawing(name)
    for r, row in enumerate(rows):
        for c, role in enumerate(row):
            dx, dy = moves.get((r, c), (0, 0))
            x, y = c * pitch + dx, r * pitch + dy
            shape = dict(collector=collector)
            if (r, c) in emitters:
                shape["emitter"] = emitters[(r, c)]
            if role == "D":
                d.pnp(x, y, net="VSS", **shape)
            elif role == "F":
                d.pnp(x, y, **shape)
            else:
                d.pnp(x, y, LEVEL[role], **shape)
    width = (len(rows[0]) - 1) * pitch
    height = (len(rows) - 1) * pitch
    d.plane("met2", "E1", -1000, -1000, width + 1000, height + 1000)
    d.plane("met3", "E2", -1000, -1000, width + 1000, height + 1000)
    if ring:
        d.ring(ring, -margin, -margin, width + margin, height + margin, gap=gap, net=ring_net)
    return d


def entry(cell, pattern="common-centroid", error_nm=None, dummies=("left", "right", "bottom", "top"),
          ring="none", ring_net=None, units="pnp", devices=("E1", "E2")):
    lines = ["[[entry]]", f'cell = "{cell}"', f'units = "{units}"',
             "devices = [" + ", ".join(f'"{d}"' for d in devices) + "]",
             f'pattern = "{pattern}"']
    if error_nm is not None:
        lines.append(f"error_nm = {error_nm}")
    lines.append("dummies = [" + ", ".join(f'"{s}"' for s in dummies) + "]")
    lines.append(f'ring = "{ring}"')
    if ring_net:
        lines.append(f'ring_net = "{ring_net}"')
    return "\n".join(lines) + "\n\n"


N8 = ["DDDDD", "D222D", "D212D", "D222D", "DDDDD"]
N48 = ["D" * 9] + ["D2222222D"] * 3 + ["D2221222D"] + ["D2222222D"] * 3 + ["D" * 9]


def figure(stdout, name):
    for line in stdout.splitlines():
        if line.startswith(name + " "):
            return line.split()[1]
    raise AssertionError(f"no {name} line in:\n{stdout}")


def findings(stdout):
    return [line for line in stdout.splitlines() if line.startswith("finding: ")]


# centroids

def test_abab_pair_against_hand_figure(drawing, run):
    # D 1 2 1 2 D at a pitch of 4830 nm: E1 in slots 1 and 3 (mean 2), E2 in
    # slots 2 and 4 (mean 3), one pitch apart in x and level in y: 4830 nm
    pnp_array(drawing, "abab", ["D1212D"], pitch=4830).write(run.gds)
    done = run(entry("abab", "interdigitated", 4830.0, ("left", "right")))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "abab: E1 E2 error_nm 4830.000 (interdigitated, declared 4830.000)" in done.stdout
    assert findings(done.stdout) == []


def test_abab_pair_off_its_declared_error(drawing, run):
    pnp_array(drawing, "abab", ["D1212D"], pitch=4830).write(run.gds)
    done = run(entry("abab", "interdigitated", 4829.8, ("left", "right")))
    assert done.returncode == 1
    assert findings(done.stdout) == [
        "finding: abab: centroid error 4830.000 nm between E1 and E2, declared interdigitated at 4829.800 nm"]


def test_common_centroid_at_zero(drawing, run):
    pnp_array(drawing, "cc", N8, ring="ptap").write(run.gds)
    done = run(entry("cc", ring="ptap", ring_net="VSS"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "centroid_error_nm") == "0.000"
    assert figure(done.stdout, "units_without_dummy") == "0"
    assert figure(done.stdout, "rings_open") == "0"


def test_one_unit_moved_one_step(drawing, run):
    # 1:48, one E2 unit of 48 moved by 5 nm in x moves their centroid by
    # 5 / 48 = 0.104 nm, just past the limit of 0.1 nm
    pnp_array(drawing, "n48", N48).write(run.gds)
    assert run(entry("n48")).returncode == 0
    pnp_array(drawing, "n48", N48, moves={(1, 1): (5, 0)}).write(run.gds)
    done = run(entry("n48"))
    assert done.returncode == 1
    assert figure(done.stdout, "centroid_error_nm") == "0.104"
    assert findings(done.stdout) == [
        "finding: n48: centroid error 0.104 nm between E1 and E2, declared common-centroid"]


def test_unit_centre_at_its_area_centroid(drawing, run):
    # D 1 2 2 1 D at a pitch of 4000 nm, the first E1 emitter notched: three
    # quadrants of 500 nm, each 250000 nm2, about the unit. Its box centre
    # stays on the unit, which gives an error of 0; its area centroid lies
    # off it in x and y
    quadrants = [(-500, -500, 0, 0), (-500, 0, 0, 500), (0, -500, 500, 0)]
    area = [(x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in quadrants]
    ux = sum(a * (x0 + x1) / 2 for a, (x0, y0, x1, y1) in zip(area, quadrants)) / sum(area)
    uy = sum(a * (y0 + y1) / 2 for a, (x0, y0, x1, y1) in zip(area, quadrants)) / sum(area)
    e1 = ((4000 + ux + 16000) / 2, (uy + 0) / 2)
    e2 = ((8000 + 12000) / 2, 0)
    error = max(abs(e1[0] - e2[0]), abs(e1[1] - e2[1]))
    assert f"{error:.3f}" == "41.667"
    pnp_array(drawing, "notch", ["D1221D"], emitters={(0, 1): quadrants}).write(run.gds)
    done = run(entry("notch", dummies=("left", "right")))
    assert done.returncode == 1
    assert "notch: E1 E2 error_nm 41.667 (common-centroid)" in done.stdout
    assert findings(done.stdout) == [
        "finding: notch: centroid error 41.667 nm between E1 and E2, declared common-centroid"]


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_of_two_arrays(drawing, run, order):
    # E1, one unit, moved by 5 and by 10 nm in y
    pnp_array(drawing, "small", N8, moves={(2, 2): (0, 5)}).write(run.gds)
    pnp_array(drawing, "large", N8, moves={(2, 2): (0, 10)}).write(run.gds)
    done = run("".join(entry(cell) for cell in order))
    assert done.returncode == 1
    assert figure(done.stdout, "centroid_error_nm") == "10.000"
    assert "small: E1 E2 error_nm 5.000 (common-centroid)" in done.stdout
    assert "large: E1 E2 error_nm 10.000 (common-centroid)" in done.stdout
    assert len(findings(done.stdout)) == 2


def test_unit_touching_two_devices(drawing, run):
    d = pnp_array(drawing, "short", N8)
    # met2 bridge from the stack of E2 at row 1, column 1 to the E1 plane
    d.box("met2", 4000 - 200, 4000 - 200, 4000 + 700, 4000 + 200)
    d.write(run.gds)
    done = run(entry("short"))
    assert done.returncode == 1
    # the bridge makes E1 and E2 one net, so every active unit touches both
    assert "finding: short: unit at 4.000 4.000 touches E1 and E2" in findings(done.stdout)
    assert len(findings(done.stdout)) == 9


def test_res_chain_walked_across(drawing, run):
    # D A B B A A B D at a pitch of 2000 nm, three units a resistor in series:
    # A in slots 1, 4 and 5 (mean 10/3), B in slots 2, 3 and 6 (mean 11/3),
    # 2000 / 3 = 666.667 nm apart; only the first unit of each would give 2000
    d = drawing("chain")
    roles = "DABBAABD"
    reach = {"A": 300, "B": 1500, "D": 300}
    ends = [d.res(i * 2000, 0, reach[r], reach[r]) for i, r in enumerate(roles)]

    def pad(x, y, net=None):
        d.square("li", x, y, 200)
        if net:
            d.label("li", net, x, y)

    def link(a, b):
        (xa, ya), (xb, yb) = a, b
        d.box("li", xa - 200, ya - 200, xb + 200, yb + 200)

    for res in "AB":
        slots = [i for i, r in enumerate(roles) if r == res]
        pad(*ends[slots[0]][0], f"{res}1")
        link(ends[slots[0]][1], ends[slots[1]][1])
        link(ends[slots[1]][0], ends[slots[2]][0])
        pad(*ends[slots[2]][1], f"{res}2")
    for slot in (0, 7):
        for point in ends[slot]:
            pad(*point, "VSS")
    d.write(run.gds)
    done = run(entry("chain", "interdigitated", 666.667, ("left", "right"),
                     units="res", devices=("A1", "B1")))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "chain: A1 B1 error_nm 666.667" in done.stdout


def test_res_unit_in_both_chains(drawing, run):
    d = drawing("bridge")
    ends = [d.res(i * 2000, 0, 300, 300) for i in range(4)]
    for (x, y), net in ((ends[1][0], "A1"), (ends[2][0], "B1")):
        d.square("li", x, y, 200)
        d.label("li", net, x, y)
    # the top ends of A and B joined
    d.box("li", ends[1][1][0] - 200, ends[1][1][1] - 200, ends[2][1][0] + 200, ends[2][1][1] + 200)
    d.write(run.gds)
    done = run(entry("bridge", dummies=(), units="res", devices=("A1", "B1")))
    assert done.returncode == 1
    assert "finding: bridge: unit at 2.000 0.000 touches A1 and B1" in findings(done.stdout)


def test_mos_gate_attributed_by_its_drain(drawing, run):
    # dummy, D1, D2, D1, D2, dummy at a pitch of 3000 nm, sources on S:
    # D1 in slots 1 and 3 (mean 2), D2 in 2 and 4 (mean 3), 3000 nm apart
    d = drawing("mos")
    for i, (drain, source) in enumerate([("VSS", "VSS"), ("D1", "S"), ("D2", "S"),
                                         ("D1", "S"), ("D2", "S"), ("VSS", "VSS")]):
        d.mos(i * 3000, 0, drain, source)
    d.write(run.gds)
    done = run(entry("mos", "interdigitated", 3000.0, ("left", "right"),
                     units="mos", devices=("D1", "D2")))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "mos: D1 D2 error_nm 3000.000" in done.stdout


def three_outputs(drawing, run):
    # dummy, D1, D2, D3, D1, D2, D3, dummy at a pitch of 3000 nm: the means
    # lie in slots 2.5, 3.5 and 4.5, so D1 and D3 stand 6000 nm apart and
    # each neighbouring pair 3000 nm
    d = drawing("mirror")
    roles = [("VSS", "VSS")] + [(drain, "S") for drain in ("D1", "D2", "D3") * 2] + [("VSS", "VSS")]
    for i, (drain, source) in enumerate(roles):
        d.mos(i * 3000, 0, drain, source)
    d.write(run.gds)


@pytest.mark.parametrize("devices", [("D1", "D2", "D3"), ("D3", "D2", "D1")])
def test_three_devices_held_to_their_largest_error(drawing, run, devices):
    three_outputs(drawing, run)
    done = run(entry("mirror", "interdigitated", 6000.0, ("left", "right"),
                     units="mos", devices=devices))
    assert done.returncode == 0, done.stdout + done.stderr
    assert findings(done.stdout) == []


@pytest.mark.parametrize("devices", [("D1", "D2", "D3"), ("D3", "D2", "D1")])
def test_three_devices_off_their_largest_error(drawing, run, devices):
    three_outputs(drawing, run)
    done = run(entry("mirror", "interdigitated", 3000.0, ("left", "right"),
                     units="mos", devices=devices))
    assert done.returncode == 1
    first, last = (devices[0], devices[2])
    assert findings(done.stdout) == [
        f"finding: mirror: centroid error 6000.000 nm between {first} and {last}, declared interdigitated at 3000.000 nm"]


def test_mos_gate_between_two_drains(drawing, run):
    d = drawing("mos")
    for i, (drain, source) in enumerate([("VSS", "VSS"), ("D1", "S"), ("D1", "D2"),
                                         ("D2", "S"), ("VSS", "VSS")]):
        d.mos(i * 3000, 0, drain, source)
    d.write(run.gds)
    done = run(entry("mos", "common-centroid", None, ("left", "right"),
                     units="mos", devices=("D1", "D2")))
    assert done.returncode == 1
    assert "finding: mos: unit at 6.000 0.000 touches D1 and D2" in findings(done.stdout)


def test_mim_top_plates(drawing, run):
    # C1 and C2 on the diagonals of a 2 x 2 over one met3 bottom plate; C1
    # reaches its label on met4, C2 through via3 beyond the plate to a met3
    # pad; a via3 over capm that joined met3 would make all three one net
    d = drawing("mim")
    d.box("met3", -3000, -3000, 11000, 11000)
    d.label("met3", "BOT", -2900, -2900)
    outside = {(8000, 0): (14000, 0), (0, 8000): (0, 14000)}
    for (x, y), cap in {(0, 0): "C1", (8000, 8000): "C1", (8000, 0): "C2", (0, 8000): "C2"}.items():
        d.square("capm", x, y, 2000)
        d.square("via3", x, y, 400)
        d.square("met4", x, y, 1000)
        if cap == "C1":
            d.label("met4", "C1", x, y)
        else:
            px, py = outside[(x, y)]
            d.box("met4", min(x, px) - 1000, min(y, py) - 1000, max(x, px) + 1000, max(y, py) + 1000)
            d.square("via3", px, py, 400)
            d.square("met3", px, py, 700)
            d.label("met3", "C2", px, py)
    d.write(run.gds)
    done = run(entry("mim", dummies=(), units="mim", devices=("C1", "C2")))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "mim: C1 C2 error_nm 0.000 (common-centroid)" in done.stdout


# dummies

def test_missing_dummy_on_a_declared_side(drawing, run):
    pnp_array(drawing, "open_end", ["D1212"], pitch=4000).write(run.gds)
    done = run(entry("open_end", "interdigitated", 4000.0, ("left", "right")))
    assert done.returncode == 1
    assert figure(done.stdout, "units_without_dummy") == "1"
    assert findings(done.stdout) == ["finding: open_end: unit without a dummy on its right at 16.000 0.000"]


def test_no_dummy_on_an_undeclared_side(drawing, run):
    pnp_array(drawing, "open_end", ["D1212"], pitch=4000).write(run.gds)
    done = run(entry("open_end", "interdigitated", 4000.0, ("left",)))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "units_without_dummy") == "0"


# rings

def test_ring_with_one_gap(drawing, run):
    pnp_array(drawing, "gap", N8, ring="ptap", gap="right").write(run.gds)
    done = run(entry("gap", ring="ptap", ring_net="VSS"))
    assert done.returncode == 1
    assert figure(done.stdout, "rings_open") == "1"
    assert findings(done.stdout) == ["finding: gap: ring open (ptap on VSS)"]


def test_ring_of_the_other_kind(drawing, run):
    pnp_array(drawing, "kind", N8, ring="ntap").write(run.gds)
    done = run(entry("kind", ring="ptap", ring_net="VSS"))
    assert findings(done.stdout) == ["finding: kind: ring open (ptap on VSS)"]


def test_ring_on_another_net(drawing, run):
    pnp_array(drawing, "net", N8, ring="ptap", ring_net="GND").write(run.gds)
    done = run(entry("net", ring="ptap", ring_net="VSS"))
    assert findings(done.stdout) == ["finding: net: ring ptap not on VSS"]


def test_ring_merged_with_unit_collectors(drawing, run):
    # units at a pitch of 3000 nm, each with a p-tap collector along the edge
    # of its marker: the collectors abut, and the outer ones touch the ring,
    # all on VSS as in the kit's pnp, so the tap is one piece and no short
    pnp_array(drawing, "merged", N8, pitch=3000, ring="ptap", collector=300, margin=2000).write(run.gds)
    done = run(entry("merged", ring="ptap", ring_net="VSS"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "rings_open") == "0"
    assert findings(done.stdout) == []


def test_ring_merged_with_unit_collectors_and_a_gap(drawing, run):
    pnp_array(drawing, "merged", N8, pitch=3000, ring="ptap", gap="right", collector=300,
              margin=2000).write(run.gds)
    done = run(entry("merged", ring="ptap", ring_net="VSS"))
    assert done.returncode == 1
    assert findings(done.stdout) == ["finding: merged: ring open (ptap on VSS)"]


def strip_array(drawing, name, gap=None):
    """D A | B B | A D in the manner of res_generic_pd: the n-tap strips
    between the units merge with the ring"""
    d = drawing(name)
    for i, (first, second) in enumerate([("VDD", "VDD"), ("A1", "A2"), ("B1", "B2"),
                                         ("B1", "B2"), ("A1", "A2"), ("VDD", "VDD")]):
        ends = d.res(i * 2000 + (i // 2) * 1500, 0, 300, 300, kind="diff")
        for (x, y), net in zip(ends, (first, second)):
            d.square("li", x, y, 200)
            d.label("li", net, x, y)
    for x in (3750, 9250):
        d.box("tap", x - 300, -3000, x + 300, 3000)
    d.ring("ntap", -2000, -3500, 15000, 3500, gap=gap, net="VDD")
    return d


def test_ring_split_by_strips(drawing, run):
    strip_array(drawing, "strips").write(run.gds)
    declaration = entry("strips", dummies=("left", "right"), ring="ntap", ring_net="VDD",
                        units="res", devices=("A1", "B1"))
    done = run(declaration)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "rings_open") == "0"
    strip_array(drawing, "strips", gap="top").write(run.gds)
    done = run(declaration)
    assert findings(done.stdout) == ["finding: strips: ring open (ntap on VDD)"]


def guard_ring(drawing, name, gap=None):
    d = drawing(name)
    d.ring("ptap", 0, 0, 4000, 3000, width=400, gap=gap, net="VSS")
    return d


def test_guard_ring_alone(drawing, run):
    guard_ring(drawing, "gr").write(run.gds)
    declaration = '[[entry]]\ncell = "gr"\nunits = "none"\nring = "ptap"\nring_net = "VSS"\n'
    assert run(declaration).returncode == 0
    guard_ring(drawing, "gr", gap="left").write(run.gds)
    done = run(declaration)
    assert done.returncode == 1
    assert findings(done.stdout) == ["finding: gr: ring open (ptap on VSS)"]


# labels

def test_unit_on_an_unlabelled_net(drawing, run):
    pnp_array(drawing, "loose", ["FDDDD"] + N8[1:]).write(run.gds)
    done = run(entry("loose"))
    assert done.returncode == 1
    assert findings(done.stdout) == ["finding: loose: unit at 0.000 0.000 is on no labelled net"]


def test_label_on_no_shape(drawing, run):
    d = pnp_array(drawing, "stray", N8)
    d.label("li", "E2", -2000, -1500)
    d.write(run.gds)
    done = run(entry("stray"))
    assert done.returncode == 1
    assert findings(done.stdout) == ["finding: stray: label E2 on li at -2.000 -1.500 lies on no shape"]


# inputs that must not pass

def refused(done, reason):
    return done.returncode == 2 and "centroid_error_nm" not in done.stdout and reason in done.stderr


def test_missing_gds(run):
    assert refused(run(entry("absent")), "no such gds file")


def test_empty_gds(run):
    (run.gds / "empty.gds").write_bytes(b"")
    assert refused(run(entry("empty")), "empty file")


def test_garbled_gds(drawing, run):
    path = pnp_array(drawing, "garbled", N8).write(run.gds)
    whole = path.read_bytes()
    path.write_bytes(whole[: len(whole) // 2])
    assert refused(run(entry("garbled")), "not a readable gds file")
    path.write_bytes(b"\x07garbled" * 64)
    assert refused(run(entry("garbled")), "not a gds file")


def test_other_format_named_gds(drawing, run):
    d = pnp_array(drawing, "oasis", N8)
    d.write(run.gds)
    assert run(entry("oasis")).returncode == 0
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    d.layout.write(str(run.gds / "oasis.gds"), options)
    assert refused(run(entry("oasis")), "not a gds file")


def test_cell_missing_from_gds(drawing, run):
    path = pnp_array(drawing, "other", N8).write(run.gds)
    path.rename(run.gds / "named.gds")
    assert refused(run(entry("named")), "holds no cell named")


def test_declared_device_without_unit(drawing, run):
    pnp_array(drawing, "cc", N8).write(run.gds)
    assert refused(run(entry("cc", devices=("E1", "E3"))), "device E3 has no unit")


@pytest.mark.parametrize("declaration, reason", [
    ("[[entry]\ncell = 'cc'\n", "not a toml file"),
    (entry("cc") + "colour = 'red'\n", "unknown key colour"),
    (entry("cc").replace('units = "pnp"\n', ""), "key units is missing"),
    (entry("cc", pattern="centroid"), "key pattern is 'centroid'"),
    (entry("cc", "interdigitated"), "key error_nm is missing"),
    (entry("cc", "interdigitated", -1.0), "key error_nm is -1.0"),
    (entry("cc", "common-centroid", 5.0), "key error_nm is 5.0 with pattern common-centroid"),
    (entry("cc", dummies=("left", "up")), "key dummies is"),
    (entry("cc", ring="ptap"), "key ring_net is missing"),
    (entry("cc", devices=("E1",)), "key devices is"),
    (entry("cc") + entry("cc"), "cell cc is declared twice"),
    ("", "no [[entry]] table"),
])
def test_garbled_declaration(drawing, run, declaration, reason):
    pnp_array(drawing, "cc", N8).write(run.gds)
    assert refused(run(declaration), reason)


def test_missing_declaration(run, tmp_path):
    done = subprocess.run([sys.executable, str(CHECKER),
                           str(tmp_path / "none.toml"), str(run.gds)],
                          capture_output=True, text=True)
    assert refused(done, "no such declaration file")


# the sweep

def test_sweep_declared_once_each():
    cells = subprocess.run(["tclsh", str(ROOT / "sweeps" / "cells.tcl")],
                           capture_output=True, text=True, check=True).stdout.split()
    with open(ROOT / "sweeps" / "geometry.toml", "rb") as handle:
        declared = [e["cell"] for e in tomllib.load(handle)["entry"]]
    assert sorted(declared) == sorted(set(declared))
    assert set(declared) == set(cells)


# listed misses of signoff/pending

CASES = """
def test_holds():
    assert 1 + 1 == 2


def test_breaks():
    assert 1 + 1 == 3


def test_crashes():
    raise RuntimeError("crash")
"""


def run_listed(tmp_path, pending, cases=CASES):
    """this conftest over the three cases above, in a tree of its own with
    pending as its signoff/pending (None: no such file)"""
    folder = tmp_path / "tree" / "tests" / "geomcheck"
    folder.mkdir(parents=True)
    shutil.copy(conftest.__file__, folder / "conftest.py")
    (folder / "test_cases.py").write_text(cases)
    if pending is not None:
        (tmp_path / "tree" / "signoff").mkdir()
        (tmp_path / "tree" / "signoff" / "pending").write_text(pending)
    env = dict(os.environ, PYTHONPATH=str(Path(pytest.__file__).parents[1]))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "--rootdir", str(tmp_path / "tree"), "tests/geomcheck"],
                          cwd=tmp_path / "tree", env=env, capture_output=True, text=True)


def last_line(done):
    return done.stdout.strip().splitlines()[-1]


def test_listed_case_that_fails(tmp_path):
    done = run_listed(tmp_path, "brief:other  not built yet\nmiss:test:test_breaks  reason\n",
                      CASES.replace("test_crashes", "unused_crashes"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert last_line(done).startswith("1 passed, 1 xfailed")
    assert "listed miss: test_breaks (signoff/pending, miss:test:test_breaks)" in done.stdout


def test_listed_case_that_passes(tmp_path):
    done = run_listed(tmp_path, "miss:test:test_holds  reason\nmiss:test:test_breaks  reason\n"
                      "miss:test:test_crashes  reason\n")
    assert done.returncode == 1
    assert "[XPASS(strict)]" in done.stdout
    assert last_line(done).startswith("2 failed, 1 xfailed")


def test_listed_case_that_crashes(tmp_path):
    done = run_listed(tmp_path, "miss:test:test_breaks  reason\nmiss:test:test_crashes  reason\n")
    assert done.returncode == 1
    assert last_line(done).startswith("1 failed, 1 passed, 1 xfailed")
    assert "listed miss: test_crashes" not in done.stdout


def test_unlisted_case_that_fails(tmp_path):
    # a row without its reason is no row, as in the tcltest runner
    done = run_listed(tmp_path, "miss:test:test_breaks\n# miss:test:test_breaks  reason\n",
                      CASES.replace("test_crashes", "unused_crashes"))
    assert done.returncode == 1
    assert last_line(done).startswith("1 failed, 1 passed in")
    assert "FAILED tests/geomcheck/test_cases.py::test_breaks" in done.stdout


def test_listed_row_of_no_case(tmp_path):
    done = run_listed(tmp_path, "miss:test:test_breaks  reason\nmiss:test:test_renamed  reason\n"
                      "miss:test:fixture-listed  a tcltest case\n",
                      CASES.replace("test_crashes", "unused_crashes"))
    assert done.returncode not in (0, 1)
    assert "miss:test:test_renamed is listed in signoff/pending" in done.stdout + done.stderr
    assert " passed" not in done.stdout


def test_pending_missing(tmp_path):
    done = run_listed(tmp_path, None)
    assert done.returncode not in (0, 1)
    assert "signoff/pending can't be read" in done.stdout + done.stderr
    assert " passed" not in done.stdout
