# DORIC primitives: reference manual

DORIC is a Magic Tcl library of SKY130 layout primitives for matched
structures: guard rings, common-centroid PNP arrays, resistor arrays,
differential pairs, current-mirror arrays and MiM capacitor arrays. It
draws for one kit, sky130A under `$PDK_ROOT`. The design that all
primitives share is given first. Each primitive then has a section, which
ends with its cells of the sweep. These cells are the fixed parameter sets
of `sweeps/primitives.tcl`, at least three for each primitive (the
smallest legal, a typical one, and a large or odd one), among them the
cells of the bandgap. Each is built by `make primitives` and judged by
`signoff run signoff/primitives.toml`.

## Design

### Calling a primitive

Each primitive is one Tcl proc of package `doric` (version 0.1). It is run
in Magic with the sky130A technology loaded, in batch as `magic -dnull
-noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. A
call takes this form:

```tcl
lappend auto_path doric
package require doric
doric::NAME CELL PARAMS
```

NAME is `guard_ring`, `pnp_array`, `res_array`, `diff_pair`,
`mirror_array` or `mim_array`. CELL is the name of the cell to draw, a letter followed by letters, digits and underscores. A cell
of that name already in Magic is deleted and drawn afresh. PARAMS is a Tcl
dict of the keys of the primitive, for example:

```tcl
doric::pnp_array pnp_w3p40_n8 {device W3p40L3p40 ratio 8}
```

### What a call writes

One call writes four views of CELL under the folder `$doric::build`. The
folder is `build` by default, and a relative path is taken from the working
folder of Magic.

| view | file | how |
|---|---|---|
| layout | `build/mag/CELL.mag` | Magic's save |
| layout | `build/gds/CELL.gds` | Magic's gds write |
| SPICE | `build/spice/CELL.spice` | a `.subckt` written from the parameters and not extracted, so that LVS compares the layout against what was asked for |
| LEF | `build/lef/CELL.lef` | Magic's `lef write` |

The SPICE view and the LEF view hold the same port order. Magic orders the
PIN statements of the LEF by port index, and each primitive numbers its
ports in the order of its subcircuit. A LEF whose pins come in another
order is an error. The first line of both views names the writer and the
cell. In the SPICE view it reads `* CELL: written by doric (make
primitives); ABOUT`, and in the LEF `# CELL: ...`, where ABOUT says what
the cell is.

### What a call returns

A call returns a dict that maps each port name to its box `{x0 y0 x1 y1}`
in um. The key `bbox` maps to the outline of the cell, and the section of
each primitive says what the outline covers.

### Parameter checking

Each key and value is checked before anything is drawn. A refused call
raises a Tcl error whose message names the primitive and the key (most
read `doric::PRIM: key KEY is ...`), and nothing is written. These are
refused:

- PARAMS that is not a dict
- an unknown key (the message lists the known keys), or a missing required
  key
- an enum value that is not listed
- an int that is not a whole number or lies out of range
- a length (um) that is not a plain decimal, lies out of range or is off
  the 5 nm grid (`nan` and `inf` are refused)
- a word that is not one word
- a net that is not a letter followed by letters, digits and underscores
- a list of whole numbers (mirror_array's ratios, mim_array's caps) that is no Tcl list, holds too few or too
  many values, or holds a value that is not a whole number or lies out of
  range
- a value that breaks a limit tying one key to another (given with the
  parameters of each primitive)
- a key `kit` other than `sky130A`, or Magic with another technology
  loaded.

A write that fails part way removes the views already written, and no
partial set of views is left. The error then reads `doric: writing the
views of CELL failed: ...`.

### Units and grid

All lengths are in um on the 5 nm grid. Magic's internal unit in sky130A is
5 nm (magscale 1 2), which makes one grid step one internal unit. Design-rule
numbers come from `doric/rules.tcl`. They are keyed by the rule names of
the kit (SkyWater SKY130 design rules, periphery section) and read with
`doric::rule NAME`. An unknown name is an error. Names ending in `.magic`
are the smallest contact areas that Magic's sky130A technology accepts,
since Magic draws a contact as its cut plus the metal enclosure.
`xhrpoly.gap` (0.48 um) and `rdp.gap` (0.28 um) are not rules of the kit.
They are the body-to-body gap that the kit's device generator
(`magic::gencell`, nx 2) leaves between two resistors of one kind.

### Conventions

- Ports are labels on metal in the top cell itself. The shape under each
  label is drawn with it, and no label rests on the metal of a subcell. Each
  port has class inout and use signal.
- Dummy units have all their terminals on one net (VSS for a PNP array, the
  body net for a resistor array, a differential pair or a mirror array,
  BOT for a MiM array). The SPICE view lists them with all pins on that
  net, and signoff's LVS matches them with the active units (pnp_w3p40_n8:
  25 devices, 16 of them dummies, in the signoff run on commit e5645f6).
  signoff's LVS drops shorted capacitors from both netlists, and the
  dummies of a MiM array are counted by `tests/mim.test` instead (see
  mim_array, Notes).
- The upper metal of each contact is grown on all sides (for via1 and via2
  the lower metal too), so that the one-direction enclosure rules hold in
  all directions.

## guard_ring

guard_ring draws a closed tap ring on one net, with tap diffusion,
contacts, local interconnect and metal1 on all four sides. `ptap` is p+ tap
on the substrate, and `ntap` is n+ tap in an n-well. The inner clear area
runs from (0, 0) to (width, height), and the ring lies outside it. The
bottom and top sides run the full width. The left and right sides fit
between them, and their contacts are held ct.2 clear of the contacts of the
corners. For ntap the n-well reaches difftap.10 (0.18 um) beyond the tap.
With `well ring` the well follows the ring and leaves a hole inside. With
`well fill` it covers the ring and the whole inside.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| kind | ptap, ntap | | required | p+ tap on the substrate (ptap) or n+ tap in an n-well (ntap) |
| width | 0.27 to 2000 um | 5 nm | required | inner width |
| height | 0.27 to 2000 um | 5 nm | required | inner height |
| ring | 0.29 to 10 um, and 0.48 um at least for ntap (nwell.1, 0.84 - 2 x 0.18) | 5 nm | required | width of the tap diffusion of the ring |
| net | net name | | required | the net the ring ties, and the one port of the cell |
| well | ring, fill | | ring | For ntap, an n-well ring or a well that fills the inside. A ptap ring has no well of its own and takes only ring. |
| kit | sky130A | | sky130A | |

Limits between keys:
- width x height >= 0.14 um2 (m1.7), since the metal1 of the ring holds the
  inner area as a hole.
- For ntap with `well ring`, width and height >= 1.63 um each (nwell.2a,
  1.27 + 2 x 0.18), for the hole in the n-well.

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | value of `net` | metal1 | the bottom side of the ring, `{-ring -ring width+ring 0}` |

`bbox` is the outer box of the ring, `{-ring -ring width+ring
height+ring}`.

### Notes

- The SPICE view is a `.subckt` with the one port and no device. signoff's
  lvs stops on a schematic that holds no device and does not judge the
  guard rings. This is the 'tool:' row `primitives:lvs:gr_*` of
  `signoff/pending`, and `tests/rings.test` stands in for it. The test
  extracts each guard ring of the sweep in Magic and finds its one port net
  and no device. It also finds tap, local interconnect and metal1 unbroken
  along all four sides.
- For ntap the n-well reaches 0.18 um beyond `bbox`, and the SIZE of the
  LEF includes it (for gr_ntap_typ, 4.00 + 2 x 0.48 + 2 x 0.18 = 5.32 um).

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | figure |
|---|---|---|---|---|
| gr_ptap_min | ptap, inner 0.27 x 0.52, ring 0.29, VSS | 0.85 x 1.10 | 1.485 | |
| gr_ntap_typ | ntap, well ring, inner 4.00 x 3.00, ring 0.48, VDD | 5.32 x 4.32 | 22.98 | |
| gr_ptap_odd | ptap, inner 12.35 x 1.005, ring 0.41, GND | 13.17 x 1.825 | 27.85 | |

The sources of the figures are given at the end of this manual.

## pnp_array

pnp_array draws a common-centroid 1:N array of the kit's vertical PNP,
`sky130_fd_pr__pnp_05v5_W0p68L0p68` or `sky130_fd_pr__pnp_05v5_W3p40L3p40`.
Q1 (one unit) is set against Q2 (N units in parallel), with rings of dummy
units and a p-tap guard ring.

The core is a square grid of 3 x 3 units for N = 8, of 3 x 3 units with
dummies in its corners for N = 4, and of 5 x 5 units for N = 24. Q1 is
placed in the centre and Q2 around it. Both devices then have their
centroid at the centre of the array, and any linear gradient moves their
mean VEB alike. The core is wrapped in `dummy_rings` rings of dummy units.
The grid is then (3 + 2 x dummy_rings) units on a side, or (5 + 2 x
dummy_rings) for N = 24.

Each unit is the kit's fixed-layout device, placed by Magic's device
generator (`magic::gencell`) as an instance `u_R_C`. Unit (r, c) has its
lower left corner at (c x step, r x step), with row 0 at the bottom. The
collector of a unit (a p-tap ring on local interconnect) and its base (an
n-tap ring on local interconnect) abut the rings of the neighbours at the
kit's step. The collector rings of the whole array thus merge into one
mesh. DORIC adds the following:

- A local-interconnect bridge runs from the base ring of each unit to its
  collector ring, on the left side of the unit, so that all bases are on
  VSS.
- In a dummy, a second bridge runs from the base ring to the emitter.
  Emitter and base then sit on the net of the collector.
- From each active emitter, a metal1 stub (0.40 um) runs into the channel
  to the right of its column and ends in a via1. A metal2 track (0.40 um)
  rises from there through the array to a metal3 bus (0.60 um) above
  everything, one bus for each port. E2 lies 0.60 um above the top and E1
  0.60 um above E2, and both run across the width of the cell.
- With `guard_ring ptap`, a p-tap guard ring (as the guard_ring section
  describes it) is placed 0.30 um (difftap.3 + 0.03) clear of the outer
  collector rings of the array. Local-interconnect bridges join the two at
  each outer unit on all four sides, and the VSS port lies on the metal1 of
  the guard ring.
- With `guard_ring none`, VSS is a local-interconnect and metal1 strip,
  0.40 um tall, over the bottom collector ring of the array, tied down by
  mcon.

The units of the kit, as read from its cells, are given below in um from
the lower left corner of the cell.

| device | cell side | step (side less 0.13 a side) | emitter's metal1 pad, x |
|---|---|---|---|
| W0p68L0p68 | 3.98 | 3.72 | 1.575 to 2.405 |
| W3p40L3p40 | 6.70 | 6.44 | 1.825 to 4.875 |

In both devices, measured from the edge of the cell, the inner edge of the
collector ring lies at 0.635, the base ring spans 0.945 to 1.305, and the
local interconnect of the emitter starts at 1.615.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| device | W0p68L0p68, W3p40L3p40 | | required | the unit, named by the side of its emitter |
| ratio | 4, 8, 24 | | required | N, the units of Q2 against the one unit of Q1 |
| pattern | centre | | centre | Q1 in the middle of the core, Q2 around it |
| dummy_rings | 1 to 2 | whole | 1 | rings of dummy units around the core |
| guard_ring | ptap, none | | ptap | ptap draws a p-tap ring on VSS around the whole array |
| ring | 0.29 to 10 um | 5 nm | 0.34 | the width of the guard ring (not used with guard_ring none) |
| kit | sky130A | | sky130A | |

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | E1 | metal3 | the emitter of Q1, on the upper bus across the cell |
| 2 | E2 | metal3 | the N emitters of Q2, on the bus below E1 |
| 3 | VSS | metal1 | The collector, which is the substrate, with all bases tied to it. The port lies on the bottom side of the guard ring, or with guard_ring none on the strip over the bottom collector ring. |

The SPICE view lists each unit as `X... C B E MODEL`, in grid order from
the bottom row. Q1 is `XQ1 VSS VSS E1`, the units of Q2 are `XQ2_1` ..
`XQ2_N` on `VSS VSS E2`, and the dummies `XD1` .. are on `VSS VSS VSS`.

`bbox` is `{left left right top}`. Here left and right are the outer left
and right edges of the guard ring, and top is the top of the E1 bus. With
guard_ring none, left and right are the collector edge of the array,
0.13 um inside the edge of the kit's cells.

### Notes

- With a ptap ring, the cell is g x step + 0.60 + 2 x ring wide, for g
  units on a side. The buses make it 2.40 um taller than wide.
- The bench pnp (`benches/primitives/pnp.sp`) drives 100 nA into each
  emitter port of the extracted pnp_w3p40_n8 at 27 C and reads VEB(1x) -
  VEB(8x), the locked row pnp_ratio (53.5 to 55.7 mV).

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | figure |
|---|---|---|---|---|
| pnp_w0p68_n4 | W0p68L0p68, ratio 4, one dummy ring, ptap ring 0.34 | 19.88 x 22.28 | 451.0 | |
| pnp_w3p40_n8 | W3p40L3p40, ratio 8, one dummy ring, ptap ring 0.34 (the bandgap's array) | 33.48 x 35.88 | 1214.4 | pnp_ratio 54.556 to 54.647 mV over tt, ss, ff (row 53.5 to 55.7 mV) |
| pnp_w0p68_n24 | W0p68L0p68, ratio 24, two dummy rings, ptap ring 0.515 | 35.11 x 37.51 | 1330.8 | |
| pnp_w0p68_n8_nogr | W0p68L0p68, ratio 8, one dummy ring, guard_ring none | 18.86 x 21.13 | 398.5 | lvs matches 25 devices and 3 ports |
| pnp_w3p40_n4_d2 | W3p40L3p40, ratio 4, two dummy rings, ptap ring 0.34 | 46.36 x 48.76 | 2278.5 | lvs matches 49 devices and 3 ports |

The pnp_ratio of pnp_w3p40_n8 reads 54.605 mV at tt, 54.647 mV at ss and
54.556 mV at ff, all at 27 C, in the signoff run given under Sources of the
figures.

## res_array

res_array draws two matched resistors A and B of the kit's precision
resistors. Each is made of `units` equal units in series. The units are
interdigitated along one row, with dummy units at both ends and a guard
ring around them.

Each unit is the kit's device, drawn by Magic's device generator
(`magic::gencell`, nx 1, m 1, guard 0), so its body, heads, contacts and
metal1 pads are those of the kit. Each unit is then flattened into the
cell, and the .mag needs no other file. The units stand upright (the body
along y), side by side at the step of the generator. The step is the
device width plus xhrpoly.gap (0.48 um) for poly, or plus rdp.gap (0.28 um)
for diffusion, except where an n-tap strip of res_generic_pd stands between
two units (see Tap distance, below). The row holds the dummies, then the
pattern, then the dummies again. Unit k of a resistor runs up for odd k and
down for even k. The links therefore alternate between the top and the
bottom of the row. DORIC adds the following:

- A metal1 stub runs outwards from each active head, past the end of the
  row.
- Two metal2 tracks run along each end of the row, the track of A nearer
  the heads and the track of B beyond it. A via1 joins a stub to the track
  of its own resistor, and each link is one segment of track. The links of
  A and of B therefore do not cross.
- In a third row, beyond both tracks, the stubs of the ports rise to metal2
  and cross the guard ring, so no port crosses a track.
- A metal1 strap runs over the heads of the dummies at each end of the row,
  at the bottom and at the top, into the metal1 of the guard ring. Both
  ends of each dummy are then on the body net.
- The guard ring (as `guard_ring` draws it) stands poly.9 (0.48 um) clear
  of a poly unit and difftap.3 (0.27 um) clear of a diffusion unit. It is a
  p-tap ring for poly, and for res_generic_pd an n-tap ring whose n-well
  fills it.
- For res_generic_pd with long units, n-tap strips cross the row (see Tap
  distance, below).

Stubs, tracks and vias are 0.32 um wide, with 0.20 um between rows of
metal2. The last row keeps m1.3b (0.28 um) from the metal1 of the ring,
which is over 3 um wide for a ring over 3 um. The zone of tracks at each
end of the row is 1.84 um.

Along the row, ABAB places the centroid of B one unit step to the right of
that of A. ABBA places the two centroids together for an even number of
units and 1/units step apart for an odd one. The n-tap strips leave these
distances unchanged (see Tap distance, below).

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| device | res_xhigh_po_W and res_high_po_W (W one of 0p35, 0p69, 1p41, 2p85, 5p73), res_generic_pd | | required | p+ poly of fixed width (0.35, 0.69, 1.41, 2.85, 5.73 um), or p+ diffusion in an n-well |
| w | 0.35 to 10 um, and 0.42 um at least for res_generic_pd | 10 nm | 0.42 | Unit width, for res_generic_pd only. A poly device has its width in its name, and another w is refused (leave w out). |
| l | 0.51 to 100 um. Poly needs 0.51 um at least, res_generic_pd 2.10 um at least. | 10 nm | required | unit length |
| units | 1 to 32 | whole | required | units of each resistor |
| pattern | ABAB, ABBA | | ABAB | ABAB alternates. ABBA mirrors pairs and needs two units at least. |
| dummies | 1 to 4 | whole | 1 | dummy units at each end of the row |
| body | net name, not A1, A2, B1, B2, A_n, B_n (in any case) nor bbox | | required | The body net, which is also the name of the fifth port. It ties the guard ring, the third pin of each unit, both ends of each dummy and, for res_generic_pd, the n-well under the whole array. |
| ring | 0.29 to 10 um, and 0.48 um at least for res_generic_pd (nwell.1) | 5 nm | 0.34 | the width of the guard ring |
| kit | sky130A | | sky130A | |

w and l are on the 10 nm grid because the kit's generator centres the unit
on its origin. A width or a body of an odd number of 5 nm steps would be
drawn 5 nm larger. The poly minimum of l is 0.51 um because the generator
draws the body 0.16 um shorter and poly.1a requires 0.35 um of it. The
minimum of 2.10 um for res_generic_pd is that of the generator. `body` may
not be a net of the resistors themselves, and the names are compared in
any case, since SPICE reads names in any case. Nor may `body` be `bbox`,
the key of the returned outline.

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | A1 | metal2 | the first end of resistor A, a strap across the bottom of the ring, labelled over the ring |
| 2 | A2 | metal2 | the second end of resistor A, at the bottom for an even number of units and at the top for an odd one |
| 3 | B1 | metal2 | the first end of resistor B, at the bottom |
| 4 | B2 | metal2 | the second end of resistor B, placed as A2 |
| 5 | value of `body` | metal1 | the left side of the ring, which no port strap crosses |

The box of a port is the part of its strap over the ring. It is 0.32 um
wide and runs from y = -ring to 0 at the bottom, or from the inner top edge
of the ring to its outer top edge at the top. `bbox` is the outer box of
the ring, or for res_generic_pd the outer box of the n-well, 0.18 um
(difftap.10) beyond the ring. The boxes are returned rounded to the 5 nm
grid and written without trailing zeros.

The SPICE view holds one line for each unit, in the form that Magic's
extraction gives the kit's device. A poly unit carries `l` only, since its
width is in the device name, and a diffusion unit carries `w` and `l`.
`XA1` .. `XAn` and `XB1` .. `XBn` run in series through the nodes `A_1` ..
`A_{n-1}` and `B_1` .. `B_{n-1}`, with the third pin on the body net. The
dummies `XD1` .. have all three pins on the body net.

### Kit-generator quirks

- The generator centres the unit on its origin, hence the 10 nm grid
  above.
- Measured from the origin of the generator, the outline of a unit extends
  half the width plus xo across and half the body plus yo along, where the
  body is l + dl long. For poly, xo is 0, dl is -0.16 and yo is 2.16. The
  head, which holds the poly contact, reaches 2.16 um beyond the body, and
  the generator draws the body 0.08 um short at each end. For diffusion, xo
  is 0.02, dl is 0 and yo is 0.515. There the local interconnect of the
  head lies 0.02 um beside and 0.515 um beyond the diffusion. These values
  are read from the kit's generator (`res_device` and the `*_draw` procs of
  the kit's Magic Tcl) and checked against the drawn outline on each call.
  A mismatch is an error (`the kit's generator drew DEV over ... not
  ...`).
- The unit cell of res_generic_pd that the generator draws holds no n-well.
  When Magic read the GDS back, it took such a unit for a p-tap and flagged
  all units (a scratch read of res_bgr_r3 drawn with instances). The units
  are therefore flattened, and the n-well and the p+ diffusion lie in one
  cell.
- The generator names the cell of a unit after its parameters and hands
  back a cell drawn earlier in the same Magic run. Once loaded and checked,
  such a cell has come back with an n-well 0.18 um round the unit, on which
  the outline check stops (a scratch run that built one res_generic_pd
  array, ran DRC on it and built it again). Each call of res_array
  therefore deletes the unit cells that res_array drew earlier in the run
  and draws all units afresh. A unit cell that res_array did not draw, such
  as one drawn by the designer, is kept.

### Tap distance (LU.3) and the n-tap strips

The kit's rule LU.3 requires each point of p+ diffusion to lie within 15 um
of an n-tap. The kit's Magic deck names it "P-diff distance to N-tap must
be < 15.0um" and checks it only under the top-level marker of the chip, so
a cell can pass its own DRC and break the rule at the chip. The project's
latch-up test (`tests/latchup.test`, cases latchup-CELL) reads the distance
from the .mag. The poly devices hold no diffusion here (their ring is p+
tap), and the rule concerns res_generic_pd alone. On the .mag of make
primitives, lu::check finds no n+ or p+ diffusion in res_xhigh_min,
res_bgr_r1 and res_high_odd, so LU.2 and LU.3 have nothing to measure there
at any length of the row (res_bgr_r1 is 53.24 um tall).

res_array keeps the distance within 14 um, 1 um inside LU.3, since the
kit's deck grows the contacts of the n-tap and not its diffusion, and the
contacts stand licon.5c to licon.7 inside the diffusion.

Each tap of the cell runs the whole inner width or height of the ring. The
distance of a point of diffusion from the nearest tap is therefore the
lesser of its distance across the row (to a side of the ring or to a
strip) and its distance along the row (to the bottom or top of the ring).
Along the row, the middle of a unit lies ih / 2 from a tap, where ih = l +
1.03 um (body and heads) + 2 x 1.84 um (the track zone at each end). A row
needs strips only where ih / 2 is over 14 um, that is for l over about
23.3 um. The distance across the row then decides alone.

A strip is n-tap diffusion with one contact (licon) along it and local
interconnect over it, over the whole inner height of the ring. It merges
with the tap and the local interconnect of the ring at the bottom and the
top. It is therefore on the body net through the ring, and it lies in the
n-well that fills the ring. Its contact stops licon.7 short of the inner
edge of the ring. A strip is licon.1 + 2 x licon.5c = 0.29 um wide and
stands difftap.3 (0.27 um) from the diffusion of the units, which puts it
0.25 um from the local interconnect of their heads (li.3, 0.17 um). The
bodies on either side stand 0.27 + 0.29 + 0.27 = 0.83 um apart instead of
rdp.gap (0.28 um), and the row grows by g = 0.55 um for each strip. A strip
has no mcon and no metal1. It carries only the leakage of the n-well, which
its local interconnect takes to the ring at both ends. The metal2 tracks of
the links cross it, and for a strip among the dummies, the metal1 straps
of the dummies cross it too.

A strip may stand only at a boundary with as many units of A as of B to its
left, and this keeps the centroids. Such boundaries are every second
boundary of the pattern (ABAB and ABBA alike hold one A and one B in each
pair) and any boundary among the dummies or between them and the pattern.
With a units of each resistor to its left, a strip moves the n - a units of
A and the n - a units of B on its right by g. Both centroids then move by
g (n - a) / n, and their distance stays what it was. The strips stand
mirrored about the centre of the row, so the row stays symmetric. As
without strips, A and B of ABAB lie step/2 either side of the centre (step
= w + rdp.gap). Those of ABBA both lie on the centre for an even number of
units and step/(2n) either side of it for an odd one. An odd number of
strips puts one at the centre, after n units of the pattern. This is
allowed only for even n, and for odd n the count rises by one. For k
strips, the k / 2 strips of the left half stand at the allowed boundaries
nearest cnt x j / (k + 1), j = 1 .. k / 2, where cnt is the number of units
in the row. They are mirrored into the right half, and an odd k adds the
centre. k rises from 0 until no unit lies more than 14 um across from a
tap. The count is thus the fewest that this placement allows. If no count
does, the call is refused.

res_bgr_r3 has 66 units of w 0.42 um and l 74 um. Without strips, the ring
is 46.50 um wide inside, and the farthest diffusion lies 23.11 um from a
tap across the row (39.36 um along it). One strip at the centre, after the
32nd unit of the pattern (16 A, 16 B), makes the ring 47.05 um wide inside.
The cell is then 48.01 x 79.67 um over the ring (48.37 x 80.03 um over the
n-well), and the farthest diffusion lies 11.68 um from a tap. This distance
was found by lu::check of the latch-up test, with 0.25 um sampling, on the
.mag of make primitives.

### The DC solution of res_generic_pd (hazard)

Through the kit's full res_generic_pd subcircuit on the combined models
(`libs.tech/combined/sky130.lib.spice`), ngspice 45 gives no sound DC
solution in a long chain. The parasitic pd2nw diodes, which carry the
card's rs = 900e-12 divided by an area in um2, are the cause. In the first
resistance run below, the 32-unit chain of res_bgr_r3 read 170.7 and 87.4
kOhm with the SPARSE solver, or 102.7 kOhm with KLU, through the kit's
subcircuit. A chain with plain diodes in their place read 1.1008 MOhm, and
the older models (`libs.tech/ngspice/sky130.lib.spice`) read 1.097 MOhm
with either solver.
The "Design review table", study run pd_dc.sp, shows the same break on one
1 x 5500 um device.

A bench that simulates res_generic_pd sets rs = 0 on both junction diode
models of each unit with ngspice's `altermod`. For an instance X3 at the
top level, the lines are `altermod x3.xd0:diodeint rs=0` and `altermod
x3.xd1:diodeint rs=0`. ngspice has no wildcard for altermod, so the bench
lists all units of the netlist it reads. The lines are lost at each
`reset`, and they are written again after one. With them, the run pd_dc.sp
reads 0.3367 V, the value that the body resistance of the device (1.0792
MOhm) gives (the "Design review table", study run pd_dc.sp). The junctions
are reverse-biased, so rs = 0 changes nothing else (DORIC architecture,
section 2).

The current that the broken solution loses passes no junction. The
junction current of each diode (`@d.PATH.xd0.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]`)
reads 1 to 2 pA with the lines and without them in the nested chain of the
tests at 27 C, most of it the 1e-12 S of gmin across the reverse bias (`tests/pd_rs0.test`, cases pd_rs0-3.1 and
pd_rs0-3.4). A check of the junction currents alone therefore passes a
broken solution, and the probe below reads the rs in effect of each diode
as well.

The resistance run below did not set rs = 0, and its 1.100 MOhm of
res_bgr_r3 is read from a chain of 32 bodies of the kit's rpdiff model
alone. The bench r3_string (below) measures the extracted cell through the
kit's full subcircuit with rs = 0 on every unit.

### The rs = 0 lines (pd_rs0)

`benches/pd_rs0.tcl` writes the lines. It is sourced by the benches, the
tests (in Magic's Tcl) and the study driver, and runs as a command:

    tclsh benches/pd_rs0.tcl -expect N [-path PATH] NETLIST...

The command prints the altermod lines of the units under PATH of the
netlists taken together, and exits 1 with a message on any error below.
`-expect` is required. The procedures of namespace pdrs0 are:

| procedure | returns | raises an error on |
|---|---|---|
| `units TEXT PATH ?FOLDER?` | the dotted lower-case paths of all instances of sky130_fd_pr__res_generic_pd under PATH, at any depth, with the includes of TEXT read as if it were a file in FOLDER | an empty text, a garbled one (a .subckt without .ends, an .ends without .subckt, an X line with no subcircuit name or a parameter before it, a node count unlike the ports or a unit with other than three nodes, an unclosed brace or quote, a continuation line with nothing before it or after an .include, a subcircuit holding itself, an instance name used twice in one subcircuit, a subcircuit used out of the reach of its nested definition, a nested .subckt named as the kit's device), an include that is missing, a folder, a cycle or relative with no FOLDER, an unset variable in its name, a missing library section, PATH not found, m or mult other than 1 on a unit or an instance above it, no unit |
| `file_units FILES PATH` | the same for netlist files taken together, each read from its own folder | as `units` |
| `lines UNITS` | two altermod lines a unit | an empty list, a path that is not dotted lower case, a unit listed twice |
| `check UNITS EXPECTED` | the count | a count other than EXPECTED (the message gives both) |
| `probe UNITS` | control lines that print, for each diode, its junction current and the rs of its model | as `lines` |
| `junction_max OUTPUT UNITS` | the largest junction current in the output, in A | a probe line missing or unparsed, a garbled number, a diode whose rs is not 0 |
| `judge IMAX` | IMAX | IMAX above `pdrs0::limit` (1e-9 A) |

PATH is an instance path from the top level, such as `xbg.xcore`, and the
empty path is the top level. TEXT is read as ngspice 45 reads it, in any
case and with '+' continuation lines:

- Comment lines start with '*', '$', '#' or '//'. A line is cut at ';' or
  '//', and at '$' after a blank, a tab or a comma, except inside quotes.
  Braces do not keep a '$' after a blank, and ngspice cuts there too.
- `.include` (any keyword that starts with `.inc`) reads its file in
  place, to any depth. A relative name is looked up first in the folder of
  the top file and then in that of the including file, and the first found
  is taken. A name may start with an environment variable (`$NAME/...`) or
  `~/`. `.lib FILE SECTION` reads that section only.
- A `.subckt` inside another is seen from its parent and from the
  subcircuits below it, and an X line takes the nearest definition of its
  name, outward to the top. A second definition of a name in one scope is
  passed over, as ngspice keeps the first.
- The subcircuit of an X line is its last word without '='. Instances of
  subcircuits that the netlist does not define are other devices of the kit
  and are passed over. Only the subcircuits that are used are read.
- A `.control` block is skipped, with the `.include` lines inside it.
  `.end` does not end the reading, as in ngspice.

These rules were found by running small decks through ngspice 45, and the
cases of `tests/pd_rs0.test` (8.1 to 10.3) hold them. The probe reads the
state of the circuit when it runs, so it is placed after the last analysis
(and after the last `reset`) of a deck.

The study decks that hold res_generic_pd mark the place of the lines with a
comment `* pd_rs0 lines N`, where N is their count of units, and the place
of the probe with `* pd_rs0 probe`. `benches/study/run.tcl` (`make study`)
writes the lines there, runs each deck, and fails on an ngspice error, a
count other than N or a failed junction check. A deck that holds
res_generic_pd and has no mark fails too, and so does a deck without marks
that pd_rs0 cannot read.

### The bench r3_string

The signoff bench r3_string (`benches/primitives/r3_string.tcl`, a
command bench of `signoff/primitives.toml`) instantiates the extracted
res_bgr_r3 with 0.7 V across A (A1 to an ammeter at A2), B1 and B2 at 0 V
and the n-well on VDD. It finds the units with pdrs0 and checks their count
against 2 x units + 2 x dummies of the sweep entry (66). It prints the
resistance of A (r_a_kohm), the hand value (r_hand_kohm), their departure
(r_departure_pct), the current lost between A1 and A2 (a_lost_na) and the
largest junction current (junction_max_a). It exits 1 on an ngspice error,
a failed junction check, or more than 1 nA lost between A1 and A2.

The hand value is units x rsh x l / weff. The card of rpdiff has rsh =
sw_rdp and dw = -sw_activecd - pfom_dw/2, and ngspice takes dw off both
edges, so weff = w + 2 sw_activecd + pfom_dw. The width term follows the
process corner of the transistors. The hand value holds nothing else, since
the kit's subcircuit and the extraction add no resistance at the heads,
contacts or wiring, and at 27 C the temperature coefficients of the card
add nothing (ngspice ignores its tref and takes tnom, 27 C).

| corner | rsh (ohm/sq) | weff (um) | hand (kOhm) | r_a_kohm | departure | a_lost_na | junction_max_a |
|---|---|---|---|---|---|---|---|
| tt | 197 | 0.424 | 1100.226 | 1100.140 | -0.0079 % | 0.0928 | 1.8e-12 |
| ss (res high) | 228 | 0.469 | 1151.181 | 1151.086 | -0.0082 % | 0.0928 | 1.8e-12 |
| ff (res low) | 166 | 0.379 | 1037.172 | 1037.094 | -0.0074 % | 0.0928 | 1.8e-12 |

The row r3_string of `signoff/primitives.toml` holds the departure within
-5 to 5 % at each corner. The figures come from `signoff run
signoff/primitives.toml` on commit 77cad0e, where the row is met. A run of
a copy of the bench at ff that wrote no altermod lines read -220.3 kOhm and
lost 4.67 uA between A1 and A2, and it stopped on the rs of the first
unit.

### Resistance

The resistances below come from ngspice 45 runs on the SPICE views of the
cells. The runs used one thread (`set num_threads=1`), the kit's models
(`.lib libs.tech/combined/sky130.lib.spice tt`, as signoff's benches load
them) and `.option temp=27`. They forced 100 nA into A1 and into B1, with
A2 and B2 at 0 V, the poly bodies at 0 V and the n-well at 1.8 V, and read
the resistance as V(A1) / 100 nA and V(B1) / 100 nA from an `op`. A first
run took all four cells. A second run took the three poly cells together on
the views of commit b10dc45, where res_bgr_r1 was made of res_high_po_0p35
with l 66.88 um. A third run took res_bgr_r1 alone on the view of commit
a2c10eb, with R1 as `blocks/bandgap/sizes.tcl` sets it. The figures of
res_xhigh_min and res_high_odd below are those of the second run, that of
res_bgr_r1 is from the third, and that of res_bgr_r3 is from the first.

| cell | resistance, each of A and B |
|---|---|
| res_xhigh_min | 3.549 kOhm (1 unit of res_xhigh_po_0p35, l 0.51) |
| res_bgr_r1 | 363.66 kOhm (8 units of res_high_po_0p35, l 44.72) |
| res_high_odd | 11.99 kOhm (3 units of res_high_po_0p69, l 7.37) |
| res_bgr_r3 | 1.100 MOhm (32 units of res_generic_pd, w 0.42, l 74), from the body model alone (see the hazard above). The bench r3_string reads 1100.1 kOhm for A on the extracted cell with rs = 0. |

One unit of res_high_po_0p35 read 20.86 kOhm at l 20 um and 60.66 kOhm at
l 60 um in a run under the same conditions, which is 994.9 Ohm/um and
0.963 kOhm at l = 0 (heads and the model's length offset). The sizing
(`doc/sizing.md`) finds the same line and takes l 44.72 um on the 10 nm
grid for 363.66 kOhm in eight units. On the 66.88 um cell of b10dc45,
Magic's extraction of the GDS and the netlist of signoff's pex each read
the same resistance as the view (540.0 kOhm).

The third pin of res_high_po holds only the poly-to-substrate capacitance
of the kit's model and takes no part in its DC resistance. res_bgr_r1 read
363.66 kOhm with the body at 0 V and at -1.8 V in the third run, where
res_xhigh_min moved
from 3.549 to 3.546 kOhm through the substrate term of res_xhigh_po. The
third pin is tied to the ring all the same, and `tests/body.test` holds it
to the body net.

ngspice applies the temperature coefficient of the res_high_po card to the
body. In the third run res_bgr_r1 read 353.45 kOhm at -40 C and 375.66 kOhm
at 85 C (`option temp` set before each `op`, every 5 C), a least-squares
slope of +4.88e-4 /K of R(27 C).
The heads carry no coefficient in the card.

The older models (`.lib libs.tech/ngspice/sky130.lib.spice`) read the poly
cells differently in the second run. The 66.88 um res_bgr_r1 read
600.3 kOhm (11.2 % higher), res_high_odd 12.13 kOhm and res_xhigh_min
3.502 kOhm.

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | figure |
|---|---|---|---|---|
| res_xhigh_min | res_xhigh_po_0p35, l 0.51, 1 unit each, ABAB, 1 dummy a side, VSS | 4.48 x 9.03 | 43.89 | 3.549 kOhm each |
| res_bgr_r1 | res_high_po_0p35, l 44.72, 8 units each, ABBA, 1 dummy a side, VSS (the bandgap's R1, from `blocks/bandgap/sizes.tcl`) | 16.10 x 53.24 | 874.56 | 363.66 kOhm each |
| res_bgr_r3 | res_generic_pd, w 0.42, l 74, 32 units each, ABAB, 1 dummy a side, n-well on VDD, ring 0.48, one n-tap strip (the bandgap's R3) | 48.37 x 80.03 | 3871.1 | 1.100 MOhm each (A 1100.1 kOhm in r3_string) |
| res_high_odd | res_high_po_0p69, l 7.37, 3 units each, ABBA, two dummies a side, ring 0.41, GND | 13.00 x 16.03 | 215.7 | 11.99 kOhm each |

## diff_pair

diff_pair draws two matched MOS devices of one kind, A and B, each made of
equal units with their sources common on S. A unit is one gate finger of
width `w` and length `l`. A holds `fingers` units and B holds `fingers_b`
units, so the pair may be ratioed (1:K, as the PTAT generators of the
bandgap need). The units lie in one mirror-symmetric row (ABBA) or in two
point-symmetric rows (cc2x2), with dummy units at both ends of each row and
a tap ring that is also the body contact.

### The MOS row

diff_pair and mirror_array share one row engine (`doric/mos.tcl`).

Each unit is the kit's device, drawn by Magic's device generator
(`magic::gencell sky130::sky130_fd_pr__DEVICE`, nf 1, m 1, guard 0, with
the gate contact at one end only: topc 0, botc 1), so its diffusion, gate,
contacts and metal1 are those of the kit. Each unit is then flattened into
the cell. The top cell thus holds the diffusion that the latch-up test
reads, and for a PMOS the n-well of the unit and that of the ring lie in
one cell. As in res_array, each call deletes the unit cells that the row
engine drew earlier in the run, and the outline of each unit is checked
against the table below. A mismatch is an error (`the kit's generator drew
DEV at ... not at ...`).

The units stand side by side with the gate along y. The diffusion of a unit
is l + 0.58 um wide (0.29 um beyond the gate on each side), and the
diffusions stand difftap.3 (0.27 um) apart, or difftap.15a (0.30 um) for
the 5 V devices. The first and the last diffusion stand 0.50 um inside the
ring. In the lower row the gate contact faces down. Each unit of the right
half of a row is drawn mirrored, so that the row is symmetric in its source
and drain sides as well as in its gates. The upper row of cc2x2 is the
lower row turned half round the centre of the array, and its gate contacts
face up.

| kind | devices | diffusion from the unit's lower left corner | gate pad (metal1), y | unit outline |
|---|---|---|---|---|
| n | nfet_01v8, nfet_01v8_lvt, nfet_g5v0d10v5 | x 0, y 0.44 | 0.05 to 0.28 | (l + 0.58) x (w + 0.57) |
| p | pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt, pfet_g5v0d10v5 | x 0.18, y 0.50 | 0.065 to 0.295 | (l + 0.94) x (w + 0.81), the unit's n-well 0.18 um round the diffusion |

These values are read from the cells that the generator draws, in um. The
source and drain metal1 columns of the kit's unit lie 0.145 um (centre)
inside the two edges of the diffusion.

DORIC adds the following:

- The metal1 column of each source and drain continues as a stub (0.23 um)
  away from the gate, past the end of the unit, to a metal2 track of its
  net (0.32 um, 0.20 um apart), where a via1 joins them.
- The gate pad continues as a stub (0.23 um) the other way, to a metal2
  track of its gate net.
- The tracks of the source and drain side are, nearest the row first, the
  drain nets (D1, D2, ...), S, and the body net when there are dummies.
  Those of the gate side are the gate nets and then the body net. Each row
  has its own tracks.
- Where a net has two tracks (cc2x2), a metal1 spine (0.32 um, 0.52 um
  pitch) in the left margin joins them, with a via1 at each. The body net
  has no spine, since each of its tracks meets the ring through a via1
  over the left side of the ring.
- Every track runs left over the left side of the ring to its outer edge.
  The port label of a net lies there, on the lowest track of the net.
- The ring is drawn as `guard_ring` draws it, on the body net. It is a
  p-tap ring for NMOS, and for PMOS an n-tap ring whose n-well fills it and so lies
  under the whole array. The 5 V devices take the 5 V taps (mvpsubdiff,
  mvnsubdiff), and their n-well reaches difftap.19 (0.33 um) beyond the
  n-tap. The tracks keep m1.3b (0.28 um) from the metal1 of the ring.

A dummy unit has its drain, source and gate stubs on the body tracks, so all
four terminals are on the body net. Its source and drain pads on the body
track are joined by a metal1 bridge, since at l 0.15 um the two pads stand
0.12 um apart, under m1.2 (0.14 um). With `body S` the dummies and the ring
are on S, and a PMOS pair then sits in an n-well of its own on its common
source. `body S` is refused for NMOS. The p-tap ring of an NMOS cell is
joined to the substrate, and with `body S` the sources would be on the
substrate's net wherever the cell is placed. No isolated p-well is drawn,
and an NMOS cell takes the substrate's net (VSS) as its body.

The tap distance is checked on the plan before anything is drawn. The
farthest point of any diffusion lies at most 14 um from the ring
(LU.2 and LU.3, 15 um, less 1 um), or the call is refused naming `w`. The
distance is taken across and along the ring apart, since the ring is a
rectangle round the units. In one row this seldom binds (w 20 um gives
12.4 um in a 16:16 ABBA pair of nfet_01v8), but two rows stand one above
the other between the same two sides of the ring. A 16:16 cc2x2 pair of
nfet_01v8 with l 1 um takes w 11.72 um at most.

### Patterns

ABBA places the units in one row that is mirror-symmetric about its centre.
The left half holds half of the units of each device (rounded down). Each
slot of it goes in turn to the device furthest behind its share of the half,
the earlier device (A) on a tie. An odd count takes the centre, and the
right half mirrors the left. Both centroids then lie on the centre of the
row. A pair whose counts are both odd has no mirror-symmetric row, and it
is refused. For example, 2:2 gives A B B A, 2:7 gives B A B B B B B A B,
3:6 gives B A B B A B B A B and 4:12 (dp_bgr_ptat1) gives B A B B B A B B
B B A B B B A B.

cc2x2 places half of the units of each device in the lower row, dealt the
same way, and the upper row is the lower row reversed. Each device then has
its units point-symmetric about the centre of the array, and the two
devices cross in the manner of a cross-coupled quad. For 6:6 (dp_a1_in)
the lower row is A B A B A B and the upper row B A B A B A. Both counts
must be even.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| device | nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt, nfet_g5v0d10v5, pfet_g5v0d10v5 | | required | the kit's device (sky130_fd_pr__DEVICE) |
| w | 0.42 to 20 um | 10 nm | required | width of one unit (one finger) |
| l | 0.15 to 20 um, and at least the generator's least length of the device (0.35 um for pfet_01v8_lvt, 0.50 um for the 5 V devices) | 10 nm | required | gate length |
| fingers | 1 to 16 | whole | required | units of device A |
| fingers_b | 1 to 16 | whole | fingers | units of device B |
| pattern | ABBA, cc2x2 | | ABBA | one mirror-symmetric row, or two point-symmetric rows |
| dummies | 0 to 4 | whole | 1 | dummy units at each end of each row |
| body | net name, not D1, D2, G1, G2 or bbox (in any case), and S only as S and only for PMOS | | required | The body net, which is the p-tap ring's net for NMOS and the net of the n-well and the n-tap ring for PMOS. For PMOS, S puts the body on the common source. S is refused for NMOS, since the p-tap ring ties the body to the substrate and the sources would be on the substrate's net. |
| ring | 0.29 to 10 um | 5 nm | 0.34 | the width of the tap ring |
| kit | sky130A | | sky130A | |

Limits between keys:
- ABBA refuses fingers and fingers_b both odd (the message names
  `pattern`).
- cc2x2 refuses an odd fingers or fingers_b (the message names the key).
- l at least the least length of the device (the message names `l`).
- w and l on the 10 nm grid. The kit's generator centres the unit on its
  origin and draws an odd number of 5 nm steps 5 nm larger, which the
  outline check would then refuse.
- The tap distance above, at most 14 um (the message names `w`).
- body may not be a net of the pair itself. A lower-case s is refused,
  since SPICE reads it as S.
- body S, in any case, is refused for the NMOS devices (nfet_01v8,
  nfet_01v8_lvt and nfet_g5v0d10v5), whose p-tap ring lies on the
  substrate. The message names `body` and the device, and asks for the
  substrate's net.

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | D1 | metal2 | the drains of A, on its lowest track where it crosses the left side of the ring |
| 2 | D2 | metal2 | the drains of B, placed as D1 |
| 3 | G1 | metal2 | the gates of A, placed as D1 |
| 4 | G2 | metal2 | the gates of B, placed as D1 |
| 5 | S | metal2 | the common sources, placed as D1 |
| 6 | value of `body` | metal1 | The bottom side of the ring. There is no body port when body is S. |

The box of a track port is `{-ring y0 0 y0+0.32}`, and that of the body
port `{-ring -ring width+ring 0}`. `bbox` is the outer box of the ring, or
for PMOS the outer box of the n-well, 0.18 um (difftap.10) or for
pfet_g5v0d10v5 0.33 um (difftap.19) beyond the ring. The boxes are
returned rounded to the 5 nm grid.

The SPICE view holds one line for each unit in the form that Magic's
extraction gives the kit's device, `XA1 D1 G1 S BODY
sky130_fd_pr__DEVICE w=W l=L`. The units of A are `XA1` .. `XAn`, those of
B `XB1` .. `XBn` on `D2 G2 S BODY`, and the dummies `XD1` .. on `BODY BODY
BODY BODY`, where BODY is the body net (S with body S).

### Notes

- When Magic extracts a cell with dummies, it warns once for each dummy
  ("device missing 1 terminal; connecting remainder to node ..."), since
  the source and the drain of a dummy are one net. signoff's lvs drops the
  dummies as shorted devices on both sides.
- The units of ABBA lie on one row, so the first-order centroid error is
  zero in x and in y. Those of cc2x2 lie on two rows, and their centroid
  error is zero in both directions too. `tests/mos.test` reads the rows
  back from the extracted .mag of each cell of the sweep and checks these
  symmetries (cases mos-rows-CELL and mos-symmetry-CELL).
- The bandgap's pairs are read from `blocks/bandgap/sizes.tcl` when the
  sweep is loaded. dp_bgr_ptat1 .. 3 take ptat_fet, ptat_w, ptat_l and one
  entry of ptat_fingers each (A and B), and dp_a1_in takes the device, w,
  l and fingers of the key amp for both of its devices. A rerun of the
  sizing changes these cells, and their views in `views/` are then written
  again with `make views`.
- dp_a1_in is the input pair of the bandgap's amplifier A1, an NMOS cc2x2
  pair of nfet_01v8_lvt on the body VSS, in a p-tap ring on VSS.

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | lvs |
|---|---|---|---|---|
| dp_n_min | nfet_01v8, w 0.42, l 0.15, 1:2 ABBA (B A B), no dummies, ring 0.29, VSS | 4.31 x 4.73 | 22.71 | 3 devices, 6 ports |
| dp_bgr_ptat1 | pfet_01v8_lvt, w 4, l 16, 4:12 ABBA, 1 dummy at each end, body S (the bandgap's first PTAT pair, from `blocks/bandgap/sizes.tcl`) | 305.07 x 9.53 | 2907.3 | 18 devices, 5 ports |
| dp_bgr_ptat2 | as dp_bgr_ptat1, 4:15 (the second PTAT pair) | 355.62 x 9.53 | 3389.1 | 21 devices, 5 ports |
| dp_bgr_ptat3 | as dp_bgr_ptat1, 4:16 (the third PTAT pair) | 372.47 x 9.53 | 3549.6 | 22 devices, 5 ports |
| dp_a1_in | nfet_01v8_lvt, w 8, l 8, 6:6 cc2x2, 1 dummy at each end of each row, VSS (A1's input pair, the key amp of `blocks/bandgap/sizes.tcl`) | 74.81 x 25.86 | 1959.8 | 16 devices, 6 ports |
| dp_lvt_cc | nfet_01v8_lvt, w 0.42, l 0.15, 2:2 cc2x2 (A B under B A), 1 dummy at each end of each row, VSS | 8.01 x 10.70 | 90.45 | 8 devices, 6 ports |
| dp_hv_odd | nfet_g5v0d10v5, w 2, l 0.5, 3:6 ABBA, 2 dummies at each end, ring 0.41, GND | 19.46 x 7.59 | 158.92 | 13 devices, 6 ports |

## mirror_array

mirror_array draws a current mirror of k outputs (2 to 10) of one MOS
device, with a common gate G and a common source S. Output k holds `unit`
x ratio_k units, each one gate finger of width `w` and length `l`. The
units lie in one row with dummy units at both ends and a tap ring that is
also the body contact. The row, its routing and its ring are those of the
MOS row described under diff_pair, with one gate net (G) and one drain net
an output (D1 .. Dk). Which output carries the diode-connected input is the
block's choice, made by its wiring outside the cell.

### Patterns

symmetric places the units in one mirror-symmetric row, as ABBA does for
diff_pair, with k devices. The left half holds half of the units of each
output, each slot goes to the output furthest behind its share (the lower
output on a tie), an odd count takes the centre, and the right half mirrors
the left. All centroids then lie on the centre of the row, and at most one
output may have an odd count. For ratios {8 8 4} (mir_bgr) the left half
is D1 D2 D3 D1 D2 twice over, and the right half mirrors it.

interleaved deals the units in turn, one to each output that has units
left, from D1 upwards. Its centroids differ. For ratios {1 2 3} of 2 units
the row is D1 D2 D3 D1 D2 D3 D2 D3 D2 D3 D3 D3, and the centroids of D1
and D3 lie 35/6 unit pitches apart.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| device | as diff_pair | | required | the kit's device |
| w | 0.42 to 20 um | 10 nm | required | width of one unit |
| l | 0.15 to 20 um, and at least the least length of the device (as diff_pair) | 10 nm | required | gate length |
| ratios | a Tcl list of 2 to 10 whole numbers, each 1 to 16 | | required | the ratio of each output, D1 first |
| unit | 1 to 4 | whole | 1 | units a ratio step |
| pattern | symmetric, interleaved | | symmetric | one mirror-symmetric row, or the units dealt in turn |
| dummies | 0 to 4 | whole | 1 | dummy units at each end of the row |
| body | net name, not G, D1 .. Dk or bbox (in any case), and S only as S and only for PMOS | | required | The body net, as for diff_pair. S is refused for NMOS, as for diff_pair. |
| ring | 0.29 to 10 um | 5 nm | 0.34 | the width of the tap ring |
| kit | sky130A | | sky130A | |

Limits between keys:
- unit x (sum of ratios) at most 64 units (the message names `ratios` and
  `unit`).
- symmetric refuses more than one odd count unit x ratio_k (the message
  names `ratios`).
- l at least the least length of the device, and the tap distance at most
  14 um, as for diff_pair (ten outputs of 2 units of nfet_01v8 with l 0.5
  um take w 19.59 um at most).
- body may not be a net of the mirror itself. D3 is a legal body of a
  mirror of two outputs.
- body S, in any case, is refused for the NMOS devices, as for diff_pair
  (the message names `body`).

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 | G | metal2 | the common gate, on its track where it crosses the left side of the ring |
| 2 | S | metal2 | the common source, placed as G |
| 3 .. k + 2 | D1 .. Dk | metal2 | the drain of each output, placed as G |
| k + 3 | value of `body` | metal1 | The bottom side of the ring. There is no body port when body is S. |

The boxes and `bbox` are those of diff_pair. The SPICE view holds one line
a unit, `XMk_j Dk G S BODY sky130_fd_pr__DEVICE w=W l=L` for unit j of
output k, and the dummies `XD1` .. on `BODY BODY BODY BODY`.

### Notes

- The tracks of the source and drain side number k + 2 with dummies, so
  a mirror of ten outputs has 12 tracks (6.24 um at 0.52 um a track) on
  that side.
- The row grows by one unit pitch (l + 0.85 um, or l + 0.88 um for the 5 V
  devices) a unit. mir_bgr is 460.47 um long for 22 units of l 20 um. Its
  units take 22 x 20.85 = 458.70 um less the one diffusion gap (0.27 um)
  that no unit follows, and the cell adds 0.50 um inside the ring at each
  end, the ring (2 x 0.34 um) and the n-well beyond it (2 x 0.18 um), so
  458.70 - 0.27 + 1.00 + 0.68 + 0.36 = 460.47 um.
- mir_bgr holds the three legs of the bandgap's core, q1, q2 and the
  amplifier's leg (D1, D2 and D3), with the counts of mirror_fingers and
  the unit of the key mirror of `blocks/bandgap/sizes.tcl`. The legs
  buffer, ptat1, ptat2 and ptat3 of mirror_fingers are not in this cell.
  The sweep stops when the key mirror stacks its unit (series above 1),
  since mirror_array draws no stacked unit.

### Cells of the sweep

| cell | parameters | size (um) | area (um2) | lvs |
|---|---|---|---|---|
| mir_n_min | nfet_01v8, w 0.42, l 0.15, ratios {1 1}, interleaved, no dummies, ring 0.29, VSS | 3.31 x 4.21 | 15.88 | 2 devices, 5 ports |
| mir_bgr | pfet_01v8_lvt, w 4, l 20, ratios {8 8 4} (q1, q2 and amp of mirror_fingers of `blocks/bandgap/sizes.tcl`), symmetric, 1 dummy at each end, VDD (the PMOS mirror of the bandgap's core) | 460.47 x 10.05 | 4627.7 | 22 devices, 6 ports |
| mir_hv_il | pfet_g5v0d10v5, w 3, l 1, ratios {1 2 3} of 2 units, interleaved, 2 dummies at each end, body S | 32.12 x 8.83 | 283.62 | 16 devices, 5 ports |

## mim_array

mim_array draws k matched capacitors C1 .. Ck of unit capacitors of the
kit's `sky130_fd_pr__cap_mim_m3_1`, a MiM capacitor whose top plate (capm)
lies over metal3 and is reached by via3 from metal4. The units stand on a
grid of `rows` x `columns`, with one ring of dummy units around it. Each
capacitor is made of the number of units that `caps` gives it, and the
units of all capacitors share one bottom plate (BOT). There is no guard
ring.

The units are painted from Magic's layer types and are not drawn by the
kit's generator. Each unit is a capm rectangle (`mimcap`) of w x l, with w
along x and l along y. Magic extracts it as the kit's device with these w
and l. The units stand capm.2a (0.84 um) apart in x and in y. The whole
cell lies on one metal3 sheet, which is the bottom plate and reaches
0.84 um beyond the outer units of the array. The top plates are wired so
that the wiring of each capacitor to BOT follows its unit count, and so
that two capacitors of equal counts see the same wiring:

- Each capacitor has `tracks` metal4 tracks (0.45 um) across every active
  row of units, over the top plates. By default a capacitor has its unit
  count divided by the greatest common divisor of all counts, so caps
  `{4 4 8}` take 1, 1 and 2 tracks. The tracks of a row stand 1.35 um
  apart, and a shield track (0.30 um) on BOT lies between each two of
  them, 0.30 um from each. A shield of 0.45 um lies below the lowest track
  and above the highest, and the stack is centred on the plate. The
  shields run from the left edge of the sheet, where a via3 ties each to
  the sheet, to 0.42 um short of the right edge of the array.
- The tracks of a row are ordered from the outside in, in pairs: two
  capacitors of equal counts face each other, and a capacitor with more
  than one track takes the places left over. Caps `{4 4 8}` give C1, C3,
  C3, C2 from the bottom. Every second pair of rows, counted from the
  outside of the array, has each half of this order reversed (C3, C1, C2,
  C3), so that each capacitor lies at the edge of the stack as often as
  inside it.
- Every track runs from the left edge of the array across the spines to
  the right edge of the last one, and lands by a via4 on a metal5 spine
  (1.6 um, the height of the cell) of its own. The spines stand right of
  the array at a 3.2 um pitch, in pairs with a spine on BOT each side of a
  pair (a single spine or three spines in the middle for an odd number of
  tracks). The sheet runs under them all. The BOT spines are tied to the
  sheet by a via4 and a via3 in the lowest dummy row. The spines of a
  capacitor with two tracks or more are joined by a metal4 strap over the
  top dummy row, and its first spine carries the port label.
- An active unit has a contact strip (`mimcapcontact`, 0.32 um tall,
  0.08 um inside the plate at its ends) under each track of its own
  capacitor, and no contact under the other tracks.
- A dummy unit has its contact strip under the lower shield, which puts
  its top plate on BOT.
- The BOT port is labelled on a strip 0.42 um tall along the bottom edge
  of the sheet.

The track stack sets the least plate length. For t tracks in a row (the
sum of `tracks`), l >= 1.98 + 1.35 (t - 1) um: 1.98 um for one track,
3.33 um for two, 4.68 um for three and 6.03 um for four. Capm itself is
not seen by Magic's parasitic extraction (its plane is left out of the
plane order of the kit's technology file). A track over a top plate
therefore couples to the metal3 sheet below it, as it does over a dummy
or a gap.

### Placement

The placement is common-centroid where the counts allow it. The positions
of the grid form pairs that are point-symmetric about its centre, and the
centre unit of an odd by odd grid stands alone. When every count is even
(on an even grid) or exactly one count is odd (on an odd by odd grid), the
odd count takes the centre and all other units are placed in pairs. Every
capacitor then has its centroid at the centre of the grid. Otherwise the
units of the odd counts are placed singly, on the centre and the pairs
nearest it, and the rest in pairs as before. This placement is called
spread, and its centroid error follows from the grid.

The pairs are dealt in order of distance from the centre, and within one
distance in order of angle. Each pair goes to the capacitor with the
largest shortfall against its share of the pairs dealt so far, the lower
index first on a tie. The units of each capacitor therefore spread over
the whole grid. `doric::mim_place ROWS COLUMNS CAPS` returns the placement
(`common-centroid` or `spread`) and the grid, rows from the bottom, each
unit given by its capacitor index. The about line of the views and the key
`placement` of the returned dict name the placement that was made.

### Parameters

| key | range | grid | default | meaning |
|---|---|---|---|---|
| w | 2 to 30 um | 5 nm | required | width of the top plate of a unit, along x |
| l | 2 to 30 um, and 1.98 + 1.35 (t - 1) um at least for t tracks | 5 nm | required | length of the top plate of a unit, along y |
| rows | 1 to 8 | whole | required | rows of active units |
| columns | 1 to 8 | whole | required | columns of active units |
| caps | a Tcl list of 1 to 8 whole numbers, each 1 to 64 | | required | the units of each capacitor, C1 first (for example `{4 4 8}`). Their sum must equal rows x columns. |
| tracks | a Tcl list of whole numbers, each 1 to 16, one for each capacitor | | the unit counts over their greatest common divisor | metal4 tracks of each capacitor in every active row (for example `{1 1 1}`) |
| kit | sky130A | | sky130A | |

Limits between keys:
- The sum of caps equals rows x columns. A call that breaks it is refused
  with a message that names caps.
- tracks, where given, lists one value for each capacitor. A call that
  breaks it is refused with a message that names tracks.
- l holds the tracks of all capacitors, as given above. A call that breaks
  it is refused with a message that names l.

### Ports

| order | name | layer | where |
|---|---|---|---|
| 1 .. k | C1 .. Ck | metal5 | the top plates of each capacitor, on its first spine at the right of the array |
| k + 1 | BOT | metal3 | the common bottom plate, with the top plates of the dummies, on a strip along the bottom edge of the sheet |

The SPICE view lists each unit as `X... TOP BOT sky130_fd_pr__cap_mim_m3_1
w=W l=L`, in grid order from the bottom row. The units of capacitor i are
`XCi_1` .. on `Ci BOT`, and the dummies `XD1` .. on `BOT BOT`. The top
plate comes first, as in the kit's subcircuit.

`bbox` is `{0 0 right top}`, the outline of the sheet, whose right edge
is that of the last BOT spine. The returned dict also holds the key
`placement`.

### Capacitance of a unit

The kit's card (`libs.tech/combined/continuous/models_capacitors.spice`,
subcircuit sky130_fd_pr__cap_mim_m3_1) gives a unit the capacitance
sw_cap_mim_ca x (w + sw_cap_mim_dw x 1e6) x (l + sw_cap_mim_dw x 1e6),
with w and l in um. At tt the parameters
(`libs.tech/combined/continuous/parameters_cap_nom.spice`) are
sw_cap_mim_ca = 2e-15 F/um2 and sw_cap_mim_dw = 1.5e-7 m. A unit of
5 x 6.03 um then has 2 fF/um2 x 5.15 um x 6.18 um = 63.654 fF. In terms
of area and perimeter the card gives 2 fF/um2 of plate, 0.15 fF/um of
perimeter (sw_cap_mim_ca x sw_cap_mim_dw / 2) and 0.045 fF a unit. The
card of `libs.ref/sky130_fd_pr/spice` (camimc 2.0 fF/um2, cpmimc
0.19 fF/um at typical) would give 64.49 fF. signoff's header loads the
combined models, and their card is the one that the figures here use. The
capacitance bench of mim_array (below) computes this figure from the
parameter file of each cap corner. In the case mim_balance-5.1 of
`tests/mim_balance.test`, ngspice 45 reads 63.654 fF for one such unit
through the same bench, and the cases 5.2 and 5.3 read 73.395 fF and
54.752 fF at the high and low cap corners, each equal to the bench's
figure within 0.01 %.

### Balance after extraction

The bench `benches/primitives/mim_balance.tcl` (benches mim_cc112 and
mim_cc144 of `signoff/primitives.toml`) reads signoff's extracted netlist
of a cell, with the devices and the wiring capacitance, and drives each
port in turn with 1 V ac at 1 MHz in one ngspice run. The currents give
the capacitance of each capacitor to BOT and between each two
capacitors. It prints three figures, each the worst over the cell:

| figure | meaning | row limit |
|---|---|---|
| equal_pct | two capacitors of equal unit counts, against their mean | 0.5 % |
| sum_pct | a capacitor whose count is the sum of two others' counts, against their sum | 0.5 % |
| coupling_ff | the couplings of two capacitors of equal counts to a third | 0.5 fF |

The rows are held at tt, ss and ff (cap typical, high and low) on the two
common-centroid cells of the sweep. The worst figures of the signoff run
on commit 978259f are given below. All rows are met.

| cell | equal_pct | sum_pct | coupling_ff | C1, C2, C3 to BOT at tt (fF) | wiring to BOT (fF) |
|---|---|---|---|---|---|
| mim_w5_cc112 | 0.0089 (ff) | 0.2476 (ff) | 0.0513 | 313.29, 313.27, 627.93 | 58.67, 58.65, 118.70 |
| mim_w3_cc144 | 0.0255 (ff) | none | 0.0813 | 54.26, 148.44, 148.47 | 23.83, 26.72, 26.76 |

The wiring is the capacitance to BOT less the units times the unit
capacitance of the card. It equals the coupling capacitance that Magic
extracts between the two nets, since the devices add none of their own.
In mim_w3_cc144, C1 (one unit, one track) carries the wiring of one track
like C2 and C3 (four units each), and its ratio to them is 1 to 2.74, not
1 to 4. With `tracks {1 4 4}` the ratio would follow the units, at l of
12.78 um at least.

### Notes

- signoff's lvs drops shorted devices from both netlists before it
  compares them. The dummies of a MiM array, whose plates are both on BOT,
  are therefore not compared, and the units of each capacitor are merged
  into one device of their summed area. In the signoff run on commit
  f6b712b, mim_w5_cc112 matched with 3 capacitors and 4 ports on each side.
  `tests/mim.test` extracts each cell of the sweep from its GDS in Magic
  and counts the dummies and the units of each top-plate net.
- The fault mim_tracks_equal of `signoff/primitives.toml` gives every
  capacitor one track. The row mim_cc112_sum must then fail, since C3
  carries the wiring of four units and not eight.
- The shields, the BOT spines and the strap make the cell wider than the
  array by 3.2 (s - 1) + 1.6 um, where s is the number of spine slots
  (seven for four tracks).

### Centroid error of the spread cells

The centroid error is the largest difference, in x or in y, between the
mean unit centres of two capacitors. The unit pitch is w + 0.84 um in x
and l + 0.84 um in y.

- mim_min (1 x 2, caps {1 1}) has C1 on the left and C2 on the right unit.
  The centres differ by one pitch in x, 2 + 0.84 = 2.84 um, and the error
  is 2840 nm. They do not differ in y.
- mim_w4_sp39 (3 x 4, caps {3 9}) has C1 in the middle row at columns 0,
  1 and 3 (counted from 0), and C2 on the other nine units. The mean column
  of C1 is 4/3. The columns of all twelve units add up to 3 x (0 + 1 + 2
  + 3) = 18, and the mean column of C2 is (18 - 4)/9 = 14/9. They differ by
  2/9 of a pitch, 2/9 x (4 + 0.84) um = 1.0756 um, and the error is
  1075.6 nm. The mean row is 1 for both, and the error in y is zero.

The placements of the common-centroid cells are point-symmetric, and
their error is zero. `tests/mim.test` reads each placement back from the
layout and finds these figures.

### Cells of the sweep

| cell | parameters | placement (rows from the top) | size (um) | area (um2) | figure |
|---|---|---|---|---|---|
| mim_min | w 2, l 3.33, 1 x 2, caps {1 1} | spread: `1 2` | 23.40 x 13.35 | 312.39 | C1 = C2 = 14.964 fF at tt |
| mim_w5_cc112 | w 5, l 6.03, 4 x 4, caps {4 4 8}, tracks {1 1 2} | common-centroid: `3 3 3 2`, `1 1 3 2`, `2 3 1 1`, `2 3 3 3` | 56.68 x 42.06 | 2384.0 | C1 = C2 = 254.62 fF, C3 = 509.23 fF at tt |
| mim_w3_cc144 | w 3, l 4.68, 3 x 3, caps {1 4 4}, tracks {1 1 1} | common-centroid: `3 2 2`, `3 1 3`, `2 2 3` | 34.44 x 28.44 | 979.47 | C1 = 30.429 fF, C2 = C3 = 121.72 fF at tt |
| mim_w4_sp39 | w 4, l 3.33, 3 x 4, caps {3 9}, tracks {1 1} | spread: `2 2 2 2`, `1 1 2 1`, `2 2 2 2` | 41.08 x 21.69 | 891.03 | C1 = 86.652 fF, C2 = 259.96 fF at tt |

Each cell has one ring of dummies on BOT. The capacitances are the unit
capacitance of the card at tt times the units, without the wiring. The
size is the SIZE of the LEF and the area is the one that signoff's lvs
reports, both from the signoff run on commit 978259f, where drc, lvs,
pex, lef and rebuilt pass on all four cells.
## Geometry checker

LVS drops the dummy units and cannot see where a unit lies, so matching is
judged on the GDS by `tools/geomcheck/geomcheck.py`, run by `make
geomcheck` (part of `make`). It reads build/gds/CELL.gds of each cell that
`sweeps/geometry.toml` declares, with KLayout Python (klayout.db) alone,
and none of the generators. A cell is judged against its declaration, so
that an ABAB row is held to its own first-order error and a cell drawn
without a ring is not read as one whose ring was removed.

### Declaration

`sweeps/geometry.toml` holds one `[[entry]]` table a cell of the sweep.

| key | values | required | meaning |
|---|---|---|---|
| cell | cell name | always | the cell, read from build/gds/CELL.gds |
| units | pnp, res, mos, mim, none | always | how units are found; none for a guard ring cell with no array |
| devices | list of two or more port nets | with units other than none | one net a matched device: the emitter (pnp), the start of the series chain (res), the drain (mos), the top plate (mim) |
| pattern | common-centroid, interdigitated | with units other than none | the pattern class |
| error_nm | nm, 0 or more | with interdigitated | the first-order error worked out by hand; 0 where given with common-centroid |
| dummies | list of left, right, bottom, top | with units other than none | the sides on which each active unit must have a neighbour |
| ring | ptap, ntap, none | always | the kind of the closed tap ring |
| ring_net | port net | with a ring | the net the ring reaches |

With units none, the keys devices and dummies may be left out or given
empty, and pattern and error_nm are not given. An unknown key, a missing
key, a value of the wrong kind and a cell declared twice are refused. The
hand calculation of each interdigitated entry is written above it.

### Units and nets

Layers are read by their sky130 GDS numbers. A unit is:

| units | unit | terminals |
|---|---|---|
| pnp | an emitter, diffusion (65/20) under the pnp marker (82/44) | the emitter |
| res | a body, poly under poly.res (66/13) or diffusion under diff.res (65/13) | the two pieces of poly or diffusion that abut the body |
| mos | a gate, poly over diffusion (not under a resistor marker) | the source and drain pieces of diffusion that abut the gate |
| mim | a top plate, capm (89/44) | the top plate |

Nets are traced flat through diffusion and tap (split by implant, and with
poly and the resistor bodies taken out), poly, licon, li, mcon, metal1 to
metal5 and their vias. capm joins metal4 through the via3 over it. A via3
away from capm joins metal3 to metal4. A net is named by the port labels
of the cell itself (purposes 5, 16 and 20 of poly, li and metal1 to
metal5). The labels of subcells, such as those of the kit's PNP unit, are
not read.

A pnp, mos or mim unit belongs to the device whose net touches one of its
terminals. For res, each chain is walked from its start net through the
bodies, body by body, to its end. A unit that touches no device is a
dummy. A unit that touches two devices is a finding, and its centroid is
not counted.

### Checks

- Centroids. Each device's centroid is the mean of its unit centroids,
  each the area centroid of the unit's shapes. The box centre of a unit
  places it in its row and column and names it in messages. The mean is
  not weighted by unit area. Under a linear gradient in x and in y, the
  first-order error of a pair is the larger of |dx| and |dy| of their
  centroids. A common-centroid pair passes within 0.1 nm. An
  interdigitated entry passes when the largest error over its pairs lies
  within 0.1 nm of its declared error_nm.
- Dummies. Rows and columns are the clusters of unit centres that lie
  within 50 nm of the next. Each active unit must have another unit
  (active or dummy) in its row on a declared left or right side, and in
  its column on a declared bottom or top side.
- Ring. Tap of the declared kind (p-tap: tap under psdm, n-tap: tap under
  nsdm) is merged. One polygon of it must hold every unit (the pnp marker
  of a PNP unit, the body, gate or top plate otherwise) inside its holes,
  and reach ring_net. A gap in the ring opens its hole. The n-tap strips
  of res_generic_pd merge with the ring and split its hole, which is
  allowed. With units none, a polygon of that kind with a hole, on the
  net, is needed.

### Output

One line a device pair (`CELL: A B error_nm X (common-centroid)`), then
three figures for the whole file, then one line a finding:

| line | meaning |
|---|---|
| centroid_error_nm | the largest first-order error of the entries declared common-centroid, nm (none without such an entry) |
| units_without_dummy | active units that lack a neighbour on a declared side |
| rings_open | entries whose ring is open or off its net |
| finding: CELL: centroid error X nm between A and B, declared common-centroid | a common-centroid pair past 0.1 nm |
| finding: CELL: centroid error X nm between A and B, declared interdigitated at Y nm | the largest pair error of an interdigitated entry more than 0.1 nm from its declaration |
| finding: CELL: unit without a dummy on its SIDE at X Y | the unit centre, um |
| finding: CELL: unit at X Y touches A and B | a unit of two devices |
| finding: CELL: ring open (KIND on NET) | no closed ring of the kind round the units |
| finding: CELL: ring KIND not on NET | a closed ring on another net |
| finding: CELL: unit at X Y is on no labelled net | a unit whose device and terminals reach no port label |
| finding: CELL: label T on LAYER at X Y lies on no shape | a port label with no shape of its layer under it |

It exits 1 on a finding. A missing, empty or garbled GDS, a declaration
that cannot be read, a declared cell missing from its GDS and a declared
device with no unit make it exit 2 with its own message, and no figure is
printed.

### Declarations of the sweep

| cell | units | pattern | error_nm | dummies | ring |
|---|---|---|---|---|---|
| gr_ptap_min, gr_ptap_odd | none | | | | ptap on VSS, GND |
| gr_ntap_typ | none | | | | ntap on VDD |
| pnp_w0p68_n4, pnp_w3p40_n8, pnp_w0p68_n24, pnp_w3p40_n4_d2 | pnp | common-centroid | 0 | all four sides | ptap on VSS |
| pnp_w0p68_n8_nogr | pnp | common-centroid | 0 | all four sides | none |
| res_xhigh_min | res | interdigitated | 830 | left, right | ptap on VSS |
| res_bgr_r1 | res | common-centroid | 0 | left, right | ptap on VSS |
| res_bgr_r3 | res | interdigitated | 700 | left, right | ntap on VDD |
| res_high_odd | res | interdigitated | 390 | left, right | ptap on GND |
| dp_n_min | mos | common-centroid | 0 | none | ptap on VSS |
| dp_bgr_ptat1, dp_bgr_ptat2, dp_bgr_ptat3 | mos | common-centroid | 0 | left, right | ntap on S |
| dp_a1_in, dp_lvt_cc | mos | common-centroid | 0 | left, right | ptap on VSS |
| dp_hv_odd | mos | common-centroid | 0 | left, right | ptap on GND |
| mir_n_min | mos | interdigitated | 1000 | none | ptap on VSS |
| mir_bgr | mos | common-centroid | 0 | left, right | ntap on VDD |
| mir_hv_il | mos | interdigitated | 10966.7 | left, right | ntap on S |
| mim_min | mim | interdigitated | 2840 | all four sides | none |
| mim_w5_cc112, mim_w3_cc144 | mim | common-centroid | 0 | all four sides | none |
| mim_w4_sp39 | mim | interdigitated | 1075.6 | all four sides | none |

An ABAB row puts B one step right of A. In res_high_odd (ABBA with three
units a resistor, D D A B B A A B D D) A lies in slots 2, 5 and 6 and B in
3, 4 and 7, one third of a step apart. The one n-tap strip of res_bgr_r3
lies between two AB pairs and moves 16 units of each resistor alike.
A MOS row steps by l + 0.58 um plus the diffusion gap (0.27 um, or 0.30 um
for the 5 V devices), which gives 1.00 um in mir_n_min and 1.88 um in
mir_hv_il. mir_hv_il deals its 2, 4 and 6 units in turn (D1 D2 D3 D1 D2 D3
D2 D3 D2 D3 D3 D3), with means in slots 1.5, 4.75 and 22/3, and D1 and D3
lie 35/6 steps apart. The MiM figures are worked out under mim_array,
Notes.

### Faults

Three faults of `signoff/primitives.toml` are planted on pnp_w3p40_n8
(1:8, common-centroid, one ring of dummies, p-tap ring on VSS), each a
patch of pnp_array in `tests/faults/`. Each is built with `make
primitives` and judged by `make geomcheck`, which must print the finding
given.

| fault | patch | finding |
|---|---|---|
| swap_two_units | Q1 in a corner of the core and a Q2 unit in the centre | centroid error 7245.000 nm between E1 and E2 |
| guard_ring_removed | the generator takes its no-ring branch | ring open (ptap on VSS) |
| dummies_removed | no dummy unit is drawn or listed | unit without a dummy on its left at 9.790 9.790 |

The swap moves E1 by one step (6.44 um) to the lower left and the mean of
E2 by 1/8 step the other way, 9/8 x 6440 = 7245 nm in x and in y.

`signoff run signoff/primitives.toml` on commit 39deaec catches all three
(faults, 3 of 3). A fourth fault, mim_tracks_equal, belongs to mim_array
(see mim_array, Notes), and the run on 978259f catches all four. The clean copy passes `make geomcheck` in the same run.
signoff's LVS (`--only lvs`, on copies of commit 23ee649 patched with each
fault) still matches pnp_w3p40_n8 under each of them (25, 25 and 9
devices), since the netlist is written from the same generator. Under
dummies_removed it fails on pnp_w0p68_n8_nogr, whose VSS strip lay over
the bottom row of dummies (an untied substrate net).

The clean sweep of 26 cells passes `make geomcheck` in `.ci/run` on a
clean clone of commit 6dc35d0, with centroid_error_nm 0.000,
units_without_dummy 0 and rings_open 0. The seven interdigitated cells
read their hand figures: 830.000, 700.000 and 390.000 nm (resistor
arrays), 1000.000 and 10966.667 nm (mirrors) and 2840.000 and 1075.556 nm
(MiM arrays). The same run catches the three faults (faults, 3 of 3).

`make geomcheck` on commit 42a8dc7, with the sizes of commit 5042dd7,
reads the same three figures. dp_bgr_ptat1 .. 3 and dp_a1_in read 0.000 nm
between D1 and D2, and mir_bgr reads 0.000 nm for each of its three pairs
of D1, D2 and D3, with dp_a1_in in its p-tap ring on VSS.

### Tests

`tests/geomcheck` (pytest, run by `make test`) draws its layouts with
klayout.db into a temporary folder: an ABAB pair against its hand figure
and 0.2 nm off it, a common-centroid array at zero, one unit of 48 moved by
5 nm (0.104 nm, past the limit), two arrays of unequal error in both
orders, a unit on two devices, a resistor chain walked across three units,
a unit in both chains, MOS gates attributed by their drains and a gate
between two drains, MiM top plates over one bottom plate, a missing dummy
on a declared and on an undeclared side, a mirror of three outputs held
to its largest pair error (and off it) with its devices given in both
orders, a ring with a gap, a ring of the
other kind and on another net, a ring split by n-tap strips with and
without a gap, a guard ring alone, a missing, empty, truncated and garbled
GDS, a cell missing from its GDS, a device with no unit, garbled
declarations, and the sweep declared once a cell. Four cases hold the
limits that a closing note found by reading the checker: a unit whose area
centroid is not its box centre (41.667 nm by hand from the areas), a unit
on an unlabelled net, a label on no shape, and a guard ring merged with the
units' own collectors, with a companion that has a gap in it. The merged
ring fails (see Known limits). A case named in `signoff/pending` as
`miss:test:NAME` runs as a strict expected failure, and the run names it
as a listed miss. A listed case that passes or crashes, and a row that
names no case of `tests/geomcheck`, fail the run. Six cases hold this on
a tree of their own.

## Sources of the figures

- Size is the SIZE of the LEF, and area is the layout area that signoff's
  lvs reports (CELL.area_um2). Both come from `signoff run
  signoff/primitives.toml` on commit e5645f6 (2026-12-25), except those of
  res_bgr_r1, which come from the same command on commit a2c10eb
  (2026-12-25).
- pnp_ratio comes from the bench pnp on the extracted array in the same
  run. It read 54.605 mV at tt, 54.647 mV at ss and 54.556 mV at ff
  (27 C). The row limit is 53.5 to 55.7 mV, and the row is met.
- Resistance comes from the ngspice 45 runs described under res_array,
  Resistance. The figures of r3_string come from `signoff run
  signoff/primitives.toml` on commit 77cad0e, and the run on a2c10eb
  read the same (-0.0079, -0.0082 and -0.0074 % at tt, ss and ff).
- The lvs device and port counts of pnp_w0p68_n8_nogr and pnp_w3p40_n4_d2
  come from the same signoff run on commit e5645f6.

The signoff run on e5645f6 ends SIGNOFF OPEN. drc, pex, lef and rebuilt
pass on all 12 cells. spec passes with the row pnp_ratio met on
pnp_w3p40_n8, and no bench measures the other 11 cells. lvs passes on the
nine PNP and resistor cells and stops on the three guard rings, whose
schematics hold no device. This is the 'tool:' row primitives:lvs:gr_* of
`signoff/pending`, and `tests/rings.test` stands in for it. The signoff run
on 77cad0e ends SIGNOFF OPEN on the same lvs items, and spec passes with
the rows pnp_ratio and r3_string met.

The signoff run on a2c10eb ends the same way, SIGNOFF OPEN with 6 checks
passed and lvs open. drc (12 of 12), pex (12 of 12), lef (36 of 36),
rebuilt (24 of 24) and spec (3 of 3) pass, and lvs passes on 9 of 12 cells
and stops on the three guard rings. The pnp_ratio figures of that run are
those given above.

The sizes, areas and lvs counts of the diff_pair and mirror_array cells
come from `signoff run signoff/primitives.toml` on commit 1fba241
(2026-12-25), after `make primitives` and `make views`. That run ends
SIGNOFF OPEN with 5 checks passed and lvs open. drc (22 of 22), pex (22 of
22), lef (66 of 66), rebuilt (44 of 44) and spec (3 of 3) pass, and lvs
passes on 19 of 22 cells and stops on the three guard rings. All ten
diff_pair and mirror_array cells pass drc, lvs, pex, lef and rebuilt. No
bench measures them, and their mismatch is not simulated.

The signoff run on f6b712b, the first with the four mim cells, ends
SIGNOFF OPEN with 5 checks passed and lvs open. drc (16 of 16), pex (16 of
16), lef (48 of 48), rebuilt (32 of 32) and spec (3 of 3) pass, and lvs
passes on 13 of 16 cells and stops on the three guard rings. The sizes
and areas of the mim cells in their first form came from this run.

The sizes, areas and lvs counts of dp_bgr_ptat1 .. 3, dp_a1_in and mir_bgr
come from `signoff run signoff/primitives.toml` on commit 42a8dc7
(2026-12-25), built from the sizes of commit 5042dd7 after `make
primitives` and `make views`. That run ends SIGNOFF OPEN with 7 checks
passed and lvs open. lock (3 of 3), drc (26 of 26), pex (26 of 26), lef
(78 of 78), rebuilt (52 of 52), spec (3 of 3) and faults (3 of 3) pass,
goals has no bound, and lvs passes on 23 of 26 cells and stops on the
three guard rings. The five cells pass drc, lvs, pex, lef and rebuilt. No
bench measures them, and their mismatch is not simulated. The other 21
cells read the same areas in this run as in the runs above.

dp_lvt_cc was moved from the body S to VSS when `body S` was refused for
NMOS, and its row under diff_pair, Cells of the sweep, replaces the
figures of the run on 1fba241. The mim cells were redrawn with shields,
tracks in proportion to the units and one spine a track. Their sizes and
areas, and the figures of dp_lvt_cc, come from `signoff run
signoff/primitives.toml` on commit 978259f (2026-12-25), after `make
primitives` and `make views`. That run ends SIGNOFF OPEN with 7 checks
passed and lvs open. lock (3 of 3), drc (26 of 26), pex (26 of 26), lef
(78 of 78), rebuilt (52 of 52), spec (8 of 8) and faults (4 of 4) pass,
and lvs passes on 23 of 26 cells and stops on the three guard rings.
dp_lvt_cc and the four mim cells pass drc, lvs, pex, lef and rebuilt.

The bandgap's cells of the sweep take 1214.4 + 874.56 + 3871.1 = 5960.1 um2
together (areas of these runs), against the stretch row area of 50,000 um2
for the whole bandgap. With the three PTAT pairs, the core's PMOS mirror
and A1's input pair (2907.3 + 3389.1 + 3549.6 + 4627.7 + 1959.8 =
16433.5 um2, in the run on 42a8dc7) they take 22393.6 um2. The mirror's
legs outside mir_bgr are not counted.

## Known limits

- Through the kit's full res_generic_pd subcircuit on the combined models,
  res_bgr_r3 gives no sound DC solution in a long chain unless rs = 0 is set
  on its junction diodes (see the hazard above). A deck that leaves out the
  lines of pd_rs0, or loses them at a reset after its probe, reads wrong
  figures (the "Design review table", study run pd_dc.sp). The sizing
  writes them into each of its runs.
- R1 here is res_high_po, whose card temperature coefficient ngspice
  applies. ngspice simulates the body of res_xhigh_po with none (the
  "Design review table", case 1). The sizing sets its l from the design
  current (`doc/sizing.md`).
- res_bgr_r3 is a sweep cell of 32 + 32 units of w 0.42 um. The bandgap's
  R3 that the sizing sets (109 units of 0.70 x 96.85 um with 16 taps at 49
  to 109 units, `doc/sizing.md`) is wider and longer than one resistor of
  res_array can draw (32 units), and its layout is not drawn yet.
- signoff's lvs compares the resistors as two-pin devices. The third pin of
  each unit is held to the body net by `tests/body.test`.
- The tap distance of diff_pair and mirror_array is held to 14 um by
  refusing a w that breaks it. No tap strip is drawn inside the array, so
  a tall cc2x2 pair or a mirror of many outputs is limited in w (see the
  MOS row under diff_pair).
- ABBA and symmetric draw one row, so the bandgap's PTAT pairs and mirror
  are long and low. dp_bgr_ptat3 is 372.47 x 9.53 um and mir_bgr
  460.47 x 10.05 um (signoff run on 42a8dc7). A linear gradient cancels
  along the row, but no pattern of two or more rows is drawn for these
  cells.
- The wiring of mim_array follows the unit counts only as far as the
  tracks do. A capacitor of one unit beside capacitors of four, with one
  track each, carries the wiring of a larger capacitor (mim_w3_cc144, see
  mim_array, Balance after extraction).
- The balance rows stand on Magic's extraction, which does not see the
  capm plates. The coupling of a track to the top plate under it is not
  extracted.
- signoff's lvs does not compare the dummies of a MiM array, since it drops
  shorted devices. `tests/mim.test` counts them in the extracted layout.
- The geometry checker reads a guard ring merged with the units' own
  collector taps as open, since each PNP unit's marker overlaps the merged
  tap. The case `test_ring_merged_with_unit_collectors` fails and is listed
  in `signoff/pending` as a miss. No cell of the sweep merges its ring with
  its units.
