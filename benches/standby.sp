Supply current of the sram array holding data with the clock stopped

* Written by calm/pattern.py; do not edit. The cells start from a checkerboard set by .ic, which
* stands for data written before the clock stopped, and every input is held at 0 V. A nodeset
* left the operating point on the metastable point of every cell (0.48 V at ss_hot), 683 uA.

vdd vdd 0 {vdd}
xdut vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sram

.ic v(xdut.xr0c0.q)=0 v(xdut.xr0c0.qb)={vdd}
.ic v(xdut.xr0c1.q)={vdd} v(xdut.xr0c1.qb)=0
.ic v(xdut.xr0c2.q)=0 v(xdut.xr0c2.qb)={vdd}
.ic v(xdut.xr0c3.q)={vdd} v(xdut.xr0c3.qb)=0
.ic v(xdut.xr0c4.q)=0 v(xdut.xr0c4.qb)={vdd}
.ic v(xdut.xr0c5.q)={vdd} v(xdut.xr0c5.qb)=0
.ic v(xdut.xr0c6.q)=0 v(xdut.xr0c6.qb)={vdd}
.ic v(xdut.xr0c7.q)={vdd} v(xdut.xr0c7.qb)=0
.ic v(xdut.xr0c8.q)=0 v(xdut.xr0c8.qb)={vdd}
.ic v(xdut.xr0c9.q)={vdd} v(xdut.xr0c9.qb)=0
.ic v(xdut.xr0c10.q)=0 v(xdut.xr0c10.qb)={vdd}
.ic v(xdut.xr0c11.q)={vdd} v(xdut.xr0c11.qb)=0
.ic v(xdut.xr0c12.q)=0 v(xdut.xr0c12.qb)={vdd}
.ic v(xdut.xr0c13.q)={vdd} v(xdut.xr0c13.qb)=0
.ic v(xdut.xr0c14.q)=0 v(xdut.xr0c14.qb)={vdd}
.ic v(xdut.xr0c15.q)={vdd} v(xdut.xr0c15.qb)=0
.ic v(xdut.xr1c0.q)={vdd} v(xdut.xr1c0.qb)=0
.ic v(xdut.xr1c1.q)=0 v(xdut.xr1c1.qb)={vdd}
.ic v(xdut.xr1c2.q)={vdd} v(xdut.xr1c2.qb)=0
.ic v(xdut.xr1c3.q)=0 v(xdut.xr1c3.qb)={vdd}
.ic v(xdut.xr1c4.q)={vdd} v(xdut.xr1c4.qb)=0
.ic v(xdut.xr1c5.q)=0 v(xdut.xr1c5.qb)={vdd}
.ic v(xdut.xr1c6.q)={vdd} v(xdut.xr1c6.qb)=0
.ic v(xdut.xr1c7.q)=0 v(xdut.xr1c7.qb)={vdd}
.ic v(xdut.xr1c8.q)={vdd} v(xdut.xr1c8.qb)=0
.ic v(xdut.xr1c9.q)=0 v(xdut.xr1c9.qb)={vdd}
.ic v(xdut.xr1c10.q)={vdd} v(xdut.xr1c10.qb)=0
.ic v(xdut.xr1c11.q)=0 v(xdut.xr1c11.qb)={vdd}
.ic v(xdut.xr1c12.q)={vdd} v(xdut.xr1c12.qb)=0
.ic v(xdut.xr1c13.q)=0 v(xdut.xr1c13.qb)={vdd}
.ic v(xdut.xr1c14.q)={vdd} v(xdut.xr1c14.qb)=0
.ic v(xdut.xr1c15.q)=0 v(xdut.xr1c15.qb)={vdd}
.ic v(xdut.xr2c0.q)=0 v(xdut.xr2c0.qb)={vdd}
.ic v(xdut.xr2c1.q)={vdd} v(xdut.xr2c1.qb)=0
.ic v(xdut.xr2c2.q)=0 v(xdut.xr2c2.qb)={vdd}
.ic v(xdut.xr2c3.q)={vdd} v(xdut.xr2c3.qb)=0
.ic v(xdut.xr2c4.q)=0 v(xdut.xr2c4.qb)={vdd}
.ic v(xdut.xr2c5.q)={vdd} v(xdut.xr2c5.qb)=0
.ic v(xdut.xr2c6.q)=0 v(xdut.xr2c6.qb)={vdd}
.ic v(xdut.xr2c7.q)={vdd} v(xdut.xr2c7.qb)=0
.ic v(xdut.xr2c8.q)=0 v(xdut.xr2c8.qb)={vdd}
.ic v(xdut.xr2c9.q)={vdd} v(xdut.xr2c9.qb)=0
.ic v(xdut.xr2c10.q)=0 v(xdut.xr2c10.qb)={vdd}
.ic v(xdut.xr2c11.q)={vdd} v(xdut.xr2c11.qb)=0
.ic v(xdut.xr2c12.q)=0 v(xdut.xr2c12.qb)={vdd}
.ic v(xdut.xr2c13.q)={vdd} v(xdut.xr2c13.qb)=0
.ic v(xdut.xr2c14.q)=0 v(xdut.xr2c14.qb)={vdd}
.ic v(xdut.xr2c15.q)={vdd} v(xdut.xr2c15.qb)=0
.ic v(xdut.xr3c0.q)={vdd} v(xdut.xr3c0.qb)=0
.ic v(xdut.xr3c1.q)=0 v(xdut.xr3c1.qb)={vdd}
.ic v(xdut.xr3c2.q)={vdd} v(xdut.xr3c2.qb)=0
.ic v(xdut.xr3c3.q)=0 v(xdut.xr3c3.qb)={vdd}
.ic v(xdut.xr3c4.q)={vdd} v(xdut.xr3c4.qb)=0
.ic v(xdut.xr3c5.q)=0 v(xdut.xr3c5.qb)={vdd}
.ic v(xdut.xr3c6.q)={vdd} v(xdut.xr3c6.qb)=0
.ic v(xdut.xr3c7.q)=0 v(xdut.xr3c7.qb)={vdd}
.ic v(xdut.xr3c8.q)={vdd} v(xdut.xr3c8.qb)=0
.ic v(xdut.xr3c9.q)=0 v(xdut.xr3c9.qb)={vdd}
.ic v(xdut.xr3c10.q)={vdd} v(xdut.xr3c10.qb)=0
.ic v(xdut.xr3c11.q)=0 v(xdut.xr3c11.qb)={vdd}
.ic v(xdut.xr3c12.q)={vdd} v(xdut.xr3c12.qb)=0
.ic v(xdut.xr3c13.q)=0 v(xdut.xr3c13.qb)={vdd}
.ic v(xdut.xr3c14.q)={vdd} v(xdut.xr3c14.qb)=0
.ic v(xdut.xr3c15.q)=0 v(xdut.xr3c15.qb)={vdd}
.ic v(xdut.xr4c0.q)=0 v(xdut.xr4c0.qb)={vdd}
.ic v(xdut.xr4c1.q)={vdd} v(xdut.xr4c1.qb)=0
.ic v(xdut.xr4c2.q)=0 v(xdut.xr4c2.qb)={vdd}
.ic v(xdut.xr4c3.q)={vdd} v(xdut.xr4c3.qb)=0
.ic v(xdut.xr4c4.q)=0 v(xdut.xr4c4.qb)={vdd}
.ic v(xdut.xr4c5.q)={vdd} v(xdut.xr4c5.qb)=0
.ic v(xdut.xr4c6.q)=0 v(xdut.xr4c6.qb)={vdd}
.ic v(xdut.xr4c7.q)={vdd} v(xdut.xr4c7.qb)=0
.ic v(xdut.xr4c8.q)=0 v(xdut.xr4c8.qb)={vdd}
.ic v(xdut.xr4c9.q)={vdd} v(xdut.xr4c9.qb)=0
.ic v(xdut.xr4c10.q)=0 v(xdut.xr4c10.qb)={vdd}
.ic v(xdut.xr4c11.q)={vdd} v(xdut.xr4c11.qb)=0
.ic v(xdut.xr4c12.q)=0 v(xdut.xr4c12.qb)={vdd}
.ic v(xdut.xr4c13.q)={vdd} v(xdut.xr4c13.qb)=0
.ic v(xdut.xr4c14.q)=0 v(xdut.xr4c14.qb)={vdd}
.ic v(xdut.xr4c15.q)={vdd} v(xdut.xr4c15.qb)=0
.ic v(xdut.xr5c0.q)={vdd} v(xdut.xr5c0.qb)=0
.ic v(xdut.xr5c1.q)=0 v(xdut.xr5c1.qb)={vdd}
.ic v(xdut.xr5c2.q)={vdd} v(xdut.xr5c2.qb)=0
.ic v(xdut.xr5c3.q)=0 v(xdut.xr5c3.qb)={vdd}
.ic v(xdut.xr5c4.q)={vdd} v(xdut.xr5c4.qb)=0
.ic v(xdut.xr5c5.q)=0 v(xdut.xr5c5.qb)={vdd}
.ic v(xdut.xr5c6.q)={vdd} v(xdut.xr5c6.qb)=0
.ic v(xdut.xr5c7.q)=0 v(xdut.xr5c7.qb)={vdd}
.ic v(xdut.xr5c8.q)={vdd} v(xdut.xr5c8.qb)=0
.ic v(xdut.xr5c9.q)=0 v(xdut.xr5c9.qb)={vdd}
.ic v(xdut.xr5c10.q)={vdd} v(xdut.xr5c10.qb)=0
.ic v(xdut.xr5c11.q)=0 v(xdut.xr5c11.qb)={vdd}
.ic v(xdut.xr5c12.q)={vdd} v(xdut.xr5c12.qb)=0
.ic v(xdut.xr5c13.q)=0 v(xdut.xr5c13.qb)={vdd}
.ic v(xdut.xr5c14.q)={vdd} v(xdut.xr5c14.qb)=0
.ic v(xdut.xr5c15.q)=0 v(xdut.xr5c15.qb)={vdd}
.ic v(xdut.xr6c0.q)=0 v(xdut.xr6c0.qb)={vdd}
.ic v(xdut.xr6c1.q)={vdd} v(xdut.xr6c1.qb)=0
.ic v(xdut.xr6c2.q)=0 v(xdut.xr6c2.qb)={vdd}
.ic v(xdut.xr6c3.q)={vdd} v(xdut.xr6c3.qb)=0
.ic v(xdut.xr6c4.q)=0 v(xdut.xr6c4.qb)={vdd}
.ic v(xdut.xr6c5.q)={vdd} v(xdut.xr6c5.qb)=0
.ic v(xdut.xr6c6.q)=0 v(xdut.xr6c6.qb)={vdd}
.ic v(xdut.xr6c7.q)={vdd} v(xdut.xr6c7.qb)=0
.ic v(xdut.xr6c8.q)=0 v(xdut.xr6c8.qb)={vdd}
.ic v(xdut.xr6c9.q)={vdd} v(xdut.xr6c9.qb)=0
.ic v(xdut.xr6c10.q)=0 v(xdut.xr6c10.qb)={vdd}
.ic v(xdut.xr6c11.q)={vdd} v(xdut.xr6c11.qb)=0
.ic v(xdut.xr6c12.q)=0 v(xdut.xr6c12.qb)={vdd}
.ic v(xdut.xr6c13.q)={vdd} v(xdut.xr6c13.qb)=0
.ic v(xdut.xr6c14.q)=0 v(xdut.xr6c14.qb)={vdd}
.ic v(xdut.xr6c15.q)={vdd} v(xdut.xr6c15.qb)=0
.ic v(xdut.xr7c0.q)={vdd} v(xdut.xr7c0.qb)=0
.ic v(xdut.xr7c1.q)=0 v(xdut.xr7c1.qb)={vdd}
.ic v(xdut.xr7c2.q)={vdd} v(xdut.xr7c2.qb)=0
.ic v(xdut.xr7c3.q)=0 v(xdut.xr7c3.qb)={vdd}
.ic v(xdut.xr7c4.q)={vdd} v(xdut.xr7c4.qb)=0
.ic v(xdut.xr7c5.q)=0 v(xdut.xr7c5.qb)={vdd}
.ic v(xdut.xr7c6.q)={vdd} v(xdut.xr7c6.qb)=0
.ic v(xdut.xr7c7.q)=0 v(xdut.xr7c7.qb)={vdd}
.ic v(xdut.xr7c8.q)={vdd} v(xdut.xr7c8.qb)=0
.ic v(xdut.xr7c9.q)=0 v(xdut.xr7c9.qb)={vdd}
.ic v(xdut.xr7c10.q)={vdd} v(xdut.xr7c10.qb)=0
.ic v(xdut.xr7c11.q)=0 v(xdut.xr7c11.qb)={vdd}
.ic v(xdut.xr7c12.q)={vdd} v(xdut.xr7c12.qb)=0
.ic v(xdut.xr7c13.q)=0 v(xdut.xr7c13.qb)={vdd}
.ic v(xdut.xr7c14.q)={vdd} v(xdut.xr7c14.qb)=0
.ic v(xdut.xr7c15.q)=0 v(xdut.xr7c15.qb)={vdd}
.ic v(xdut.xcol0.la)=0 v(xdut.xcol0.lb)={vdd}
.ic v(xdut.xcol1.la)=0 v(xdut.xcol1.lb)={vdd}
.ic v(xdut.xcol2.la)=0 v(xdut.xcol2.lb)={vdd}
.ic v(xdut.xcol3.la)=0 v(xdut.xcol3.lb)={vdd}
.ic v(xdut.xcol4.la)=0 v(xdut.xcol4.lb)={vdd}
.ic v(xdut.xcol5.la)=0 v(xdut.xcol5.lb)={vdd}
.ic v(xdut.xcol6.la)=0 v(xdut.xcol6.lb)={vdd}
.ic v(xdut.xcol7.la)=0 v(xdut.xcol7.lb)={vdd}
.ic v(xdut.xcol8.la)=0 v(xdut.xcol8.lb)={vdd}
.ic v(xdut.xcol9.la)=0 v(xdut.xcol9.lb)={vdd}
.ic v(xdut.xcol10.la)=0 v(xdut.xcol10.lb)={vdd}
.ic v(xdut.xcol11.la)=0 v(xdut.xcol11.lb)={vdd}
.ic v(xdut.xcol12.la)=0 v(xdut.xcol12.lb)={vdd}
.ic v(xdut.xcol13.la)=0 v(xdut.xcol13.lb)={vdd}
.ic v(xdut.xcol14.la)=0 v(xdut.xcol14.lb)={vdd}
.ic v(xdut.xcol15.la)=0 v(xdut.xcol15.lb)={vdd}


.options klu
.control
tran 1n 2n
let current_ua = -i(vdd)[length(time) - 1] * 1e6
print current_ua
.endc
.end
