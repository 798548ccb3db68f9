# the bandgap's R1 as the sizing sets it
source [file join [file dirname [file dirname [file normalize [info script]]]] blocks bandgap sizes.tcl]
set r1 [list device [dict get $sizes r1_device] l [dict get $sizes r1_l] units [dict get $sizes r1_units] \
    pattern ABBA dummies 1 body VSS]

# the bandgap's three ptat pairs, each in its own n-well on its common source
foreach k {1 2 3} ratio [dict get $sizes ptat_fingers] {
    set ptat$k [list device [dict get $sizes ptat_fet] w [dict get $sizes ptat_w] l [dict get $sizes ptat_l] \
        fingers [lindex $ratio 0] fingers_b [lindex $ratio 1] pattern ABBA dummies 1 body S]
}

# the core's pmos mirror: q1, q2 and the amplifier's leg
set unit [dict get $sizes mirror]
if {[dict get $unit series] != 1} { error "sizes.tcl stacks the mirror unit [dict get $unit series] high; mirror_array draws no stack" }
set mirror [list device [dict get $unit fet] w [dict get $unit w] l [dict get $unit l] \
    ratios [lmap branch {q1 q2 amp} {dict get $sizes mirror_fingers $branch}] pattern symmetric dummies 1 body VDD]

# the amplifier's input pair
set amp [dict get $sizes amp]
set a1 [list device [dict get $amp fet] w [dict get $amp w] l [dict get $amp l] fingers [dict get $amp fingers] \
    pattern cc2x2 dummies 1 body VSS]

# cell, primitive, parameter dict
set sweep [list \
    {gr_ptap_min       guard_ring {kind ptap width 0.27 height 0.52 ring 0.29 net VSS}} \
    {gr_ntap_typ       guard_ring {kind ntap width 4.00 height 3.00 ring 0.48 net VDD}} \
    {gr_ptap_odd       guard_ring {kind ptap width 12.35 height 1.005 ring 0.41 net GND}} \
    {pnp_w0p68_n4      pnp_array {device W0p68L0p68 ratio 4}} \
    {pnp_w3p40_n8      pnp_array {device W3p40L3p40 ratio 8}} \
    {pnp_w0p68_n24     pnp_array {device W0p68L0p68 ratio 24 dummy_rings 2 ring 0.515}} \
    {pnp_w0p68_n8_nogr pnp_array {device W0p68L0p68 ratio 8 guard_ring none}} \
    {pnp_w3p40_n4_d2   pnp_array {device W3p40L3p40 ratio 4 dummy_rings 2}} \
    {res_xhigh_min     res_array {device res_xhigh_po_0p35 l 0.51 units 1 pattern ABAB dummies 1 body VSS}} \
    [list res_bgr_r1   res_array $r1] \
    {res_bgr_r3        res_array {device res_generic_pd w 0.42 l 74.00 units 32 pattern ABAB dummies 1 body VDD ring 0.48}} \
    {res_high_odd      res_array {device res_high_po_0p69 l 7.37 units 3 pattern ABBA dummies 2 body GND ring 0.41}} \
    {dp_n_min          diff_pair {device nfet_01v8 w 0.42 l 0.15 fingers 1 fingers_b 2 dummies 0 body VSS ring 0.29}} \
    [list dp_bgr_ptat1 diff_pair $ptat1] \
    [list dp_bgr_ptat2 diff_pair $ptat2] \
    [list dp_bgr_ptat3 diff_pair $ptat3] \
    [list dp_a1_in     diff_pair $a1] \
    {dp_lvt_cc         diff_pair {device nfet_01v8_lvt w 0.42 l 0.15 fingers 2 pattern cc2x2 dummies 1 body VSS}} \
    {dp_hv_odd         diff_pair {device nfet_g5v0d10v5 w 2.00 l 0.50 fingers 3 fingers_b 6 pattern ABBA dummies 2 body GND ring 0.41}} \
    {mir_n_min         mirror_array {device nfet_01v8 w 0.42 l 0.15 ratios {1 1} pattern interleaved dummies 0 body VSS ring 0.29}} \
    [list mir_bgr      mirror_array $mirror] \
    {mir_hv_il         mirror_array {device pfet_g5v0d10v5 w 3.00 l 1.00 ratios {1 2 3} unit 2 pattern interleaved dummies 2 body S}} \
    {mim_min           mim_array {w 2.00 l 3.33 rows 1 columns 2 caps {1 1}}} \
    {mim_w5_cc112      mim_array {w 5.00 l 6.03 rows 4 columns 4 caps {4 4 8}}} \
    {mim_w3_cc144      mim_array {w 3.00 l 4.68 rows 3 columns 3 caps {1 4 4} tracks {1 1 1}}} \
    {mim_w4_sp39       mim_array {w 4.00 l 3.33 rows 3 columns 4 caps {3 9} tracks {1 1}}} \
]
