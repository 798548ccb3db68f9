* dp_lvt_cc: written by doric (make primitives); 2:2 pair of sky130_fd_pr__nfet_01v8_lvt, w 0.42 um, l 0.15 um a finger, cc2x2, 1 dummy unit(s) at each end of each row, body on VSS
.subckt dp_lvt_cc D1 D2 G1 G2 S VSS
XA1 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XA2 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB1 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XB2 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends dp_lvt_cc
