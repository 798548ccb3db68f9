* mir_hv_il: written by doric (make primitives); mirror of sky130_fd_pr__pfet_g5v0d10v5, w 3 um, l 1 um a unit, ratios 1:2:3 of 2 unit(s), interleaved, 2 dummy unit(s) at each end, body on S
.subckt mir_hv_il G S D1 D2 D3
XM1_1 D1 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM1_2 D1 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM2_1 D2 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM2_2 D2 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM2_3 D2 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM2_4 D2 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM3_1 D3 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM3_2 D3 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM3_3 D3 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM3_4 D3 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM3_5 D3 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XM3_6 D3 G S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XD1 S S S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XD2 S S S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XD3 S S S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
XD4 S S S S sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1
.ends mir_hv_il
