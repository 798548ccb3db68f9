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
    r3_l                 96.85
    r3_units             109
    r3_dummies           2
    trim_taps            {49 53 57 61 65 69 73 77 81 85 89 93 97 101 105 109}
    trim_default         8
    ptat_fet             pfet_01v8_lvt
    ptat_w               4
    ptat_l               16
    ptat_fingers         {{4 12} {4 15} {4 16}}
    mirror_fingers       {q1 8 q2 8 amp 4 buffer 4 ptat1 4 ptat2 4 ptat3 4}
    mirror               {fet pfet_01v8_lvt w 4 l 20 series 1}
    tail                 {fet nfet_01v8 w 2 l 8}
    amp                  {fet nfet_01v8_lvt w 8 l 8 fingers 6}
    buffer               {fet nfet_01v8_lvt w 2 l 2 fingers 1}
    divider              {fet nfet_01v8 w_upper 2 w_lower 2 l 20 series 2}
    ptat_load            {fet nfet_01v8 w 1 l 16 fingers 4}
    startup              {pullup {fet pfet_01v8 w 0.42 l 20 count 8} sense {fet nfet_01v8 w 0.42 l 10} switch {fet nfet_01v8 w 0.42 l 4}}
    trim_switch          {w 0.42 l 0.15}
    vref_cap_pf          0
    drain_resistor       {device res_high_po_0p35 l 192.42 units 16}
    vref_cap_max_pf      13.67
}
