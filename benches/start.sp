Charge injected by a START pulse into an fgtrim cell that is latched high

* The erased cell is programmed to prog_vtarg_lo, and VTARG then steps 100 mV lower, so the cell is
* latched above its target. START is pulsed for 4 us at 2 ms, and the injected charge is counted from
* then to the end, and given as the shift of VCG that it stores (charge over Ccg, with Ccg taken from
* the plateau of the first programming).
.param vx_prog = 4.8
.param i_ref = 50n
.param fg_start = 2.0

vdd vdd 0 {vddfg}
vx vx 0 {vx_prog}
vline line 0 0
vtun vtun 0 {vx_prog}
vtarg vtarg 0 pwl(0 {prog_vtarg_lo} 1.5m {prog_vtarg_lo} 1.51m {prog_vtarg_lo - 0.1})
vprog prog 0 {vddfg}
* START has edges of 100 ns. With 10 ns edges ngspice stalled at ff_cold once the OTA pair grew.
vstart start 0 pwl(0 0 2m 0 2.0001m {vddfg} 2.004m {vddfg} 2.0041m 0)
iref irefsupply iref {i_ref}
* the reference source's own capacitance
ciref iref 0 1p
virefsupply irefsupply 0 {vddfg}

vfg fgset 0 {fg_start}
vhold cgset 0 {prog_vcg_erased}
vclose close 0 pwl(0 1 1u 1 1.1u 0)
spreset xdut.fg fgset close 0 preset
shold vcg cgset close 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e21

xdut vdd 0 vx vd vtun vtarg vcg iref prog start fgtrim
xinj xdut.fg xdut.vs vd line fginj inj_iref={inj_iref} inj_isref={inj_isref} inj_vref={inj_vref}
+ inj_alpha={inj_alpha} inj_vinj={inj_vinj}

.control
* the erased charge, with VTARG above VCG so that the full current flows
let low = 0
let high = 5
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
tran 0.1u 3m 0 2u
let iinj = i(vline) - i(v.xinj.vsense)
meas tran latched find v(vcg) at=1.99m
meas tran charge integ iinj from=2m to=3m
meas tran source_peak max i(v.xinj.vsense) from=2m to=2.1m
meas tran relatched find v(vcg) at=3m
meas tran fg_latched find v(xdut.fg) at=1.99m
* Ccg from the ramp toward prog_vtarg_lo, which at ff 125 C ends 140 us after the release
meas tran slope_a find v(vcg) at=30u
meas tran slope_b find v(vcg) at=100u
meas tran slope_charge integ iinj from=30u to=100u
let ccg = slope_charge / (slope_b - slope_a)
let charge_fc = charge * 1e15
let shift_mv = charge / ccg * 1000
let source_ua = source_peak * 1e6
echo "charge_fc = $&charge_fc"
echo "shift_mv = $&shift_mv"
echo "source_ua = $&source_ua"
.endc
.end
