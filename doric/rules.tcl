namespace eval doric::rules {
    # sky130A periphery rules, um
    variable r [dict create \
        nwell.1      0.84 \
        nwell.2a     1.27 \
        difftap.1    0.15 \
        difftap.3    0.27 \
        difftap.8    0.18 \
        difftap.10   0.18 \
        difftap.15a  0.30 \
        difftap.15b  0.37 \
        difftap.17   0.33 \
        difftap.19   0.33 \
        poly.2       0.21 \
        licon.1      0.17 \
        licon.2      0.17 \
        licon.5c     0.06 \
        licon.7      0.12 \
        li.1         0.17 \
        li.3         0.17 \
        ct.1         0.17 \
        ct.2         0.19 \
        m1.1         0.14 \
        m1.2         0.14 \
        m1.3b        0.28 \
        m1.4         0.03 \
        m1.5         0.06 \
        m1.7         0.14 \
        via.1a       0.15 \
        via.2        0.17 \
        via.4a       0.055 \
        via.5a       0.085 \
        m2.1         0.14 \
        m2.2         0.14 \
        via2.1a      0.20 \
        via2.2       0.20 \
        via2.4       0.04 \
        via2.5       0.085 \
        m3.1         0.30 \
        m3.2         0.30 \
        m3.4         0.065 \
        capm.2a      0.84 \
        capm.4       0.14 \
        via3.1       0.20 \
        via3.4       0.06 \
        via3.5       0.09 \
        m4.1         0.30 \
        m4.2         0.30 \
        m4.3         0.065 \
        via4.4       0.19 \
        m5.1         1.60 \
        m5.2         1.60 \
        m5.3         0.31 \
        xhrpoly.gap  0.48 \
        rdp.gap      0.28 \
        poly.9       0.48 \
        LU.3         15.0 \
        licon.magic  0.17 \
        mcon.magic   0.17 \
        via1.magic   0.26 \
        via2.magic   0.28 \
        via3.magic   0.32 \
        via4.magic   1.18 \
    ]
    # xhrpoly.gap and rdp.gap are no kit rules: the generator's gap at nx 2
    # poly.9: poly resistor to diffusion or tap
    # LU.3: p+ diffusion to n-tap; the kit's deck checks it only under the chip's top marker
    # *.magic: the smallest contact magic accepts, cut plus metal enclosure
}

# rule value, um
proc doric::rule {name} {
    variable rules::r
    if {![dict exists $rules::r $name]} {
        error "doric: no design rule named $name in rules.tcl"
    }
    return [dict get $rules::r $name]
}
