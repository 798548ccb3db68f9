* dp_hv_odd: written by doric (make primitives); 3:6 pair of sky130_fd_pr__nfet_g5v0d10v5, w 2 um, l 0.5 um a finger, ABBA, 2 dummy unit(s) at each end of each row, body on GND
.subckt dp_hv_odd D1 D2 G1 G2 S GND
XA1 D1 G1 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XA2 D1 G1 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XA3 D1 G1 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XB1 D2 G2 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XB2 D2 G2 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XB3 D2 G2 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XB4 D2 G2 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XB5 D2 G2 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XB6 D2 G2 S GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XD1 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XD2 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XD3 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XD4 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends dp_hv_odd
