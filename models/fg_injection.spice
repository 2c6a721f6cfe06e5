* Hot-electron injection of the floating-gate pFET, subthreshold form

* Is is sensed between the drain d and the bench's drain line. The injected current returns on the
* line side of the sense source, at the same voltage, so that the sensed Is excludes it.
.subckt fginj fg s d line inj_iref=50e-12 inj_isref=1e-6 inj_vref=4.2 inj_alpha=0.9 inj_vinj=0.2
vsense d line 0

* The 1 pA floor keeps the slope finite when Is snaps off; at 1 fA the latch of the cell stalled
* ngspice. It moves the result by 5e-7 at 1 nA. Is and Vsd are bounded far outside any real bias,
* because gmin stepping in an operating point can try currents that overflow the square.
binj fg line i = {inj_iref} * (sqrt(min(max(i(vsense), -1), 1)^2 + 1e-24) / {inj_isref})^{inj_alpha}
+ * exp((min(v(s) - v(d), 10) - {inj_vref}) / {inj_vinj})
.ends fginj
