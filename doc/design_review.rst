===================
Design review table
===================

This table holds the design reviews of DORIC in one place. Its rows are the
21 findings of "DORIC design review" and the three cases that the second
review of the plan (DORIC architecture) raised against the bandgap. Each row
gives the failing case in short, the fix that the plan or the locked
specification takes, and the guard. A guard is a test of ``make test`` (named
by file and case), a bench of a ``signoff run``, a step of the sizing run
(``make sizing``) or a study run of ``benches/study``. The bandgap is built
as a schematic and not laid out, and its rows name the signoff run on
commit e091ce0 or, since the start-up was redrawn, on d8e29ad
(``doc/bandgap.md``, Sources of the figures). Where the part
is not built yet, the row says so and names
the row of ``signoff/pending`` that stands for it, with the tests that are to
come. The tests and signoff benches run in CI (``.ci/run``, through
``make test`` and ``make -j2``). The study runs are not part of CI, and
``make study`` runs them. A figure in a failing case that names no run is a hand
estimate of the finding.

The three cases of the second review of the plan are numbered case 1 to
case 3, apart from the findings. Four repairs of the primitives that
closing notes found on a clean clone, before the bandgap is laid out from
them, follow as repair 1 to repair 4. Rules that the bandgap must keep when it is
built are held in its pending rows and in ``signoff/bandgap.toml``.

Findings and guards
===================

.. list-table::
   :header-rows: 1
   :widths: 6 16 26 26 26

   * - No.
     - Title
     - Failing case
     - Fix
     - Guard
   * - 1
     - Start-up bench passes a dead reference
     - With the start-up device open at ss and -40 C, VREF stays near 0 V.
       Measured against its final value it counts as settled early, and the
       300 us row passes. The planned zero-current case also kicks the core
       through a drain-to-well diode at t = 0.
     - A VREF that does not settle inside the vref window reads as the whole
       transient (1000 us). The zero-current case starts with VDD already up
       (its hold is set by case 3). The locked startup row runs at 1.5 V as
       well as 1.8 V.
     - ``benches/bandgap/startup.tcl`` reads each case under the rule
       (``bg::settle``). ``tests/bandgap_startup.test`` holds a waveform that
       never starts (case ``bandgap_startup-1.1``, 1000 us) and settled
       values outside the window and just past each limit (case
       ``bandgap_startup-1.4``). The fault startup_open fails spec:startup
       at each of its 18 points with 1000 us, and the row is met on the
       schematic with 85.975 us at worst (ss, 85 C, 1.5 V), in the signoff
       run on d8e29ad. Not built yet: the row on the layout
       (``bandgap:spec:startup``).
   * - 2
     - Geometry checker fails the clean sweep
     - Told only the cell and its nets, the checker fails legal layouts. An
       ABAB resistor array has a first-order error of one unit pitch by
       construction, an array may be drawn without a ring, and a one-row
       array has no neighbour above or below. A ring that was not asked for
       looks like a removed one, and no fault can be caught.
     - Each sweep entry declares its pattern class, expected error, dummy
       sides and ring, and the checker judges the layout against that
       declaration. ``make geomcheck`` runs it in CI. The three faults are
       ``[[fault]]`` entries with a build step, each expecting the finding of
       the checker, planted on a common-centroid entry with dummies and a
       ring.
     - The geometry checker (``tools/geomcheck/geomcheck.py``, ``make
       geomcheck``, part of ``make``) judges the 26 cells of the sweep
       against ``sweeps/geometry.toml`` and passes the clean sweep, with
       the seven interdigitated cells at their hand figures (the resistor
       rows at 830, 700 and 390 nm, the mirrors at 1000 and 10966.7 nm, the
       MiM arrays at 2840 and 1075.6 nm). Its pytest cases (``tests/geomcheck``, run by
       ``make test``) hold an ABAB pair to a hand calculation and refuse a
       missing, an empty and a garbled GDS. The faults swap_two_units,
       guard_ring_removed and dummies_removed
       (``tests/faults/swap_two_units.patch``,
       ``tests/faults/guard_ring_removed.patch``,
       ``tests/faults/dummies_removed.patch``) are planted on
       pnp_w3p40_n8, and each is caught by the finding it names in
       ``signoff run signoff/primitives.toml`` (faults, 3 of 3, on commit
       39deaec). LVS still matches pnp_w3p40_n8 under each of the three.
   * - 3
     - divider_missized cannot fail the vref window
     - One divider device at half width moves VREF by about
       eta VT ln 2 / 2, which leaves it inside the vref window of 0.55 to
       0.70 V. tc_box catches it only narrowly.
     - The locked binding row divider holds V(VCTAT_HALF) - V(VCTAT)/2
       within 3 mV at -40, 27 and 85 C, and the second entry of the fault
       fails it. No entry is made against spec:vref. Net names carry no
       '/'.
     - The fault divider_missized (``tests/faults/divider_missized.patch``,
       the upper divider device at w 1 against 2 in ``sizes.tcl``) has two
       entries in ``signoff/bandgap.toml``, each built by ``make -B
       bandgap``. In ``signoff run signoff/bandgap.toml`` on commit e091ce0
       the first fails spec:tc_box/schematic (148.39 ppm/C at ss) and the
       second fails spec:divider/schematic (-24.626 mV at ss, 85 C). The
       clean schematic meets the divider row at tt, ss and ff within
       0.0018 mV. The names VCTAT and VCTAT_HALF carry no '/'. Not built
       yet: the row on the layout (``bandgap:spec:divider``).
   * - 4
     - Faults judged on the clean build
     - The fault n_equals_4 asks for N = 4. The PNP array refuses 4 and writes
       nothing, and Magic exits 0 after a Tcl error. The clean 1:8 layout
       stays in place and tc_box passes for the wrong reason.
     - Each fault has a build step. Each Magic script exits 1 on an error
       (``sweeps/build.tcl`` runs its work under catch). The Makefile deletes
       a half-written target (``.DELETE_ON_ERROR``) and checks that all four
       views were written. The PNP array draws 1:4.
     - Partly built. ``tests/params.test`` checks that each primitive with a
       spec refuses its bad inputs, naming the key and writing nothing (cases
       ``params-PRIM-unknown``, ``params-PRIM-nokit``,
       ``params-PRIM-odd-list``, ``params-PRIM-no-list``,
       ``params-PRIM-missing-KEY``, ``params-PRIM-KEY-CASE`` and the guard
       ring cases ``params-gr-*``). It also holds ``params-bad-after-good``,
       ``params-half-written``, ``params-build-unknown-cell``,
       ``params-build-no-cell`` and ``params-build-empty-cell``. The sweep
       builds two 1:4 arrays (pnp_w0p68_n4, pnp_w3p40_n4_d2), judged by
       ``signoff run signoff/primitives.toml``. A whole ``make`` on a broken
       generator is not run as a test. The fault n_equals_4
       (``tests/faults/n_equals_4.patch``, N = 4 in ``sizes.tcl``) is built
       by ``make -B bandgap``, which writes the schematic again from the
       patched file, and fails spec:tc_box/schematic at 446.44 ppm/C (ss)
       in the signoff run on e091ce0. The generator refuses a missing key
       or a bad count and names it (``tests/schematic.test``, cases
       ``schematic-7.1`` to ``schematic-7.10``), and its command exits 1 on
       an error, which leaves no netlist (``.DELETE_ON_ERROR``). Not built
       yet: the fault on the layout, with the 1:4 array drawn in the
       bandgap (``brief:bandgap:layout``).
   * - 5
     - Trim switches carry the core current
     - At ss, -40 C and 1.5 V, a switch across an R3 segment is in weak
       inversion at megohms against R3, and the line row fails by tens of mV
       against 1 mV. A trim added after the rows are met breaks them late.
     - The trim code selects a tap into a node that draws no DC current. The
       trim is in the schematic from the start, and the benches tie T3 to T0
       to the bench supplies.
     - The trim (bgr_trim, a 16:1 tree of transmission gates) is in the
       schematic at its default code, and its output drives only the gates
       of the divider and its buffer. ``tests/schematic.test`` walks the
       gates that are on for each of the 16 codes to the taps of
       ``trim_taps`` (case ``schematic-3.1``) and holds the output on
       VCTAT and the code on T0 to T3 (``schematic-3.2``). The benches tie
       the code pins to their supply and ground (``tests/bandgap_bench.test``,
       case ``bandgap_bench-8.1``). The line row is met on the schematic
       with the trim in place, 0.020933 mV at ss, -40 C from 1.5 to 1.8 V
       (signoff run on e091ce0). The trim bench runs the tc sweep at all 16
       codes (``benches/bandgap/trim.tcl``, ``doc/bandgap.md``, Trim). Not
       built yet: the line row on the layout (``bandgap:spec:line``).
   * - 6
     - Sizing from ideal equations
     - Sized on VT ln 8 and an eta that is not measured, the core tilts VREF
       by tens of ppm/C. A 10 % error in eta costs about 130 ppm/C.
     - The sizing script simulates the real Q1/Q2 array and one PTAT pair at
       its W, L, bias and V_SB = 0, and corrects the ratios against the slope
       of the simulated schematic before it writes ``sizes.tcl``.
     - ``sizing/size.tcl`` simulates Q1 and the N-unit Q2 (Delta V_EB rises
       0.1807 mV/K against 0.1792 mV/K of VT ln 8) and one PTAT pair (eta
       1.0789, with an offset of 25.44 mV a unit of ln(K2/K1)), and sizes
       on both. It then simulates the schematic at tt and corrects the three
       ratios against its slope at 27 C before it writes ``sizes.tcl``
       (step 5, three runs, -0.0001 mV/K kept), and prints each predicted
       figure beside the simulated one (step 7), in ``make sizing`` on
       commit e091ce0 (``doc/sizing.md``). ``tests/sizing.test`` holds
       eq. 8, eq. 11 and the fits to hand values (cases ``sizing-1.1``,
       ``sizing-2.1``, ``sizing-3.1``, ``sizing-8.1`` and ``sizing-8.2``)
       and the correction at one point (``sizing-16.1`` to
       ``sizing-16.4``). No step sizes against the curvature of the
       simulated stages (``doc/sizing.md``, Not covered yet).
   * - 7
     - PTAT pairs with their well on VDD
     - A supply drop from 1.8 to 1.5 V lowers the V_SB of each pair and moves
       eta. VREF moves by several mV against the 1 mV of the line row, and
       PSRR falls short of -50 dB.
     - Each pair sits in a separate n-well tied to its common source.
       diff_pair takes a well net.
     - Each PTAT pair of the schematic has both bodies on its common
       source (``tests/schematic.test``, case ``schematic-4.1``), and
       diff_pair draws each pair with its n-well and ring on the common
       source (sweep cells dp_bgr_ptat1 to 3, body S). The line row is met
       on the schematic at
       tt, ss and ff and -40, 27 and 85 C, at most 0.068033 mV (ff, 85 C)
       against 1 mV, and the psrr row at most -74.863 dB (ff, 85 C)
       against -50 dB (signoff run on d8e29ad). Not built yet: both rows on
       the layout (``bandgap:spec:line``, ``bandgap:spec:psrr``).
   * - 8
     - CI budget
     - The plan gave no cost for each run, left no reserve under the 60
       minutes of CI, and named no core count. A time measured on 8 cores
       reads up to four times low.
     - Runs times cost for each design, measured under ``taskset -c 0,1``
       with ``make -j2``, 48 minutes in all. azbuf transients run over a fixed
       number of periods, and offset_mc takes 10 samples in CI.
     - ``.ci/run`` runs ``make -j2`` and prints the minutes of the run as its
       last line, whether the run passes or fails. The measurement under
       ``taskset -c 0,1`` is to be reported with each change that adds CI
       load. No test makes it.
   * - 9
     - Core current at ff
     - At I = 200 nA, the nine branches from V_BIAS sum past the 2 uA budget
       at ff with resistors low. The subthreshold current of the divider also
       rises at ff.
     - I is about 100 nA at tt, with tails and buffers at I/2 to I/4. The
       sizing sums each branch at ff with resistors low and stops above
       1.6 uA.
     - ``sizing/size.tcl`` sums the planned branches at ff with resistors
       low and stops above 1.6 uA. Its run on e091ce0 sets I at 150 nA at
       tt, and the branches sum to 0.935 uA at ff (``doc/sizing.md``).
       ``tests/sizing.test`` holds the stop just inside and just past the
       limit (cases ``sizing-5.1`` and ``sizing-5.2``). The iq row is met
       on the schematic, 1.0352 uA at ff with resistors low against 2 uA
       (signoff run on d8e29ad), of which about 86 nA is drawn by the
       start-up's always-on pull-ups, outside the branch sum. Not built
       yet: the row on the layout (``bandgap:spec:iq``).
   * - 10
     - Decoupling
     - A 100 Hz pole at the last PTAT stage needs about 2.2 nF of MiM. A
       12 pF load on VREF at ss, -40 C takes about half of the 300 us
       start-up.
     - PSRR comes from V_BIAS tracking VDD. The VREF capacitance is held to
       what start-up allows (finding 16 sets it).
     - The schematic has no capacitor on VREF (``vref_cap_pf 0``), and the
       generator places one only when it is asked for
       (``tests/schematic.test``, case ``schematic-6.1``). On the schematic
       the psrr row reads -79.967 dB and the startup row 78.243 us at ss,
       -40 C and 1.5 V, and -74.863 dB at worst (ff, 85 C), in the signoff
       run on d8e29ad. Not built yet: both rows on the layout
       (``bandgap:spec:psrr``, ``bandgap:spec:startup``).
   * - 11
     - An analog configuration needs a binding row
     - A configuration with stretch rows only (azbuf) or with no row
       (primitives) fails signoff, since no binding row is measured by a
       bench. A command bench names one cell and reads its extracted netlist,
       and the geometry checker reads the GDS of the whole sweep. The checker
       cannot be such a bench.
     - primitives has the binding row pnp_ratio (VEB(1x) - VEB(8x) of the 1:8
       array, 53.5 to 55.7 mV). azbuf has the binding row follow (within
       1 mV into 100 pF). The stretch rows stay. The checker runs under make
       (finding 2).
     - The bench pnp (``benches/primitives/pnp.sp``) meets pnp_ratio on the
       extracted 1:8 array in ``signoff run signoff/primitives.toml``, 54.556
       to 54.647 mV over tt, ss and ff (``signoff run
       signoff/primitives.toml`` on commit e5645f6). ``tests/pnp_bench.test`` holds the
       figure to VT ln 8 and to a second simulation (cases
       ``pnp_bench-2.1`` to ``pnp_bench-2.5`` and ``pnp_bench-3.1``).
       ``signoff/bandgap.toml`` runs in CI and ends OPEN. azbuf has no
       configuration yet (``brief:azbuf:block``).
   * - 12
     - R3's junction diodes break the DC solution
     - The parasitic diodes of a long res_generic_pd carry a series
       resistance near zero. Next to megohms the DC solution breaks
       Kirchhoff's current law (``pd_dc.sp``).
     - Each bench that simulates res_generic_pd sets rs = 0 in the two diode
       models of each unit. A signoff bench that cannot reach each unit
       leaves its rows pending as 'tool:', with the rs = 0 bench standing
       in. The sizing takes no megohm R3 of res_generic_pd on a solution that
       these diodes break.
     - Shown by ``benches/study/pd_dc.sp`` (below). ``tests/pd_rs0.test``
       runs a chain two subcircuits deep with and without rs = 0 (cases
       ``pd_rs0-3.1`` and ``pd_rs0-3.2``). The bench r3_string of ``signoff
       run signoff/primitives.toml`` sets rs = 0 on the 66 units of the
       extracted res_bgr_r3 and holds its A string within 5 % of the body
       resistance of the card. ``sizing/size.tcl`` writes the lines of
       pd_rs0 into each of its runs that holds res_generic_pd, stops on a
       diode at another rs, and holds V_R3 of the core at tt, 27 C within
       1 % of I R3 by hand (``make sizing``, ``doc/sizing.md``). The
       benches op, tc and line of ``signoff/bandgap.toml`` write the lines
       for the 113 units of R3 that they find in the schematic and print
       the largest junction current (at most 1.86 pA in the op runs of
       ``doc/bandgap.md``, Normal operation). ``tests/bandgap_bench.test``
       fails a junction current just over 1 nA (case
       ``bandgap_bench-7.1``).
   * - 13
     - R1 of res_xhigh_po simulates flat
     - ngspice applies none of the body coefficient of res_xhigh_po
       (-2.47e-3 /K on its card). tc_box would pass a reference that silicon
       tilts by about 224 ppm/C (``core_tc.sp``, case b).
     - R1 is res_high_po, whose coefficient ngspice applies. The sizing fits
       K1 and K3, stops when a fit departs from its card, and sizes R3/R1 and
       the trim span on the smaller K1 + K3.
     - Shown by ``benches/study/res_tc.sp`` and ``core_tc.sp`` (below).
       ``sizing/size.tcl`` fits K1 and K3 and stops past 10 % of the card;
       its run reads res_xhigh_po 100 % off its card and takes R1 of
       res_high_po (``doc/sizing.md``, Resistors). ``tests/sizing.test``
       holds the stop just inside and just past on both sides (cases
       ``sizing-4.1`` and ``sizing-4.2``) and on a simulated res_xhigh_po
       unit (``sizing-9.1``). The sweep cell res_bgr_r1 is res_high_po_0p35
       as ``blocks/bandgap/sizes.tcl`` sets it. The trim bench finds the
       best code at 17.671, 25.456 and 28.360 ppm/C at tt, ss and ff, past
       the 15 ppm/C of the stretch row tc_trim, which gates nothing
       (``doc/bandgap.md``, Trim).
   * - 14
     - rs = 0 is lost at a reset and misses nested units
     - The trim bench changes codes by alterparam and reset, and the reset
       undoes the altermod lines that set rs = 0. Codes 1 to 15 then run on
       the broken solution. R3's units sit in the array subcircuit under
       bgr_core, where a search of the top subcircuit finds none and writes
       nothing.
     - Codes and sources change by ``alter`` with no reset, or the lines are
       written again after each reset. The code walks the whole hierarchy,
       compares its count of units with ``sizes.tcl`` and exits non-zero on a
       difference. Each run prints the largest junction current of an R3 unit
       and fails above 1 nA.
     - ``benches/pd_rs0.tcl`` walks the whole hierarchy, checks the count of
       units and reads the junctions after the run. Its junction check also
       reads the rs of each diode, since the junction current reads 1 to
       2 pA on the broken solution too (case ``pd_rs0-3.4``, and ``pd_dc.sp``
       below).
       ``tests/pd_rs0.test`` holds an empty, a garbled and a nested netlist
       with one unit fewer, a netlist with no unit, and a deck whose lines a
       reset loses, each of which fails (cases ``pd_rs0-2.1`` to
       ``pd_rs0-2.7`` and ``pd_rs0-3.3``). ``sizing/size.tcl`` checks the
       count of each of its runs and changes temperature with ``option``,
       with no reset. The bandgap benches find R3's units under the
       instance, nested in bgr_core, and count them against ``sizes.tcl``
       (``tests/bandgap_bench.test``, cases ``bandgap_bench-8.3`` and
       ``bandgap_bench-8.4``), and each bench fails on a netlist with one
       unit fewer (``bandgap_bench-9.3``). Their decks hold no reset. The
       trim bench sets each code by ``alter`` on dc sources with no reset
       (``tests/bandgap_trim.test``, case ``bandgap_trim-2.1``), reads the
       rs and the junctions after each op and sweep of each code
       (``bandgap_trim-3.4``), and fails on one code's diode at an rs
       other than 0 (``bandgap_trim-4.2``).
   * - 15
     - A dc temp sweep of the loop walks off its solution
     - A ``dc temp`` sweep of the core loop can land on a wrong point with no
       error, and one such point decides tc_box either way. ``core_tc.sp``
       solves one op at each temperature for this reason.
     - The tc and trim runs also solve op at -40, 27 and 85 C, and exit
       non-zero when the sweep differs by more than 10 uV at VREF or the log
       shows failed stepping or a transient op.
     - The tc bench (``benches/bandgap/tc.tcl``) solves ops at -40, 27 and
       85 C and fails when its sweep departs from one by more than 10 uV at
       VREF. ``tests/bandgap_bench.test`` holds the check just inside and
       just past at each temperature (case ``bandgap_bench-2.3``), fails a
       planted off-solution point at 85, 25 or -40 C (``bandgap_bench-2.5``)
       and the log of a tt run with its 85 C point planted 43.49 mV off
       (``bandgap_bench-10.6``), and holds the highest and lowest points of
       a tt sweep to two op runs (``bandgap_bench-10.5``). Since the loop
       needs gmin stepping at most points, the benches take a true gmin
       stepping that completes after a failed dynamic one and fail on
       source stepping, a transient op or a stepping that does not complete
       (``pdrs0::first_error``, cases ``pd_rs0-7.2``, ``pd_rs0-7.3`` and
       ``bandgap_bench-6.4``). The check covers three temperatures. The
       trim bench makes the same check at each code and fails on one
       code's op 10.5 uV off its sweep (``tests/bandgap_trim.test``, case
       ``bandgap_trim-4.4``).
   * - 16
     - The lower tail currents cannot slew 10 pF in time
     - At ss, -40 C a last-stage tail of I/4 slews 10 pF by 0.6 V in longer
       than the 300 us row allows, before any settling.
     - The sizing script sets the VREF capacitance from the simulated tail
       current at ss, -40 C (C at most I_tail x 150 us / 0.6 V) and prints
       it. Zero capacitance is acceptable.
     - ``sizing/size.tcl`` prints the bound from the core run at ss, -40 C
       (54.69 nA in the last tail, at most 13.67 pF, in its run on e091ce0,
       ``doc/sizing.md``) and writes it to ``sizes.tcl``. The schematic
       uses none. The startup row reads 78.243 us at ss, -40 C and 1.5 V
       on the schematic (signoff run on d8e29ad). Not built yet: the row on
       the layout (``bandgap:spec:startup``).
   * - 17
     - R3's n-well on VDD couples the supply into the string
     - Each unit of res_generic_pd carries a junction to its n-well. With the
       wells on VDD, a 100 Hz ripple flows down the string into the tap, and
       V_CTAT follows VDD at about -38 dB in a run of the core round an ideal
       amplifier, past the -50 dB of the psrr row before any other path.
     - The wells go on the top node of R3, the highest of the string, so
       that the junctions stay inside it. A psrr run on the schematic with
       the wells on VDD and on the top of R3, at tt and ss, keeps the better
       tie.
     - The generator puts the n-wells of all R3 units and dummies on the top
       node of R3 (``tests/schematic.test``, case ``schematic-2.4``). The
       psrr bench read -40.98 dB at tt, 27 C and -38.54 dB at ss, 85 C with
       the wells moved to VDD in a copy of the netlist, against -80.38 and
       -76.40 dB on the top of R3 (``signoff sim`` runs while the bench was
       written; the copy is not committed). The top of R3 is kept. Not
       built yet: the psrr row on the layout (``bandgap:spec:psrr``).
   * - 18
     - Three codes cannot see a swapped trim bit
     - Codes 0, 15 and 7 read the same taps with T0 and T1 swapped, yet the
       other codes then select taps out of order, and the trim is no longer
       monotonic.
     - The mapping is checked at all 16 codes against the taps of the
       sizing, and a patched copy with T0 and T1 swapped must fail.
     - ``tests/schematic.test`` walks the gates that are on for each of the
       16 codes to ``trim_taps`` (case ``schematic-3.1``), and with T0 and
       T1 swapped in the tree the walk fails at the codes whose bits 0 and 1
       differ (``schematic-3.3``). Not built yet: the same check on the
       layout of the trim (``brief:bandgap:layout``).
   * - 19
     - A 1 % tap bound lets a one-unit tap error through
     - One unit is about 1.1 to 1.4 % of a tap, and the card term about
       tref that the sizing leaves out is 0.38 % at 27 C. A tap one unit
       short passes a 1 % bound.
     - The bound is 0.25 % against a reference computed as ngspice
       evaluates the card, and a case with the top tap moved by one unit
       must fail.
     - The schematic holds the taps at the units of ``trim_taps``
       (``tests/schematic.test``, case ``schematic-2.6``). Not built yet:
       the tapped string in layout, its 0.25 % bound and its failing case
       (``brief:bandgap:layout``).
   * - 20
     - DC comparisons after a capacitance-only extraction cannot fail
     - With parasitics "c", the extracted netlist of an LVS-clean cell is
       its schematic plus capacitors, and a DC run ignores them. A route on
       V_BIAS that makes A1 ring still passes.
     - The sub-cells are compared after extraction on figures that
       capacitance moves (loop phase margin or step settling, stage
       settling, start-up release), with a failing case of a load that
       passes LVS.
     - Not built yet (``brief:bandgap:layout``).
   * - 21
     - The wrong divider device was named
     - In the stack of Fig. 5b the upper device has its source near 0.45 V.
       A substrate p-well would tie its body to VSS and move VCTAT_HALF by
       some 50 mV against the 3 mV of the divider row.
     - The body of the upper device is isolated, and the lower one may sit
       on the substrate.
     - The generator puts the bodies of the upper stack on VCTAT_HALF and
       those of the lower stack on VSS (``tests/schematic.test``, case
       ``schematic-5.1``). The divider row is met on the schematic (row 3).
       Not built yet: the isolated p-well in the layout
       (``brief:bandgap:layout``).
   * - case 1
     - R1 is sized on a coefficient that silicon does not have
     - The plan sizes the core on the fitted coefficient of R1, a
       res_xhigh_po, which ngspice simulates flat against its card. Each
       tc_box run would then pass a reference that silicon tilts by hundreds
       of ppm/C.
     - R1 is made of a resistor whose card coefficient ngspice applies, and
       R3/R1 is refitted on it. The sizing compares each fitted K1 and K3
       with the card and stops when they disagree.
     - Shown by ``benches/study/res_tc.sp`` and ``core_tc.sp``, cases a and
       b (below). ``sizing/size.tcl`` sizes R1 of res_high_po and R3/R1 on
       the fitted K1 and K3 (``doc/sizing.md``), and stops when either
       departs from its card by more than 10 %. The schematic takes R1 of
       res_high_po (``tests/schematic.test``, case ``schematic-2.5``), and
       its tc_box row is met at tt, ss and ff (signoff run on e091ce0).
   * - case 2
     - No corner moves R3 against R1, and the trim has no stated span
     - R1 (poly) and R3 (p-diffusion) spread apart on silicon, but the ss and
       ff corners take all resistors high or low together. tc_box and
       tc_trim do not see R1 at one extreme with R3 at the other.
     - Beside tt, ss and ff, the sizing simulates R1 and R3 at opposite
       extremes both ways. The trim tap span is set from those two runs so
       that the best code meets 60 ppm/C in each, and the trim bench reports
       the best code at both.
     - Shown by ``benches/study/res_ratio_tt.sp``, ``res_ratio_ss.sp``,
       ``res_ratio_ff.sp`` and ``core_tc.sp``, cases c to e (below).
       ``sizing/size.tcl`` runs the core at both opposite extremes and sets
       the 16 taps so that the best code holds 30 ppm/C in each (29.15 ppm/C
       at r1low_r3high and 24.97 ppm/C at r1high_r3low in its run on
       e091ce0, ``doc/sizing.md``). ``tests/sizing.test`` picks the worse
       of two extremes given in both orders (case ``sizing-6.1``), and
       ``tests/schematic.test`` holds the taps of the schematic at the units
       of ``trim_taps`` (case ``schematic-2.6``). ``make trim-extremes``
       runs the trim bench on the schematic at both extremes, outside CI:
       code 2 at 19.69 ppm/C at r1low_r3high and code 15, the last tap, at
       26.73 ppm/C at r1high_r3low (``doc/bandgap.md``, Trim).
   * - case 3
     - The zero-current start-up case is only another power-up
     - The planned case holds V_BIAS at VDD by ``.ic`` with ``uic``. All
       other nodes, the start-up nodes included, then start at 0 V, and the
       start-up sees a power-up instead of the zero-current state with VDD
       up.
     - A switch from V_BIAS (``xdut.vbias``) to VDD holds the core off with
       VDD up, with no ``uic`` and no ``.ic``. The transient starts from the
       operating point with the switch closed, the switch opens at 1 us, and
       VREF is timed from the opening under the settling rule of finding 1.
       An off resistance of 1e12 ohm loads V_BIAS by 1.8 pA.
     - Shown by ``benches/study/startup_hold.sp`` (below). The startup
       bench holds V_BIAS by a conductance of 1 S that falls linearly to
       zero from 10 to 11 us, with no off resistance, and times VREF from
       10 us. An ideal switch of 1 ohm and 1e15 ohm stopped the transient
       at the opening ("Timestep too small", a scratch run). Case 2 found
       the first start-up dead at tt, 27 C and 1.8 V (VREF 0.246 V after
       1 ms), and the start-up was redrawn (``doc/bandgap.md``,
       bgr_startup). Not built yet: the row on the layout
       (``bandgap:spec:startup``).
   * - repair 1
     - MiM wiring unequal between equal capacitors
     - In signoff's extraction of mim_w5_cc112, C1 and C2 (four units each)
       carried 24.6 and 16.3 fF of wiring to BOT, about 4 % of their totals
       apart, and C1 coupled 2.8 fF to C3 where C2 coupled 16.1 fF. Each
       capacitor had one track a row, side by side, and the spines stood in
       index order.
     - Shields on BOT between the tracks, tracks and spines in proportion
       to the units, mirrored orders of tracks and spines, and rows that
       alternate inside out (``doc/primitives.md``, mim_array).
     - The rows mim_cc112_equal, mim_cc112_sum, mim_cc112_coupling,
       mim_cc144_equal and mim_cc144_coupling of ``signoff/primitives.toml``
       (bench ``benches/primitives/mim_balance.tcl`` on the extracted
       cells), met in the signoff run on 978259f at 0.0089 %, 0.2476 %,
       0.0513 fF, 0.0255 % and 0.0813 fF. The fault mim_tracks_equal must
       fail mim_cc112_sum. ``tests/mim_balance.test`` holds the bench to
       plain capacitors and the kit's unit by hand.
   * - repair 2
     - NMOS body on its sources
     - diff_pair and mirror_array took ``body S`` on an NMOS (dp_lvt_cc),
       and the p-tap ring then tied S to the substrate, which is VSS on a
       chip.
     - ``body S`` is refused on every NMOS device with a message that names
       the key. dp_lvt_cc is on VSS. No isolated p-well is drawn.
     - ``tests/mos.test``, cases ``mos-dp-body-s-*``, ``mos-mir-body-s-*``
       and ``mos-*-body-lower_s-*`` (NMOS refused, PMOS taken), and the
       signoff run on 978259f (dp_lvt_cc clean in drc and lvs).
   * - repair 3
     - pd_rs0 on hierarchical netlists
     - ``benches/pd_rs0.tcl`` refused a nested ``.subckt``, did not follow
       ``.include`` and misread ``$`` and ``//`` comments. A unit of
       res_generic_pd behind any of these kept the card's rs and broke the
       DC solution.
     - The writer walks includes, nested and repeated subcircuits and both
       comment forms, and refuses what it cannot read with the line.
     - ``tests/pd_rs0.test``, cases ``pd_rs0-8.1`` to ``pd_rs0-8.14``
       (includes and library sections), ``pd_rs0-9.1`` to ``pd_rs0-9.6``
       (nested and repeated subcircuits), ``pd_rs0-10.1`` to
       ``pd_rs0-10.3`` (comments), ``pd_rs0-8.14`` (a unit two subcircuits
       deep in a nested definition of an included file), and
       ``pd_rs0-3.5`` and ``pd_rs0-9.6``, which run such netlists in
       ngspice with the written lines against the hand value.
   * - repair 4
     - Limits of the geometry checker
     - A unit's centre was its box centre, a unit on an unlabelled net and a
       label on no shape passed unseen, and a ring merged with the units'
       own taps read open.
     - Area centroids, and a finding for a unit on no labelled net and for a
       label on no shape. The merged ring is not mended.
     - ``tests/geomcheck/test_geomcheck.py``, cases
       ``test_unit_centre_at_its_area_centroid``,
       ``test_unit_on_an_unlabelled_net`` and ``test_label_on_no_shape``.
       ``test_ring_merged_with_unit_collectors`` fails and is listed in
       ``signoff/pending`` as a miss.

Study runs
==========

The study decks of ``benches/study`` are short runs that show findings 12 and
13 and the three cases. ``make study`` runs each through
``benches/study/run.tcl`` with PDK_ROOT set, in ngspice 45 with one thread.
The driver writes the rs = 0 lines of ``benches/pd_rs0.tcl`` and their probe
where a deck that holds res_generic_pd marks them (``* pd_rs0 lines N`` and
``* pd_rs0 probe``), and fails on an ngspice error, a count of units other
than N or a failed junction check. A deck without res_generic_pd runs as
``ngspice -b NAME.sp`` would run it. The
decks that use the kit load its combined models of one corner file by file
through ``corners.lib``, as signoff does. The corners are those of the bandgap
specification: tt, ss with resistors and capacitors high, and ff with them
low. Temperatures are in C. Each figure below is printed by the run named in
its section.

res_tc.sp
---------

``res_tc.sp`` applies 0.1 V across one resistor of each kind and
sweeps it from -40 to 85 C at tt. It prints R at -40, 27 and 85 C, the tc1 of
the parabola through those three points about 27 C, and the body coefficient
of the model card moved to 27 C. It shows case 1 and finding 13.

.. list-table::
   :header-rows: 1

   * - Resistor
     - R(-40), kohm
     - R(27), kohm
     - R(85), kohm
     - Fitted tc1, /K
     - Card tc1, /K
   * - res_xhigh_po, 0.35 x 20 um
     - 147.300
     - 147.306
     - 147.290
     - -7.3e-7
     - -2.471e-3
   * - res_high_po, 0.35 x 20 um
     - 20.288
     - 20.862
     - 21.538
     - +4.90e-4
     - +5.07e-4
   * - res_generic_pd, 1 x 100 um
     - 18.161
     - 19.622
     - 21.200
     - +1.259e-3
     - +1.250e-3

- res_xhigh_po: ngspice applies none of the body coefficient. The body is a
  resistor whose value is an expression of its own voltage. The -7.3e-7 /K
  that remains is the coefficient of the two heads (-4.8e-4 /K about 27 C,
  by hand from the card) on their 0.15 % of the resistance.
- res_high_po: the coefficient is applied. The head carries 3.4 % of the
  resistance and has no coefficient, which gives 5.07e-4 x 0.966 =
  4.90e-4 /K.
- res_generic_pd: the coefficient is applied about 27 C instead of the 30 C
  of the card. ngspice warns "unrecognized parameter (tref) - ignored" and
  takes tc1 = 1.259e-3 /K and tc2 = 2.204e-6 /K2 about its nominal 27 C.

The same run prints the card ratios of the res_xhigh_po body, R1(-40)/R1(27)
= 1.178 and R1(85)/R1(27) = 0.866.

res_ratio_tt.sp, res_ratio_ss.sp, res_ratio_ff.sp
-------------------------------------------------

``res_ratio_tt.sp`` and its ss and ff twins (body in
``res_ratio.cir``) read R1 as res_xhigh_po 0.35 x 73.2 um (209 squares drawn)
and R3 as res_generic_pd 1 x 5500 um, with 0.1 V across each at 27 C. R3 is
read by an ammeter at its grounded end. The resistance of the device, also
printed, agrees with it within 3e-5 at each corner. The runs show case 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - R1, kohm
     - R3, kohm
     - R3/R1
     - R3/R1 against tt
   * - tt
     - 539.71
     - 1079.16
     - 1.9995
     -
   * - ss
     - 620.66
     - 1195.40
     - 1.9260
     - -3.7 %
   * - ff
     - 458.76
     - 952.02
     - 2.0752
     - +3.8 %

R1 moves by 15.0 % either way. R3 moves by +10.8 and -11.8 %, where the
p-diffusion sheet moves by 15.7 % and the active-width bias of the corner
takes back part of it.

With each resistor at its extreme from these reads (arithmetic only), R1 low
with R3 at tt gives R3/R1 = 2.352 (+17.6 %). R3 high with R1 low gives 2.606
(+30.3 %), and R3 low with R1 high gives 1.534 (-23.3 %). An opposite spread
moves the ratio six to eight times as far as the corners of the kit do.

core_tc.sp
----------

``ngspice -b core_tc.sp`` runs the arithmetic of the core (DORIC
architecture, section 5, eq. 7 and 8) at tt with the PNPs of the kit, an ideal
amplifier and ideal resistors. R1 = 539.7 kohm and R3 = 1079.2 kohm, the
values that ``res_ratio_tt.sp`` reads (R3/R1 = 2), and R3 carries the
coefficients that ngspice applies to res_generic_pd. One op is solved at each
of -40, 27 and 85 C. The core runs at 101.2 nA at 27 C, and dVEB reads 42.55,
54.60 and 65.09 mV. The added rise of each case is taken against case a, it
is halved at VREF (the divider halves V_CTAT), and it is given in ppm/C of a
0.6 V VREF over 125 C. Cases a and b show case 1 and finding 13, and cases c
to e show case 2.

.. list-table::
   :header-rows: 1

   * - Case
     - R1
     - R3
     - V_R3 at -40, 27, 85 C, or rise against case a
     - Added at VREF
   * - a
     - tt, flat as simulated
     - tt
     - 78.72, 109.16, 140.60 mV, rise 61.88 mV
     -
   * - b
     - tt, card coefficient (tc1 = -2.471e-3 /K, tc2 = 2.713e-6 /K2 about
       27 C)
     - tt
     - 66.90, 109.16, 162.35 mV, rise 95.46 mV, 33.6 mV more than case a
     - 16.8 mV, 224 ppm/C
   * - c
     - ff (low)
     - tt
     - 10.9 mV more rise on V_CTAT
     - 5.5 mV, 73 ppm/C
   * - d
     - ff (low)
     - ss (high)
     - 18.8 mV more rise on V_CTAT
     - 9.4 mV, 125 ppm/C
   * - e
     - ss (high)
     - ff (low)
     - 14.4 mV less rise on V_CTAT
     - 7.2 mV, 96 ppm/C

The tc_box limit is 60 ppm/C. Case d is 1.7 times case c, and case e is 1.3
times case c. By the same arithmetic the 3.7 % of the ss and ff corners of the
kit moves VREF by about 1.1 mV, 15 ppm/C.

These operating points are not sound by the rule of finding 15. In a plain
``ngspice -b core_tc.sp`` run on commit 074536d, the first op of each
temperature ends by a transient op after dynamic gmin, true gmin and source
stepping have failed. The same core run alone (case a only) reads dVEB
65.1238 mV at 85 C where the five-case deck reads 65.0944 mV, and V_R3
140.666 mV where it reads 140.602 mV. A ``.nodeset`` of the loop, a larger
amplifier gain or more iterations (``itl1``) did not remove the fallback in
scratch runs. The driver of ``make study`` rejects a log that shows failed
stepping or a transient op, so ``make study`` fails on ``core_tc.sp`` and
runs the other six decks. The core runs of the sizing (``sizing/core.sp``,
with kit resistor strings and a gain of 1e6) pass the same rule in the run
of ``doc/sizing.md``, which takes a true gmin stepping that completes after
a failed dynamic one (case ``pd_rs0-7.2``).

startup_hold.sp
---------------

``ngspice -b startup_hold.sp`` uses no device of the kit and runs at 27 C. The
bandgap does not exist yet, and a stand-in block shows what ngspice does at
t = 0. It holds V_BIAS (1 pF) and a start-up sense node SN, charged from VDD
through 1 Mohm into 10 pF, which sits at VDD in the zero-current state. The
run shows case 3.

- With ``.ic`` V_BIAS = VDD and ``uic``, as first planned: at t = 0,
  VDD = 1.8 V, V_BIAS = 1.8 V and SN = 0.2 mV. SN reads 1.14 V at 10 us, and
  the start-up node charges as at power-up.
- With a switch that holds V_BIAS at VDD and no ``uic``: at t = 0,
  V_BIAS = 1.8 V and SN = 1.8 V. SN still reads 1.8 V when the switch opens
  at 1.01 us, and all nodes start settled.

pd_dc.sp
--------

``pd_dc.sp`` places res_generic_pd 1 x 5500 um in an n-well on
1.8 V, in series with an ideal 1 Mohm from 0.7 V, at tt and 27 C. Each of the
two parasitic p-diffusion to n-well diodes of the device carries the series
resistance of the card, rs = 900e-12, scaled by area. The run shows
finding 12.

- With the card as given, the divider reads 1.33 mV where the resistance of
  the device, 1.0792 Mohm, gives 0.3367 V. The source delivers 244,139 nA
  while 1.33 nA flows through the 1 Mohm, and the solution breaks
  Kirchhoff's current law.
- With rs set to 0 in both diodes (``altermod``), it reads 0.3367 V, and the
  two currents agree (336.669 and 336.671 nA).

The study decks that hold res_generic_pd (``res_tc.sp`` and
``res_ratio.cir``) set rs = 0 on both diodes of each unit and read its current
at the grounded end. Their printed figures are the same in each digit with and
without the rs = 0 lines (runs of both forms of the decks on 2026-12-25).

The junction currents do not show the break. With the card as given and
with rs = 0 alike, each diode of the nested chain of ``tests/pd_rs0.test``
reads 1 to 2 pA, most of it the 1e-12 S of gmin across the reverse bias
(cases ``pd_rs0-3.1`` and ``pd_rs0-3.4``). The probe of pd_rs0 therefore
prints the rs of each diode with its current, and its check fails on a
diode whose rs is not 0.

Since commit 2b872d2 the rs = 0 lines of the three decks are written by
pd_rs0 at their marks. ``make study`` on commit 77cad0e printed each figure
of the seven decks the same in each digit as ``ngspice -b`` on the decks
with the hand-written lines of commit d27209a. Its largest junction
currents were 1.49 pA (``pd_dc.sp``, second op), 1.82 pA (``res_ratio``, at
each corner) and 3.23 pA (``res_tc.sp``, at 85 C, the last point of the
sweep).
