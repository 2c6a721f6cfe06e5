Program-mode VCG of an erased fgcell when I1 falls from the full programming current to a run-mode trickle

* The erased charge is solved with the full programming current in Mfg, as the programming bench
* does, then I1 falls to what Mi1 gives in run mode, with the charge fixed.
.param vx_prog = 4.8
.param i_prog = 3u
.param i_run = 10n
.param i_sink = 20n
.param fg_start = 2.0

vdd vdd 0 {vddfg}
vx vx 0 {vx_prog}
vtun vtun 0 {vx_prog}
vd vd 0 0
vb1 vb1 0 {vddfg}
ib2 vdd vb2 {i_sink}
xbias2 vb2 vb2 0 0 sg13_hv_nmos w=1u l=4u
i1 vdd vs pwl(0 {i_prog} 20u {i_prog} 21u {i_run})

vstart fgset 0 {fg_start}
vhold cgset 0 {prog_vcg_erased}
vclose close 0 pwl(0 1 1u 1 1.1u 0)
spreset fg fgset close 0 preset
shold vcg cgset close 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e21

xdut 0 vx vd vtun vcg vs fg vb1 vb2 fgcell

.control
let low = 0
let high = 5
repeat 40
  let middle = (low + high) / 2
  alterparam fg_start = $&middle
  reset
  op
  if i(vhold) > 0
    let low = middle
  else
    let high = middle
  end
end
alterparam fg_start = $&middle
reset
tran 20n 60u
meas tran vcg_prog find v(vcg) at=19u
meas tran vs_prog find v(vs) at=19u
meas tran fg_prog find v(fg) at=19u
meas tran vcg_trickle find v(vcg) at=59u
meas tran fg_trickle find v(fg) at=59u
.endc
.end
