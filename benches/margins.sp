Read and hold butterflies and write trip of the sram6t bitcell

* The cell's loop cannot be cut, so each butterfly is traced in two DC sweeps of one cell: a source
* forces Q through a resistor of 1 mOhm while QB is read, then QB is forced and Q is read. Unused,
* the resistor is 1e18 Ohm. The write trip sweeps BL down from vdd with WL and BLB at vdd, from
* Q stored high, and then BLB from QB stored high. The post script takes the margins from the files.
.param rq = 1e18
.param rqb = 1e18
.param vwl = 0
.param qinit = 0
.csparam vmax = {vdd}

vdd vdd 0 {vdd}
vwl wl 0 {vwl}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vq forceq 0 0
rq forceq xdut.q {rq}
vqb forceqb 0 0
rqb forceqb xdut.qb {rqb}
.nodeset v(xdut.q)={qinit} v(xdut.qb)={vdd - qinit}

xdut vdd 0 wl bl blb sram6t

.control
* read, with WL at vdd
alterparam vwl = $&vmax
alterparam rq = 1m
reset
dc vq 0 $&vmax 1m
wrdata read_q.txt v(xdut.qb)
alterparam rq = 1e18
alterparam rqb = 1m
reset
dc vqb 0 $&vmax 1m
wrdata read_qb.txt v(xdut.q)

* hold, with WL at 0 V
alterparam vwl = 0
alterparam rqb = 1e18
alterparam rq = 1m
reset
dc vq 0 $&vmax 1m
wrdata hold_q.txt v(xdut.qb)
alterparam rq = 1e18
alterparam rqb = 1m
reset
dc vqb 0 $&vmax 1m
wrdata hold_qb.txt v(xdut.q)

* write trip from each stored value
alterparam vwl = $&vmax
alterparam rqb = 1e18
alterparam qinit = $&vmax
reset
dc vbl $&vmax 0 -1m
wrdata write_q.txt v(xdut.q)
alterparam qinit = 0
reset
dc vblb $&vmax 0 -1m
wrdata write_qb.txt v(xdut.qb)
.endc
.end
