Coupling onto the floating gate of fgcell in run mode

* Run-mode bias, with VX and VTUN at the fixed run reference. The bias voltages come from bench
* diodes of the cell's own sizes, so that I1 and I2 follow the corner.
.param vx_run = 3.0
.param vd_run = 1.0
.param vcg_run = 2.0
.param fg_start = 2.0
.param i_bias = 20n

vdd vdd 0 {vdd}
vx vx 0 {vx_run}
vtun vtun 0 {vx_run}
vd vd 0 pwl(0 {vd_run} 40u {vd_run} 40.1u {vd_run + 0.5})
vcg vcg 0 pwl(0 {vcg_run} 20u {vcg_run} 20.1u {vcg_run + 0.1})
ib1 vb1 0 {i_bias}
xbias1 vb1 vb1 vx vx sg13_hv_pmos w=1u l=2u
ib2 vdd vb2 {i_bias}
xbias2 vb2 vb2 0 0 sg13_hv_nmos w=1u l=4u

* FG preset, closed for the operating point and open from 1 us on. Open, it leaks below 1e-20 A.
vstart fgset 0 {fg_start}
vclose close 0 pwl(0 1 1u 1 1.1u 0)
spreset fg fgset close 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e21

xdut 0 vx vd vtun vcg vs fg vb1 vb2 fgcell

* The preset is the charge at which the cell's own loop would hold VCG at vcg_run, so FG is searched
* by bisection until the VCG source carries no current. A higher FG weakens M1.
.control
let low = 0
let high = 4
repeat 40
  let middle = (low + high) / 2
  alterparam fg_start = $&middle
  reset
  op
  if i(vcg) > 0
    let low = middle
  else
    let high = middle
  end
end
alterparam fg_start = $&middle
reset
tran 10n 60u
meas tran icg_release find i(vcg) at=19u
meas tran fg_a find v(fg) at=19u
meas tran fg_b find v(fg) at=39u
meas tran fg_c find v(fg) at=59u
let cg_ratio = (fg_b - fg_a) / 0.1
let drain_ratio = (fg_c - fg_b) / 0.5
echo "cg_ratio = $&cg_ratio"
echo "drain_ratio = $&drain_ratio"
.endc
.end
