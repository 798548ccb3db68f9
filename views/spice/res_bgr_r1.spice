* res_bgr_r1: written by doric (make primitives); two resistors of 8 unit(s) of sky130_fd_pr__res_high_po_0p35, l 44.72 um, ABBA, 1 dummy unit(s) a side, guard ring on VSS
.subckt res_bgr_r1 A1 A2 B1 B2 VSS
XA1 A1 A_1 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA2 A_1 A_2 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA3 A_2 A_3 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA4 A_3 A_4 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA5 A_4 A_5 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA6 A_5 A_6 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA7 A_6 A_7 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XA8 A_7 A2 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB1 B1 B_1 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB2 B_1 B_2 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB3 B_2 B_3 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB4 B_3 B_4 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB5 B_4 B_5 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB6 B_5 B_6 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB7 B_6 B_7 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XB8 B_7 B2 VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=44.72
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=44.72
.ends res_bgr_r1
