* within, DA 2.9 % above DB, with continuation lines
*
* nfet_g5v0d10v5 at l 1 um, w 2 um: one terminal of 0.28 um2 and 2.28 um is
* 0.2326800 + 0.0242007 + 0.1095552 = 0.3664359 fF (see first_over.spice).
* DA: X0 drain 0.3664359 + Cw0 1.4915641 + Cw1 0.2 = 2.0580000 fF
* DB: X1 drain 0.3664359 + Cw1 0.2 + Cw2 1.4335641 = 2.0000000 fF
* (2.058 - 2.000) / 2.000 = 2.9 %
.subckt within DA DB GA GB
+ S B
X0 DA__label0xt0 GA__label2xt0 S__label4xt0 B__label5xt0 sky130_fd_pr__nfet_g5v0d10v5
+ ad=0.28 pd=2.28 as=0.28 ps=2.28
+ w=2 l=1
X1 DB__label1xt0 GB__label3xt0 S__label4xt1 B__label5xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
Rw0 DA DA__label0xt0 12.5
Rw1 DB DB__label1xt0 12.5
Cw0 B DA__label0xn0 1.4915641e-15
Cw1 DA__label0xt0
+ DB__label1xt0 2e-16
Cw2 B DB__label1xn0 1.4335641e-15
.ends within
.end
