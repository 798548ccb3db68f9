* cells/pick_from.sp includes pick.sp, which ngspice 45 looks for in the
* folder it runs in (this one) before cells/
* one unit of 1 x 1375 um in an n-well on 1.8 V, in series with 1 Mohm from 0.7 V
.include cells/pick_from.sp
Vnw nw 0 1.8
Va  a 0 0.7
Rb  b 0 1meg
