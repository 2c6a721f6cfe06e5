Run-mode supply current of fgtrim, with a stored value on the cell

* VD sits low enough under VS to keep mfg saturated and far from injection. IREF comes from a supply
* of its own, so it is not counted.
.param vd_run = 1.0
.param vcg_stored = 2.0
.param i_ref = 50n
.param fg_start = 2.0

vdd vdd 0 {vdd}
vx vx 0 {vdd}
vd vd 0 {vd_run}
vtun vtun 0 {vdd}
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
tran 1u 2m 0 10u
let supply = -(i(vdd) + i(vx))
meas tran supply_avg avg supply from=1m to=2m
meas tran vcg_held find v(vcg) at=2m
let current_na = supply_avg * 1e9
echo "current_na = $&current_na"
.endc
.end
