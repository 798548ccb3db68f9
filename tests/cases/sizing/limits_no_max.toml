# The specification of the DORIC bandgap: a curvature-compensated sub-1.8 V
# bandgap after the reference architecture of "A sub-1V 78-nA bandgap
# reference with curvature compensation" (section 2, Fig. 6).
# Locked. The project copies this file unchanged and includes it from
# signoff/bandgap.toml. No limit here is ever revised.
#
# Every binding row holds on the extracted layout at tt, ss and ff.
# The extreme corners also take the resistors and capacitors to their
# own extremes (slow with high, fast with low). Rows that name
# temperatures hold at each of them; the tc bench sweeps -40 to 85 C
# itself. Benches are plain ngspice decks that instantiate the cell
# "bandgap" and print "name = number".

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

# ---- binding rows --------------------------------------------------------

[[spec]]
name = "tc_box"
figure = "tc.tc_box_ppm"
cell = "bandgap"
max = 60
unit = "ppm/C"
about = "box TC of VREF from -40 to 85 C at 1.8 V: (max - min) / (mean * 125 C)"

[[spec]]
name = "iq"
figure = "op.idd_ua"
cell = "bandgap"
max = 2.0
unit = "uA"
about = "supply current of the whole bandgap at 1.8 V and 27 C"
at = {temp = 27, vdd = 1.8}

[[spec]]
name = "psrr"
figure = "psrr.psrr_100hz_db"
cell = "bandgap"
max = -50
unit = "dB"
about = "VREF over VDD ripple at 100 Hz"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "line"
figure = "line.dvref_mv"
cell = "bandgap"
max = 1.0
unit = "mV"
about = "largest |VREF(VDD) - VREF(1.8 V)| for VDD from 1.5 to 1.8 V"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "mc"
figure = "op.vref_v"
cell = "bandgap"
samples = 30
statistic = "sigma/mean"
max = 0.010
unit = "1"
about = "sigma/mean of VREF over 30 fixed-seed mismatch samples at 27 C (1.0 %)"
at = {temp = 27, vdd = 1.8}

[[spec]]
name = "startup"
figure = "startup.t_settle_us"
cell = "bandgap"
max = 300
unit = "us"
about = "from the start of a 10 us supply ramp until VREF stays within 1 % of its settled value; also from the zero-current state with VDD up; a VREF that never settles inside the vref window reads as the whole transient"
at = {temp = [-40, 27, 85], vdd = [1.5, 1.8]}

[[spec]]
name = "vref"
figure = "op.vref_v"
cell = "bandgap"
min = 0.55
unit = "V"
about = "VREF at 1.8 V and 27 C: the architecture restores about V_BG/2"
at = {temp = 27, vdd = 1.8}

[[spec]]
name = "divider"
figure = "op.divider_err_mv"
cell = "bandgap"
min = -3
max = 3
unit = "mV"
about = "V(VCTAT_HALF) - V(VCTAT)/2: the divider's error, which moves VREF one for one"
at = {temp = [-40, 27, 85], vdd = 1.8}

# ---- stretch rows: measured and printed, they gate nothing -----------------

[[spec]]
name = "tc_trim"
figure = "trim.tc_box_ppm"
cell = "bandgap"
max = 15
unit = "ppm/C"
stretch = true
about = "box TC from -40 to 85 C with the best code of the 4-bit R3 trim"

[[spec]]
name = "tc_mc"
figure = "tc.tc_box_ppm"
cell = "bandgap"
samples = 30
max = 60
unit = "ppm/C"
stretch = true
about = "box TC in every one of the 30 fixed-seed mismatch samples"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
cell = "bandgap"
unit = "uVrms"
stretch = true
about = "VREF noise integrated from 0.1 to 10 Hz at 27 C"
at = {temp = 27}

[[spec]]
name = "area"
figure = "bandgap.area_um2"
max = 50000
unit = "um2"
stretch = true
about = "area of the bandgap layout (0.05 mm2)"
