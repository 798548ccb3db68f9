xhigh_tc: one res_xhigh_po_0p35 unit over temperature at tt
@header@

* 0.1 V across the unit, its third pin on ground as in res_tc
Vr r 0 0.1
Xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50

.control
@loop@
.endc

.end
