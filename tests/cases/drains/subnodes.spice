* subnodes, one net under several node names
*
* DA: X0 drain 0.3664359 fF (0.28 um2, 2.28 um, see first_over.spice)
*     + Cw0 on DA itself 0.3 + Cw1 on DA__label0xt3 0.1 = 0.7664359 fF
* Cw2 lies between two nodes of DA and adds nothing. Cw3 is on net DA2, not DA.
* SHIELD and DA2 are on no device terminal.
.subckt subnodes DA G S B
X0 DA__label0xt3 G S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=1
Rw0 DA DA__label0xt3 10.5
Cw0 B DA 3e-16
Cw1 B DA__label0xt3 1e-16
Cw2 DA DA__label0xt3 5e-15
Cw3 B DA2__label1xn0 2e-16
Cw4 B SHIELD 4e-16
.ends subnodes
