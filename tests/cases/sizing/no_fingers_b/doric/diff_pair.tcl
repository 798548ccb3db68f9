namespace eval doric::diff_pair_spec {
    variable spec {
        {device    enum {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt
                         nfet_g5v0d10v5 pfet_g5v0d10v5} -}
        {w         um   {0.42 20}      -}
        {l         um   {0.15 20}      -}
        {fingers   int  {1 16}         -}
        {pattern   enum {ABBA cc2x2}   ABBA}
        {dummies   int  {0 4}          1}
        {body      net  {}             -}
        {ring      um   {0.29 10}      0.34}
        {kit       word {}             sky130A}
    }
}

