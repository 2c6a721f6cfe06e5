Run-mode supply current and supply rejection of fgtrim, with a stored value on the cell

* VX and VTUN sit at the fixed run reference. VD sits low enough under VS to keep mfg saturated and
* far from injection. IREF comes from a supply of its own, so it is not counted. The stored charge
* is read at the corner's vdd, then with VDD at 3.0 V, 3.6 V and 3.0 V again, 1 ms apart. The two
* reads at 3.0 V are averaged, so a slow drift of VCG does not count as supply rejection.
.param vx_run = 3.0
.param vd_run = 1.0
.param vcg_stored = 2.0
.param i_ref = 50n
.param fg_start = 2.0

vdd vdd 0 pwl(0 {vdd} 2m {vdd} 2.1m 3.0 3m 3.0 3.1m 3.6 4m 3.6 4.1m 3.0)
vx vx 0 {vx_run}
vd vd 0 {vd_run}
vtun vtun 0 {vx_run}
vtarg vtarg 0 1.0
vprog prog 0 0
vstart start 0 0
iref irefsupply iref {i_ref}
* the reference source's own capacitance
ciref iref 0 1p
virefsupply irefsupply 0 {vdd}

* Stored value, solved so that the cell's own loop holds VCG at vcg_stored, released at 1 us
vfg fgset 0 {fg_start}
vhold cgset 0 {vcg_stored}
vclose close 0 pwl(0 1 1u 1 1.1u 0)
spreset xdut.fg fgset close 0 preset
shold vcg cgset close 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e21

xdut vdd 0 vx vd vtun vtarg vcg iref prog start fgtrim

.control
let low = 0
let high = 4
repeat 32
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
tran 1u 5m 0 10u
let supply = -(i(vdd) + i(vx))
meas tran supply_avg avg supply from=1m to=2m
meas tran vcg_before find v(vcg) at=3m
meas tran vcg_high find v(vcg) at=4m
meas tran vcg_after find v(vcg) at=5m
let current_na = supply_avg * 1e9
let supply_mv = abs(vcg_high - (vcg_before + vcg_after) / 2) * 1000
echo "current_na = $&current_na"
echo "supply_mv = $&supply_mv"
.endc
.end
