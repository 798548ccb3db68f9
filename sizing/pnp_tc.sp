pnp_tc: Q1 and the N-unit Q2 at the design current, proportional to T
@header@

B1  0 e1 I = @current@ * (temper + 273.15) / @tr@
Xq1 0 0 e1 sky130_fd_pr__pnp_05v5_@device@
@q2@

.control
@loop@
.endc

.end
