* first_over, DA 3.1 % above DB
*
* nfet_g5v0d10v5 at l 1 um, w 2 um (nhv_model.40, tt): cjs 8.31e-4 F/m2,
* cjsws 8.643094e-11 F/m, cjswgs 5.47776e-11 F/m. One terminal of 0.28 um2 and 2.28 um:
*   8.31e-4 * 0.28e-12 + 8.643094e-11 * 0.28e-6 + 5.47776e-11 * 2e-6
*   = 0.2326800 + 0.0242007 + 0.1095552 = 0.3664359 fF
* DA: X0 drain 0.3664359 + Cw0 1.4955641 + Cw1 0.2 = 2.0620000 fF
* DB: X1 source 0.3664359 + Cw1 0.2 + Cw2 1.4335641 = 2.0000000 fF
* (2.062 - 2.000) / 2.000 = 3.1 %
* X1's drain (on S) is larger, so a swap of drain and source would give DB 2.4389168 fF.
.subckt first_over DA DB GA GB S B
X0 DA__label0xt0 GA__label2xt0 S__label4xt0 B__label5xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 S__label4xt1 GB__label3xt0 DB__label1xt0 B__label5xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=1
Rw0 DA DA__label0xt0 12.5
Rw1 DB DB__label1xt0 12.5
Rw2 S__label4xt0 S__label4xt1 8.2
Cw0 B DA__label0xn0 1.4955641e-15
Cw1 DA__label0xt0 DB__label1xt0 2e-16
Cw2 B DB__label1xn0 1.4335641e-15
Cw3 GA__label2xt0 S__label4xt0 1e-16
.ends first_over
