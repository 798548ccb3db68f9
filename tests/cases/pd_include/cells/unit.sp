* second half of pd_pair
XR2 mid t2 nw SKY130_FD_PR__RES_GENERIC_PD
+ w=1 l=1375 // second half
