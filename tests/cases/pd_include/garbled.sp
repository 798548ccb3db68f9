* an included unit whose '$' comment cuts its braced length, as ngspice cuts it
Vnw nw 0 1.8
.include cells/garbled.sp
