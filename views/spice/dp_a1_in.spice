* dp_a1_in: written by doric (make primitives); 6:6 pair of sky130_fd_pr__nfet_01v8_lvt, w 8 um, l 8 um a finger, cc2x2, 1 dummy unit(s) at each end of each row, body on VSS
.subckt dp_a1_in D1 D2 G1 G2 S VSS
XA1 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XA2 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XA3 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XA4 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XA5 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XA6 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XB1 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XB2 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XB3 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XB4 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XB5 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XB6 D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8
.ends dp_a1_in
