* garbled, first_over with a capacitor line cut in two
.subckt garbled DA DB GA GB S B
X0 DA__label0xt0 GA__label2xt0 S__label4xt0 B__label5xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 S__label4xt1 GB__label3xt0 DB__label1xt0 B__label5xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
Cw0 B DA__label0xn0 1.4955641e-15
Cw1 DA__label0xt0 DB__label1xt0 2e-16
Cw2 B DB__label1xn0 1.43356 41e-15
.ends garbled
