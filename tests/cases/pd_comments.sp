* end-of-line comments as ngspice 45 cuts them: ';' and '//' anywhere, '$'
* after a blank or a comma, none of them inside quotes
Vnw nw 0 1.8

* units
Xa1 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375 $ a tail
Xa2 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375 // a tail
Xa3 a b$1 nw sky130_fd_pr__res_generic_pd w=1 l=1375
Xa4 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375 tag='$ ; // in quotes' m=1
Xa5 a b nw
$ a comment line among continuation lines
+ sky130_fd_pr__res_generic_pd w=1 $ l=5
+ l=1375

* the device name cut off: no units
Xb1 a b nw $ sky130_fd_pr__res_generic_pd w=1 l=1375
Xb2 a b nw // sky130_fd_pr__res_generic_pd w=1 l=1375
Xb3 a b nw;sky130_fd_pr__res_generic_pd w=1 l=1375
$ Xb4 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
  // Xb5 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
# Xb6 a b nw sky130_fd_pr__res_generic_pd w=1 l=1375
