* mir_n_min: written by doric (make primitives); mirror of sky130_fd_pr__nfet_01v8, w 0.42 um, l 0.15 um a unit, ratios 1:1 of 1 unit(s), interleaved, 0 dummy unit(s) at each end, body on VSS
.subckt mir_n_min G S D1 D2 VSS
XM1_1 D1 G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2_1 D2 G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mir_n_min
