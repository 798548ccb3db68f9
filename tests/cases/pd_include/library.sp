* units from the tt section of a library, whose units.sp it includes from its own folder
* three units of 1 x 1375 um in an n-well on 1.8 V, in series with 1 Mohm from 0.7 V
.lib lib/units.lib tt $ the typical section
Vnw nw 0 1.8
Va  a 0 0.7
Xt  a b nw pd_lib
Rb  b 0 1meg
