* the chain of pd_nested.sp read through .include: pd_chain from cells/,
* its pd_pair defined inside it, and the pair's second unit one include deeper
* four units of 1 x 1375 um in an n-well on 1.8 V, in series with 1 Mohm from 0.7 V

* a pd_pair of plain resistors at the top, which pd_chain's own pd_pair hides
.subckt pd_pair t1 t2 nw
R1 t1 t2 1k
.ends pd_pair

.include cells/chain.sp

Vnw nw 0 1.8
Va  a 0 0.7
Xbg a b nw pd_chain
Rb  b 0 1meg
