Run-mode read-out of fgcell against its supply, with the stored charge fixed

* The cell is preset as in the coupling bench so that its own loop holds VCG at vcg_run, then the
* VCG source and the FG preset both open and the run supply (VDD, VX and VTUN together) steps down.
.param vd_run = {vdd - 2.0}
.param vcg_run = 2.0
.param fg_start = 2.0
.param i_bias = 20n
.param supply_step = 0.1

vdd vdd 0 pwl(0 {vdd} 20u {vdd} 21u {vdd - supply_step})
vx vx 0 pwl(0 {vdd} 20u {vdd} 21u {vdd - supply_step})
vtun vtun 0 pwl(0 {vdd} 20u {vdd} 21u {vdd - supply_step})
vd vd 0 {vd_run}
ib1 vb1 0 {i_bias}
xbias1 vb1 vb1 vx vx sg13_hv_pmos w=1u l=2u
ib2 vdd vb2 {i_bias}
xbias2 vb2 vb2 0 0 sg13_hv_nmos w=1u l=4u

vstart fgset 0 {fg_start}
vhold cgset 0 {vcg_run}
vclose close 0 pwl(0 1 1u 1 1.1u 0)
spreset fg fgset close 0 preset
shold vcg cgset close 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e21

xdut 0 vx vd vtun vcg vs fg vb1 vb2 fgcell

.control
let low = 0
let high = 4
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
meas tran vcg_before find v(vcg) at=19u
meas tran vcg_after find v(vcg) at=59u
let follow = (vcg_before - vcg_after) / 0.1
echo "vcg_per_supply = $&follow"
.endc
.end
