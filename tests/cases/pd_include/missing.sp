* an include of a file that is not there
Vnw nw 0 1.8
.include cells/absent.sp
Xbg a b nw pd_chain
