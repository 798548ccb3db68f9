* dp_n_min: written by doric (make primitives); 1:2 pair of sky130_fd_pr__nfet_01v8, w 0.42 um, l 0.15 um a finger, ABBA, 0 dummy unit(s) at each end of each row, body on VSS
.subckt dp_n_min D1 D2 G1 G2 S VSS
XA1 D1 G1 S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1 D2 G2 S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2 D2 G2 S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dp_n_min
