# DORIC primitives: reference manual

DORIC is a Magic Tcl library of SKY130 layout primitives for matched
structures: guard rings, common-centroid PNP arrays and resistor arrays. It
draws for one kit, sky130A under `$PDK_ROOT`. This manual gives the design
that all primitives share, then one section a primitive: what it draws, its
parameters, its ports, its special cases and the cells of the sweep: the
fixed parameter sets of `sweeps/primitives.tcl`, each built by `make
primitives` and judged by `signoff run signoff/primitives.toml`.

## Design

### Calling a primitive

Each primitive is one Tcl proc of package `doric` (version 0.1), run in
Magic with the sky130A technology loaded (in batch, `magic -dnull
-noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`):

```tcl
lappend auto_path doric
package require doric
doric::NAME CELL PARAMS
```

NAME is `guard_ring`, `pnp_array` or `res_array`. CELL is the cell to draw:
a letter, then letters, digits and underscores. A cell of that name already
in Magic is deleted and drawn afresh. PARAMS is a Tcl dict of the
primitive's keys, e.g.

```tcl
doric::pnp_array pnp_w3p40_n8 {device W3p40L3p40 ratio 8}
```

### What a call writes

One call writes four views of CELL under the folder `$doric::build`
(default `build`; a relative path is taken from Magic's working folder):

| view | file | how |
|---|---|---|
| layout | `build/mag/CELL.mag` | Magic's save |
| layout | `build/gds/CELL.gds` | Magic's gds write |
| SPICE | `build/spice/CELL.spice` | a `.subckt` written from the parameters, never extracted, so that LVS compares the layout against what was asked for |
| LEF | `build/lef/CELL.lef` | Magic's `lef write` |

The SPICE view and the LEF view hold one port order. Magic orders the LEF's
PIN statements by port index, and each primitive numbers its ports in the
order of its subcircuit; a LEF whose pins come in another order is an
error. The first line of both views names the writer and the cell, e.g.
`* CELL: written by doric (make primitives); ABOUT` in the SPICE view and
`# CELL: ...` in the LEF, where ABOUT says what the cell is.

### What a call returns

A dict: each port name to its box `{x0 y0 x1 y1}` in um, and the key `bbox`
to the cell's outline (see each primitive for what it covers).

### Parameter checking

Every key and value is checked before anything is drawn. A refused call is
a Tcl error whose message names the primitive and the key
(`doric::PRIM: key KEY is ...`) and writes nothing. Refused are:

- PARAMS that is not a dict;
- an unknown key (the message lists the known keys) or a missing required key;
- an enum value not listed; an int that is not a whole number or lies out
  of range; a length (um) that is not a plain decimal (`nan` and `inf` are
  refused), lies out of range or is off the 5 nm grid; a word that is not
  one word; a net that is not a letter followed by letters, digits and
  underscores;
- a limit that ties one key to another (each primitive's table);
- a key `kit` other than `sky130A`, or Magic with another technology loaded.

A write that fails part way removes the views already written, so no half
set of views is left (`doric: writing the views of CELL failed: ...`).

### Units and grid

Every length is in um on the 5 nm grid. Magic's internal unit in sky130A is
5 nm (magscale 1 2), so one grid step is one internal unit. Design-rule
numbers come from `doric/rules.tcl`, keyed by the kit's rule names
(SkyWater SKY130 design rules, periphery section) and read with
`doric::rule NAME`; an unknown name is an error. Names ending in `.magic`
are the smallest contact areas that Magic's sky130A technology accepts
(Magic draws a contact as its cut plus the metal enclosure). `xhrpoly.gap`
(0.48 um) and `rdp.gap` (0.28 um) are no rules of the kit: they are the
body-to-body gap that the kit's device generator (`magic::gencell`, nx 2)
leaves between two resistors of a kind.

### Conventions

- Ports are labels on metal in the top cell itself: the shape under each
  label is drawn with it, so a label never rests on a subcell's metal.
  Every port has class inout and use signal.
- Dummy units have all their terminals on one net (VSS for a PNP array,
  the body net for a resistor array), so signoff's LVS drops them; the
  SPICE view lists them with every pin on that net.
- Contacts grow both metals all round, so that the one-direction
  enclosure rules hold in every direction.

## guard_ring

A closed tap ring on one net: tap diffusion with contacts, local
interconnect and metal1 all round. `ptap` is p+ tap on the substrate;
`ntap` is n+ tap in an n-well. The inner clear area runs from (0, 0) to
(width, height) and the ring lies outside it. The bottom and top sides run
the full width; the left and right sides fit between them, with their
contacts held ct.2 clear of the corners' contacts. For ntap the n-well
reaches difftap.10 (0.18 um) beyond the tap: with `well ring` it follows
the ring and leaves a hole inside, with `well fill` it covers the ring and
the whole inside.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| kind | ptap, ntap | | required | ptap: p+ tap on the substrate; ntap: n+ tap in an n-well |
| width | 0.27 to 2000 um | 5 nm | required | inner width |
| height | 0.27 to 2000 um | 5 nm | required | inner height |
| ring | 0.29 to 10 um; ntap: 0.48 um at least (nwell.1: 0.84 - 2 x 0.18) | 5 nm | required | width of the ring's tap diffusion |
| net | net name | | required | the net the ring ties, and the cell's one port |
| well | ring, fill | | ring | ntap only: an n-well ring, or the well filling the inside; a ptap ring takes only ring (it has no well of its own) |
| kit | sky130A | | sky130A | |

Limits between keys:
- width x height >= 0.14 um2 (m1.7): the ring's metal1 holds the inner
  area as a hole.
- ntap with `well ring`: width and height >= 1.63 um each (nwell.2a: 1.27
  + 2 x 0.18), the hole in the n-well.

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | value of `net` | metal1 | the ring's bottom side, `{-ring -ring width+ring 0}` |

`bbox` is the ring's outer box, `{-ring -ring width+ring height+ring}`.

### Notes

- The SPICE view is a `.subckt` with the one port and no device.
  signoff's lvs stops on a schematic that holds no device, so it does not
  judge the guard rings (the 'tool:' row `primitives:lvs:gr_*` of
  `signoff/pending`); `tests/rings.test` stands in: it extracts each guard
  ring of the sweep in Magic, finds its one port net and no device, and
  finds tap, local interconnect and metal1 unbroken along all four sides.
- For ntap the n-well reaches 0.18 um beyond `bbox`; the LEF's SIZE
  includes it (gr_ntap_typ: 4.00 + 2 x 0.48 + 2 x 0.18 = 5.32 um).

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | figure |
|---|---|---|---|---|
| gr_ptap_min | ptap, inner 0.27 x 0.52, ring 0.29, VSS | 0.85 x 1.10 | 1.485 | |
| gr_ntap_typ | ntap, well ring, inner 4.00 x 3.00, ring 0.48, VDD | 5.32 x 4.32 | 22.98 | |
| gr_ptap_odd | ptap, inner 12.35 x 1.005, ring 0.41, GND | 13.17 x 1.825 | 27.85 | |

Sources of the figures: at the end of this manual.

## pnp_array

A common-centroid 1:N array of the kit's vertical PNP,
`sky130_fd_pr__pnp_05v5_W0p68L0p68` or `sky130_fd_pr__pnp_05v5_W3p40L3p40`:
Q1 (one unit) against Q2 (N units in parallel), with rings of dummy units
and a p-tap guard ring.

The core is a square grid: N = 8 on 3 x 3, N = 4 on 3 x 3 with dummies in
its corners, N = 24 on 5 x 5. Q1 sits in the centre and Q2 all round it,
so both devices have their centroid at the centre of the array and any
linear gradient moves their mean VEB alike. `dummy_rings` rings of dummy
units wrap the core, so the grid is (3 + 2 x dummy_rings) units a side, or
(5 + 2 x dummy_rings) for N = 24.

Each unit is the kit's fixed-layout device, placed by Magic's device
generator (`magic::gencell`) as an instance `u_R_C`; unit (r, c) has its
lower left corner at (c x step, r x step), row 0 at the bottom. Its
collector (a p-tap ring on local interconnect) and its base (an n-tap ring
on local interconnect) abut their neighbours' rings at the kit's step, so
the collector rings of the whole array merge into one mesh. DORIC adds:

- a local-interconnect bridge from each unit's base ring to its collector
  ring, on the unit's left side, so that every base is on VSS;
- in a dummy, a second bridge from the base ring to the emitter, so that
  emitter and base sit on the collector's net (LVS drops the dummy);
- from each active emitter a metal1 stub (0.40 um) into the channel right
  of its column, a via1, and a metal2 track (0.40 um) up through the array
  to a metal3 bus (0.60 um) above everything, one bus a port: E2 0.60 um
  above the top, E1 0.60 um above E2, both across the cell's width;
- with `guard_ring ptap`, a p-tap guard ring (`guard_ring` below) 0.30 um
  (difftap.3 + 0.03) clear of the array's outer collector rings, joined to
  them by local-interconnect bridges at every outer unit on all four sides,
  with the VSS port on its metal1;
- with `guard_ring none`, VSS as a local-interconnect and metal1 strip,
  0.40 um tall, over the array's bottom collector ring, tied down by mcon.

The kit's units, read from the kit's cells (um, from the cell's lower left
corner):

| device | cell side | step (side less 0.13 a side) | emitter's metal1 pad, x |
|---|---|---|---|
| W0p68L0p68 | 3.98 | 3.72 | 1.575 to 2.405 |
| W3p40L3p40 | 6.70 | 6.44 | 1.825 to 4.875 |

In both, from the cell's edge: the collector ring's inner edge 0.635, the
base ring 0.945 to 1.305, the emitter's local interconnect from 1.615.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| device | W0p68L0p68, W3p40L3p40 | | required | the unit: the emitter's side |
| ratio | 4, 8, 24 | | required | N, the units of Q2 against the one unit of Q1 |
| pattern | centre | | centre | Q1 in the middle of the core, Q2 all round it |
| dummy_rings | 1 to 2 | whole | 1 | rings of dummy units around the core |
| guard_ring | ptap, none | | ptap | ptap: a p-tap ring on VSS around the whole array |
| ring | 0.29 to 10 um | 5 nm | 0.34 | the guard ring's width (not used with guard_ring none) |
| kit | sky130A | | sky130A | |

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | E1 | metal3 | the upper bus, across the cell: Q1's emitter |
| 2 | E2 | metal3 | the bus below E1: the N emitters of Q2 |
| 3 | VSS | metal1 | the guard ring's bottom side; with guard_ring none, the strip over the bottom collector ring. The collector, which is the substrate, with every base tied to it |

The SPICE view lists each unit as `X... C B E MODEL`: `XQ1 VSS VSS E1`,
`XQ2_1` .. `XQ2_N` on `VSS VSS E2`, and the dummies `XD1` .. on `VSS VSS
VSS`, in grid order from the bottom row.

`bbox` is `{left left right top}`: the guard ring's outer left and right
edges (with guard_ring none, the array's collector edge, 0.13 um inside the
kit cells' edge) and the top of the E1 bus.

### Notes

- With a ptap ring the cell is g x step + 0.60 + 2 x ring wide (g units a
  side) and 2.40 um taller than wide (the buses).
- The bench pnp (`benches/primitives/pnp.sp`) drives 100 nA into each
  emitter port of the extracted pnp_w3p40_n8 at 27 C and reads VEB(1x) -
  VEB(8x), the locked row pnp_ratio (53.5 to 55.7 mV).

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | figure |
|---|---|---|---|---|
| pnp_w0p68_n4 | W0p68L0p68, ratio 4, one dummy ring, ptap ring 0.34 | 19.88 x 22.28 | 451.0 | |
| pnp_w3p40_n8 | W3p40L3p40, ratio 8, one dummy ring, ptap ring 0.34: the bandgap's | 33.48 x 35.88 | 1214.4 | pnp_ratio 54.556 to 54.647 mV over tt, ss, ff (row 53.5 to 55.7 mV) |
| pnp_w0p68_n24 | W0p68L0p68, ratio 24, two dummy rings, ptap ring 0.515 | 35.11 x 37.51 | 1330.8 | |
| pnp_w0p68_n8_nogr | W0p68L0p68, ratio 8, one dummy ring, guard_ring none | 18.86 x 21.13 | 398.5 | lvs: 25 devices and 3 ports match |
| pnp_w3p40_n4_d2 | W3p40L3p40, ratio 4, two dummy rings, ptap ring 0.34 | 46.36 x 48.76 | 2278.5 | lvs: 49 devices and 3 ports match |

pnp_ratio of pnp_w3p40_n8: 54.605 mV (tt), 54.647 mV (ss), 54.556 mV (ff).

## res_array

Two matched resistors A and B of the kit's precision resistors, each of
`units` equal units in series, interdigitated along one row, with dummy
units at both ends and a guard ring around.

Each unit is the kit's device, drawn by Magic's device generator
(`magic::gencell`, nx 1, m 1, guard 0), so its body, heads, contacts and
metal1 pads are the kit's own; each is then flattened into the cell, so the
.mag needs no other file. The units stand upright (the body along y), side
by side at the generator's own step: the device width plus xhrpoly.gap
(0.48 um) for poly, plus rdp.gap (0.28 um) for diffusion, save where an
n-tap strip of res_generic_pd stands between two units (Tap distance,
below). The row is the dummies, then the pattern, then the dummies. Unit k
of a resistor runs up for k odd and down for k even, so the links alternate
between the top and the bottom of the row. DORIC adds:

- a metal1 stub from each active head outwards, past the end of the row;
- two metal2 tracks along each end of the row, A's nearer the heads and B's
  beyond it, a via1 where a stub meets its own resistor's track, one track
  segment a link, so the links of A and of B never cross;
- a third row, beyond both tracks, where the ports' stubs rise to metal2
  and cross the guard ring, so no port crosses a track;
- a metal1 strap over the heads of the dummies of each end, at the bottom
  and the top, into the guard ring's metal1, so both ends of every dummy
  are on the body net (signoff's LVS drops a dummy so shorted);
- the guard ring (as `guard_ring` draws it), poly.9 (0.48 um) clear of a
  poly unit and difftap.3 (0.27 um) of a diffusion one: a p-tap ring for
  poly; for res_generic_pd an n-tap ring whose n-well fills it;
- for res_generic_pd with long units, n-tap strips across the row (Tap
  distance, below).

Stubs, tracks and vias are 0.32 um wide with 0.20 um between rows of
metal2; the last row keeps m1.3b (0.28 um) from the ring's metal1, which is
over 3 um wide for a ring over 3 um. The zone of tracks at each end of the
row is 1.84 um.

Centroids along the row, in unit steps: ABAB puts B one step right of A;
ABBA puts them together for an even number of units and 1/units step apart
for an odd one. The n-tap strips keep this exactly (Tap distance, below).

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| device | res_xhigh_po_0p35, _0p69, _1p41, _2p85, _5p73; res_high_po_0p35, _0p69, _1p41, _2p85, _5p73; res_generic_pd | | required | p+ poly of fixed width (0.35, 0.69, 1.41, 2.85, 5.73 um), or p+ diffusion in an n-well |
| w | 0.35 to 10 um; res_generic_pd: 0.42 um at least | 10 nm | 0.42 | unit width, res_generic_pd only; a poly device's width is in its name, and a w other than it is refused (leave w out) |
| l | 0.51 to 100 um; poly: 0.51 um at least; res_generic_pd: 2.10 um at least | 10 nm | required | unit length |
| units | 1 to 32 | whole | required | units of each resistor |
| pattern | ABAB, ABBA | | ABAB | ABAB alternating; ABBA mirrored pairs, two units at least |
| dummies | 1 to 4 | whole | 1 | dummy units at each end of the row |
| body | net name, not A1, A2, B1, B2, A_n, B_n (in any case) nor bbox | | required | the body net and the name of the fifth port: the guard ring, the third pin of every unit, both ends of every dummy, and for res_generic_pd the n-well under the whole array |
| ring | 0.29 to 10 um; res_generic_pd: 0.48 um at least (nwell.1) | 5 nm | 0.34 | the guard ring's width |
| kit | sky130A | | sky130A | |

w and l are on the 10 nm grid because the kit's generator centres the unit
on its origin: a width or a body of an odd number of 5 nm steps would be
drawn 5 nm larger. The poly minimum of l is 0.51 um because the generator
draws the body 0.16 um shorter and poly.1a wants 0.35 um of it; 2.10 um is
the generator's own minimum for res_generic_pd. `body` may not be a net of
the resistors themselves, compared in any case since SPICE reads names in
any case, nor `bbox`, the key of the returned outline.

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | A1 | metal2 | resistor A's first end: a strap across the bottom of the ring, labelled over the ring |
| 2 | A2 | metal2 | resistor A's second end: at the bottom for an even number of units, at the top for an odd one |
| 3 | B1 | metal2 | resistor B's first end, at the bottom |
| 4 | B2 | metal2 | resistor B's second end, as A2 |
| 5 | value of `body` | metal1 | the ring's left side, which no port strap crosses |

A port strap's box is the strap over the ring: 0.32 um wide, from y = -ring
to 0 at the bottom, from the ring's inner top edge to its outer one at the
top. `bbox` is the ring's outer box, and for res_generic_pd the n-well's,
0.18 um (difftap.10) beyond it. The boxes are returned rounded to the 5 nm
grid, written without trailing zeros.

The SPICE view holds one line a unit, in the form that Magic's extraction
gives the kit's device (poly: `l` only, the width being in the device's
name; diffusion: `w` and `l`): `XA1` .. `XAn` and `XB1` .. `XBn` in
series through nodes `A_1` .. `A_{n-1}` and `B_1` .. `B_{n-1}`, the third
pin on the body net, and dummies `XD1` .. with all three pins on it.

### Kit-generator quirks

- The generator centres the unit on its origin (the 10 nm grid above).
- Its outline, from the generator's origin, is half the width plus xo
  across and half the body plus yo along, the body being l + dl long:
  poly xo 0, dl -0.16, yo 2.16 (the head, the poly contact, 2.16 um beyond
  the body, which the generator draws 0.08 um short at each end);
  diffusion xo 0.02, dl 0, yo 0.515 (the head's local interconnect, 0.02
  um beside and 0.515 um beyond the diffusion). These are read from the
  kit's generator (`res_device` and the `*_draw` procs of the kit's Magic
  Tcl) and checked against the drawn outline on every call; a mismatch is
  an error (`the kit's generator drew DEV over ... not ...`).
- Its unit cell of res_generic_pd holds no n-well. Magic reading the GDS
  back took such a unit for a p-tap and flagged every unit (a scratch read
  of res_bgr_r3 drawn with instances); so the units are flattened, and the
  n-well and p+ diffusion lie in one cell.
- It names a unit's cell after its parameters and hands back one drawn
  before in the same Magic run. Loaded and checked since, such a cell has
  come back with an n-well 0.18 um round the unit, which the outline check
  stops on (a scratch run that built one res_generic_pd array, ran DRC on
  it and built it again). Each call of res_array deletes the unit cells
  that res_array drew earlier in the run and draws every unit afresh; a
  unit cell that res_array did not draw (the designer's own) is kept.

### Tap distance (LU.3) and the n-tap strips

The kit's LU.3 holds every point of p+ diffusion within 15 um of an n-tap;
the kit's Magic deck names it "P-diff distance to N-tap must be < 15.0um"
and checks it only under the chip's top-level marker, so a cell can pass
its own DRC and break the rule at the chip. The project's latch-up test
(`tests/latchup.test`, cases latchup-CELL) reads it from the .mag. The poly
devices hold no diffusion here (their ring is p+ tap), so this concerns
res_generic_pd alone.

res_array draws to 14 um, 1 um inside LU.3, since the kit's deck grows the
n-tap's contacts, not its diffusion, and the contacts stand licon.5c to
licon.7 inside it.

Every tap of the cell runs the ring's whole inner width or height, so a
point of diffusion lies from the nearest tap at the lesser of its distance
across the row (to a side of the ring or a strip) and its distance along it
(to the ring's bottom or top). Along, the middle of a unit lies ih / 2
away, ih = l + 1.03 um (body and heads) + 2 x 1.84 um (the track zone at
each end). A row needs strips only where ih / 2 is over 14 um, that is for
l over about 23.3 um; then the distance across alone decides.

A strip is n-tap diffusion, one contact (licon) along it and local
interconnect over it, the ring's whole inner height, merging with the
ring's tap and local interconnect at bottom and top, so on the body net
through the ring and in the n-well that fills it. Its contact stops
licon.7 short of the ring's inner edge. It is licon.1 + 2 x licon.5c = 0.29
um wide and stands difftap.3 (0.27 um) from the units' diffusion, so 0.25
um from their heads' local interconnect (li.3, 0.17 um). The bodies on
either side stand 0.27 + 0.29 + 0.27 = 0.83 um apart instead of rdp.gap
(0.28 um): the row grows by g = 0.55 um a strip. A strip has no mcon and
no metal1: it carries only the n-well's leakage, which its local
interconnect takes to the ring at both ends, and what crosses it is the
metal2 tracks of the links and, for a strip among the dummies, the
dummies' metal1 straps.

Where the strips stand, and how they keep the centroids. A strip may stand
only at a boundary with as many units of A as of B to its left: every
second boundary of the pattern (ABAB and ABBA alike hold one A and one B in
each pair), and any boundary among the dummies or between them and the
pattern. With a units of each to its left, a strip moves the n - a units
of A and the n - a of B on its right by g, so both centroids move by
g (n - a) / n and their distance stays what it was. The strips stand
mirrored about the row's centre, so the row stays symmetric: ABAB's A and B
lie step/2 either side of the centre (step = w + rdp.gap), ABBA's both on
it for an even number of units and step/(2n) either side for an odd one, as
without strips. An odd number of strips puts one at the centre, after n
units of the pattern: allowed only for even n, so for odd n the count rises
by one. For k strips, the left half's k / 2 stand at the allowed boundaries
nearest cnt x j / (k + 1), j = 1 .. k / 2 (cnt units in the row), mirrored
into the right half, and an odd k adds the centre; k rises from 0 until no
unit lies more than 14 um across from a tap, so the count is the fewest
that this placement allows. If no count does, the call is refused.

res_bgr_r3 (66 units of w 0.42 um, l 74 um): without strips the ring is
46.50 um wide inside and the farthest diffusion lies 23.11 um from a tap
across (39.36 um along). One strip at the centre, after the 32nd unit of
the pattern (16 A, 16 B), makes it 47.05 um wide inside, 48.01 x 79.67 um
over the ring (48.37 x 80.03 um over the n-well), and the farthest
diffusion 11.68 um from a tap (the latch-up test's lu::check, 0.25 um
sampling, on the .mag of make primitives).

### The DC solution of res_generic_pd (hazard)

Through the kit's full res_generic_pd subcircuit on the combined models
(`libs.tech/combined/sky130.lib.spice`), ngspice 45 gives no sound DC
solution in a long chain: the parasitic pd2nw diodes carry rs = 900e-12
Ohm. In the resistance run below, the 32-unit chain of res_bgr_r3 read
170.7 and 87.4 kOhm (SPARSE) or 102.7 kOhm (KLU) with the kit's
subcircuit; a chain with plain diodes in their place read 1.1008 MOhm, and
the older models (`libs.tech/ngspice/sky130.lib.spice`) read 1.097 MOhm
with either solver. A bench through res_generic_pd on the combined models
is not to be trusted; the 1.100 MOhm of res_bgr_r3 below is read from a
chain of 32 bodies of the kit's rpdiff model alone. The run
`benches/study/pd_dc.sp` in `doc/design_review.rst` shows the same break
on one 1 x 5500 um device.

### Resistance

One ngspice 45 run on the cells' SPICE views: one thread, the kit's models
(`.lib libs.tech/combined/sky130.lib.spice tt`, as signoff's benches load
them), `.option temp=27`, 100 nA forced into A1 and into B1 with A2 and B2
at 0 V, poly bodies at 0 V, the n-well at 1.8 V.

| cell | resistance, each of A and B |
|---|---|
| res_xhigh_min | 3.549 kOhm (1 unit of res_xhigh_po_0p35, l 0.51) |
| res_bgr_r1 | 540.8 kOhm (4 units of res_xhigh_po_0p35, l 18.36; one unit of l 20 um reads 147.3 kOhm: 7.37 kOhm/um with its heads) |
| res_high_odd | 11.99 kOhm (3 units of res_high_po_0p69, l 7.37) |
| res_bgr_r3 | 1.100 MOhm (32 units of res_generic_pd, w 0.42, l 74): the body model alone (the hazard above) |

The older models (`.lib libs.tech/ngspice/sky130.lib.spice`) read
res_xhigh_po_0p35 some 22 % lower (422.0 kOhm for res_bgr_r1).

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | figure |
|---|---|---|---|---|
| res_xhigh_min | res_xhigh_po_0p35, l 0.51, 1 unit each, ABAB, 1 dummy a side, VSS | 4.48 x 9.03 | 43.89 | 3.549 kOhm each |
| res_bgr_r1 | res_xhigh_po_0p35, l 18.36, 4 units each, ABBA, 1 dummy a side, VSS: the bandgap's R1 | 9.46 x 26.88 | 263.4 | 540.8 kOhm each |
| res_bgr_r3 | res_generic_pd, w 0.42, l 74, 32 units each, ABAB, 1 dummy a side, n-well on VDD, ring 0.48, one n-tap strip: the bandgap's R3 | 48.37 x 80.03 | 3871.1 | 1.100 MOhm each (body model alone) |
| res_high_odd | res_high_po_0p69, l 7.37, 3 units each, ABBA, two dummies a side, ring 0.41, GND | 13.00 x 16.03 | 215.7 | 11.99 kOhm each |

## Sources of the figures

- size: the LEF's SIZE; area: the layout area that signoff's lvs reports
  (CELL.area_um2). Both from `signoff run signoff/primitives.toml` on
  commit e5645f6, 2026-12-25.
- pnp_ratio: the bench pnp on the extracted array, 54.556 to 54.647 mV
  over tt, ss, ff, from the CI run of commit ba5ffb1; `signoff sim
  signoff/primitives.toml pnp` at each corner read 54.605 mV (tt), 54.647
  mV (ss), 54.556 mV (ff).
- resistance: the one ngspice 45 run described under res_array,
  Resistance.
- lvs device and port counts of pnp_w0p68_n8_nogr and pnp_w3p40_n4_d2: the
  signoff run on commit e5645f6.

Verdict of the signoff run on e5645f6: SIGNOFF OPEN. drc, pex, lef,
rebuilt and spec pass on all 12 cells; lvs passes on the nine PNP and
resistor cells and stops on the three guard rings, whose schematics hold
no device (the 'tool:' row primitives:lvs:gr_* of `signoff/pending`;
`tests/rings.test` stands in).

The bandgap's cells of the sweep together: 1214.4 + 263.4 + 3871.1 = 5348.9
um2 (areas of that run), against the stretch row area of 50,000 um2 for
the whole bandgap.

## Known limits

- res_bgr_r3 through the kit's full res_generic_pd subcircuit on the
  combined models gives no sound DC solution in a long chain (its
  parasitic diodes): its 1.100 MOhm is from the body model alone. The
  sizing of the bandgap may not rest on a megohm of res_generic_pd while
  that holds (the pending row brief:bandgap:sizing; the run
  `benches/study/pd_dc.sp` in `doc/design_review.rst`).
- R1 here is res_xhigh_po, whose body ngspice simulates with no
  temperature coefficient; the sizing chooses R1's material (the same
  pending row; case 1 of `doc/design_review.rst`).
- signoff's lvs compares the resistors as two-pin devices; the third pin
  of every unit is held to the body net by `tests/body.test`.
