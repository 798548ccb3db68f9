# DORIC

DORIC is a Magic Tcl library of SKY130 layout primitives for matched
structures: guard rings, common-centroid PNP arrays, resistor arrays,
differential pairs, mirror arrays and MiM capacitor arrays. Each primitive is
one Tcl proc, `doric::NAME CELL PARAMS`, that checks its parameters, draws
the cell in Magic and writes its layout (.mag, GDS), a SPICE subcircuit
written from the parameters and a LEF, with one port order in both. The
reference manual of the primitives and the datasheet of the sweep are in
doc/primitives.md.

The library is proved by the block that every chip of ours carries: a
curvature-compensated sub-1.8 V bandgap, laid out whole from the
primitives, with an auto-zeroed output buffer driving 100 pF. The kit is
sky130A under `$PDK_ROOT`; no other kit or process is named. The bandgap
is built as a schematic so far, and its reference manual and the figures
of its signoff run are in doc/bandgap.md.

What each part must meet is in DORIC architecture, section 1. The
specification is the locked `signoff/*.limits.toml`, copied unchanged;
what is not met or not built yet stands in `signoff/pending`.

## Commands

    make          every view from source (the primitives of the sweep into
                  build/), the geometry checker over the sweep, then
                  `signoff run` on every design, each run whole
    make test     the project's own tests: tcltest in Magic's batch Tcl,
                  ending with a line 'N passed, N failed', then the pytest
                  cases of the geometry checker (tests/geomcheck)

and, while working:

    make views    the committed copies of the SPICE and LEF views (views/)
    make bandgap  the bandgap's schematic, build/bandgap/bandgap.spice,
                  written by blocks/bandgap/schematic.tcl from
                  blocks/bandgap/sizes.tcl; `make` builds it before the
                  bandgap's `signoff run`
    make geomcheck
                  the geometry checker (tools/geomcheck) over the GDS of
                  the sweep, against sweeps/geometry.toml; the log is
                  build/log/geomcheck.log
    make study    the study decks of benches/study, with the rs = 0 lines
                  of res_generic_pd written by benches/pd_rs0.tcl; it fails
                  on core_tc.sp, whose ops fall back to a transient op
                  (doc/design_review.rst, study run core_tc.sp)
    make sizing   the bandgap's sizing (sizing/size.tcl, 45 ngspice runs
                  in 105.7 s in the run of doc/sizing.md); it rewrites
                  blocks/bandgap/sizes.tcl
    make plots    the plots of doc/bandgap.md (doc/plots/*.svg), drawn by
                  gnuplot from the logs of the last `signoff run
                  signoff/bandgap.toml` by benches/bandgap/plots.tcl
    make trim-extremes
                  signoff's trim bench (benches/bandgap/trim.tcl, the tc
                  sweep at each of the 16 trim codes) at the sizing's two
                  opposite extremes, in build/trim/; not part of `make`
    make clean    removes build/

`make test` fails when any case fails, except a case that `signoff/pending`
lists as a miss (a row `miss:test:NAME`): that case is still run and printed
as failed. A listed case that passes fails `make test`, since its row must go.
Rows whose NAME starts with `test_` name the pytest cases of
tests/geomcheck and are judged there, where a row that names no case fails
too.

`make` fails when a primitive fails to build, when the geometry checker
prints a finding or cannot read its inputs, or when a `signoff run` fails.
The report of each run is also kept in build/log/signoff-NAME.log. A design
is signed off only when the last line of its `signoff run` is `SIGNOFF
PASS`. `SIGNOFF OPEN` (everything that failed is on `signoff/pending`) exits
0 and is not signed off.

One cell of the sweep is built alone by naming one of its views, for
example `make build/gds/pnp_w3p40_n8.gds`; the Magic log of the run is
build/log/CELL.log.

CI runs `.ci/run`: it installs the Debian packages below where they are
missing, and pytest into build/pytest where it is missing, runs `make
test`, then `make -j2`, then prints `signoff/pending`, and ends with the
minutes taken. It reads nothing from HOME.

## Geometry checker

`tools/geomcheck/geomcheck.py DECLARATIONS GDS_FOLDER` reads the GDS of
each cell that sweeps/geometry.toml declares, alone and with KLayout
Python, and judges its units, centroids, dummies and guard ring against
the declaration. It prints one line a device pair, then
`centroid_error_nm`, `units_without_dummy` and `rings_open`, then one
line a finding. It exits 1 on a finding, and 2 on an input that it cannot
read (a missing, empty or garbled GDS or declaration, a declared cell
missing from its GDS, a declared device with no unit). The declaration and
the checks are described in "DORIC primitives: reference manual", section
Geometry checker.

`make test` runs its pytest cases with pytest from build/pytest:

    $PYTHON_EXE -m pip install --no-cache-dir --target build/pytest pytest==9.2.0
    PYTHONPATH=build/pytest $PYTHON_EXE -m pytest -q -p no:cacheprovider tests/geomcheck

## Tools

`signoff` is a tool the project needs and does not hold: the machine's own
sign-off command, on PATH, never edited by the project. It runs the kit's
DRC, LVS, parasitic extraction, the project's benches and the lock. Run it
from the repository's root, e.g. `signoff run signoff/primitives.toml`.

Magic, Netgen, ngspice and KLayout must be on PATH, `$PDK_ROOT` must
hold sky130A, and `$PYTHON_EXE` must name a Python 3.11 or later that holds
the klayout module (klayout.db). `.ci/run` checks each and stops with a
plain message if one is missing. Magic runs in batch mode as `magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`. The Makefile needs GNU
make 4.3 or later, for its grouped targets (`&:`).

## Packages

The table lists each tool and package that DORIC architecture (sections 2
and 8) names, what the registries reachable here serve, and what DORIC uses.
Where a named package is not served, the nearest one that is served is
given. The served versions are those that `apt-cache policy` showed on
2026-12-25 (Debian 13); the versions in use are what each tool printed of
itself on that day.

| named | served here | used by DORIC |
|---|---|---|
| GNU make | Debian make 4.4.1 | the Debian package, installed by `.ci/run` |
| tclsh 8.6 and tcltest | Debian tcl 8.6.16 and libtcl8.6 (tcltest 2.5.9) | the Debian packages, installed by `.ci/run` |
| tcllib | Debian tcllib 2.0 | not used yet |
| Magic 8.3 | not served (Debian 13 has no magic package) | the machine's build on PATH, 8.3.629 |
| Netgen | nearest served: Debian netgen-lvs 1.5.133 (Debian's netgen package is an unrelated mesh generator) | the machine's build on PATH, 1.5.321, run by signoff |
| ngspice 45 | nearest served: Debian ngspice 44.2 | the machine's build on PATH, ngspice-45, on which the model facts of DORIC architecture, section 2, were measured |
| KLayout and its Python module | Debian klayout 0.30.8; PyPI klayout | the machine's build on PATH, 0.30.8, and the klayout module of `$PYTHON_EXE`, 0.30.12, which the geometry checker imports |
| gnuplot-nox | Debian gnuplot-nox 6.0.2 | the Debian package, for `make plots` (outside CI, which draws no plot) |
| Icarus Verilog and Verilator | Debian iverilog 12.0 and verilator 5.032 | not used yet |
| pytest | PyPI pytest 9.2.0 (`pip index versions pytest` on 2026-12-25); Debian python3-pytest 8.3.5 | PyPI pytest 9.2.0, installed by `.ci/run` into build/pytest for `$PYTHON_EXE` (the Debian package serves the system Python, not `$PYTHON_EXE`) |

## Repository

```
README.md      this file
Makefile       all (default), primitives, bandgap, views, test, geomcheck,
               study, sizing, plots, trim-extremes, clean
.ci/run        CI: installs, then make test and make, then signoff/pending
doric/         the primitives library (package doric), one file a primitive;
               rules.tcl: design-rule numbers by kit rule name; draw.tcl,
               netlist.tcl, lef.tcl: drawing and the views; mos.tcl: the
               MOS row of diff_pair and mirror_array
sizing/        size.tcl: the bandgap's sizing script (tclsh, drives ngspice);
               lib.tcl: its fits, equations and parsing; mismatch.tcl:
               its mismatch step (step 6); schematic.sp: the deck of the
               schematic runs (steps 5 and 7); the other *.sp: the decks
               of steps 1 to 4 and of the gains of step 6
blocks/        bandgap/schematic.tcl: the generator of the bandgap's
               schematic (make bandgap); bandgap/sizes.tcl: the bandgap's
               sizes, written by make sizing and read by the schematic and
               the sweep (res_bgr_r1, the PTAT pairs, the PMOS mirror and
               A1's input pair)
sweeps/        primitives.tcl: the fixed parameter sets of the sweep;
               build.tcl: one cell in a Magic batch run; cells.tcl: the
               cells, for make; geometry.toml: what the geometry checker
               must find in each cell
tools/         geomcheck/geomcheck.py: the geometry checker (KLayout Python)
views/         the committed SPICE and LEF views, compared by signoff with
               the fresh build
benches/       plain ngspice decks and tclsh benches: benches/primitives/
               and benches/bandgap/ (signoff runs them; the bandgap's op,
               tc, line, psrr, startup, noise and trim, with their shared
               code in bench.tcl; plots.tcl draws the plots of
               doc/bandgap.md),
               benches/study/ (the study runs of doc/design_review.rst,
               run by run.tcl); pd_rs0.tcl: the rs = 0 lines of every
               res_generic_pd unit of a netlist, and the error check of
               each ngspice run
signoff/       the signoff configurations, the locked *.limits.toml, pending
tests/         run.tcl (the runner) and *.test, among them schematic.test
               (the bandgap's netlist), bandgap_bench.test,
               bandgap_psrr.test, bandgap_startup.test,
               bandgap_noise.test and bandgap_trim.test (its benches,
               with shared procs in bandgap_lib.tcl),
               sizing.test and mismatch.test (the sizing); tests/cases/:
               inputs that the project writes; geomcheck/: the pytest cases
               of the geometry checker; faults/: the planted faults of
               signoff/primitives.toml and signoff/bandgap.toml, as patches
doc/           primitives.md (reference manual and datasheet of the sweep),
               bandgap.md (reference manual and datasheet of the bandgap),
               sizing.md (the bandgap's sizing and its figures),
               design_review.rst (the one table of the design reviews, with
               the study runs); plots/: the plots of bandgap.md, written
               by make plots
build/         everything generated (ignored): .mag, GDS, netlists, logs
```

GDS, .mag, extraction output and waveforms are never committed.
