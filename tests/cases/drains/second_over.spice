* second_over, DB 3.1 % above DA, with pfets and a dummy on DA
*
* pfet_g5v0d10v5 at l 1 um, w 2 um (phv_model.33, tt): cjs 7.408e-4 F/m2,
* cjsws 9.998065e-11 F/m, cjswgs 1.478689e-10 F/m (gate edge of 2 um: 0.2957378 fF).
*   0.28 um2, 2.28 um: 0.2074240 + 0.0279946 + 0.2957378 = 0.5311564 fF
*   0.57 um2, 4.57 um: 0.4222560 + 0.2569503 + 0.2957378 = 0.9749441 fF
*   0 um2, 0 um:       0 + 0 + 0.2957378                 = 0.2957378 fF
* DA: X0 drain 0.5311564 + X2 drain 0.9749441 + X2 source 0.2957378 + Cw0 1.0 + Cw1 0.1981617
*     = 3.0000000 fF
* DB: X1 drain 0.5311564 + Cw1 0.1981617 + Cw2 2.3636819 = 3.0930000 fF
* (3.093 - 3.000) / 3.000 = 3.1 %
.subckt second_over DA DB GA GB S B
X0 DA__label0xt0 GA__label2xt0 S__label4xt0 B__label5xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X1 DB__label1xt0 GB__label3xt0 S__label4xt1 B__label5xt1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=1
X2 DA__label0xt1 B__label5xt2 DA__label0xt2 B__label5xt3 sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0 ps=0 w=2 l=1
Rw0 DA DA__label0xn0 3.1
Rw1 DA__label0xn0 DA__label0xt0 7.9805
Rw2 DA__label0xn0 DA__label0xt1 7.9805
Rw3 DA__label0xt1 DA__label0xt2 17.6
Rw4 DB DB__label1xt0 44.7
Cw0 B DA__label0xn0 1e-15
Cw1 DA__label0xt1 DB__label1xn0 1.981617e-16
Cw2 B DB__label1xn0 2.3636819e-15
Cw3 GB__label3xt0 S__label4xt1 1.2e-16
.ends second_over
