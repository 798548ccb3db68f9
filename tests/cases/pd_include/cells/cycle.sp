* the second half of the cycle of ../cycle.sp
.include ../cycle.sp
