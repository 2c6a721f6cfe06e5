Programming five targets on fgtrim from the erased state, with the run-mode read-back of each

* Program mode until the window ends, then the exit order: VD to its run value, PROG low, VX down,
* VDD down. The read-back is taken 4 ms after VDD is down.
.param vtarg = 1.6
.param window = 40m
.param vx_prog = 4.8
.param vd_run = 1.0
.param i_ref = 50n
.param fg_start = 2.0

* Largest step and integrator, changed only by the numerics test (0 keeps the gear of the options,
* 1 takes the trapezoidal rule)
.param max_step = 10u
.param trapezoidal = 0
.csparam max_step = {max_step}
.csparam trapezoidal = {trapezoidal}

vdd vdd 0 pwl(0 {vddfg} {window + 3m} {vddfg} {window + 4m} {vdd})
vx vx 0 pwl(0 {vx_prog} {window + 2m} {vx_prog} {window + 3m} {vdd})
vprog prog 0 pwl(0 {vddfg} {window + 1m} {vddfg} {window + 1.01m} 0)
vline line 0 pwl(0 0 {window} 0 {window + 0.5m} {vd_run})
vtun vtun 0 {vdd}
vtarg vtarg 0 {vtarg}
vstart start 0 0
iref irefsupply iref {i_ref}
* the reference source's own capacitance
ciref iref 0 1p
virefsupply irefsupply 0 {vddfg}

* Erased state, closed for the operating point and released at 1 us. Open, the switches leak below
* 1e-20 A.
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
* the erased charge: FG such that the cell holds VCG at prog_vcg_erased with the full current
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
if trapezoidal > 0
  option method=trap
end

foreach target 1.6 2.0 2.4 2.8 3.2
  alterparam vtarg = $target
  reset
  tran 1u 47m 0 $&max_step
  let iinj = i(vline) - i(v.xinj.vsense)
  let stress = v(xdut.fg) - v(vd)
  meas tran release find v(vcg) at=2u
  meas tran slope_a find v(vcg) at=20u
  meas tran slope_b find v(vcg) at=100u
  meas tran slope_charge integ iinj from=20u to=100u
  meas tran charge integ iinj from=1.1u to=40m
  meas tran source find i(v.xinj.vsense) at=20u
  meas tran fgmax max stress from=1.1u to=40m
  meas tran readback find v(vcg) at=47m
  let t10 = -1
  meas tran t10 when i(v.xinj.vsense)=0.1*source fall=1 from=2u to=40m
  let ccg = slope_charge / (slope_b - slope_a)
  wrdata vcg_$target v(vcg) i(v.xinj.vsense)
  echo "programmed target $target release $&release charge $&charge ccg $&ccg fgmax $&fgmax readback $&readback end $&t10 window 40e-3"
end
.endc
.end
