# written by make sizing (tclsh sizing/size.tcl); the schematic and the layout read it, nothing is retyped
set sizes {
    pnp_device           W3p40L3p40
    n                    8
    current_na           150.0
    r1_device            res_high_po_0p35
    r1_l                 44.72
    r1_units             8
    r3_device            res_generic_pd
    r3_w                 0.70
    r3_l                 98.75
    r3_units             89
    r3_dummies           2
    trim_taps            {44 47 50 53 56 59 62 65 68 71 74 77 80 83 86 89}
    trim_default         7
    ptat_fet             pfet_01v8_lvt
    ptat_w               20
    ptat_l               1
    ptat_fingers         {{2 7} {2 9} {2 15}}
    mirror_fingers       {q1 4 q2 4 amp_a 4 amp_b 4 divider 2 buffer 2 ptat1 2 ptat2 2 ptat3 1}
    vref_cap_max_pf      6.84
}
