Programming one target on fgcell with the programmer, schematic study

.param vx_prog = 4.8
.param vtarg = 3.2
.param i_ref = 50n
.param fg_start = 2.0
.param window = 8m

vdd vdd 0 {vddfg}
vx vx 0 {vx_prog}
vtun vtun 0 {vx_prog}
vline line 0 0
vtarg vtarg 0 {vtarg}
vprog prog 0 {vddfg}
vstart start 0 0
iref vdd iref {i_ref}

vstart_fg fgset 0 {fg_start}
vhold cgset 0 {prog_vcg_erased}
vclose close 0 pwl(0 1 1u 1 1.1u 0)
spreset fg fgset close 0 preset
shold vcg cgset close 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1 roff=1e21

xdut 0 vx vd vtun vcg vs fg vb1 iref fgcell
xprog vdd 0 vx vcg vtarg prog start vs vb1 iref programmer
xinj fg vs vd line fginj inj_iref={inj_iref} inj_isref={inj_isref} inj_vref={inj_vref} inj_alpha={inj_alpha} inj_vinj={inj_vinj}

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
tran 2u 8m 0 10u
let iinj = i(vline) - i(v.xinj.vsense)
meas tran vcg_release find v(vcg) at=2u
meas tran vs_plateau find v(vs) at=0.5m
meas tran fg_plateau find v(fg) at=0.5m
meas tran is_plateau find i(v.xinj.vsense) at=0.5m
meas tran iinj_plateau find iinj at=0.5m
meas tran vcg_a find v(vcg) at=0.4m
meas tran vcg_b find v(vcg) at=0.6m
let slope = (vcg_b - vcg_a) / 0.2m
let ccg_eff = iinj_plateau / slope
meas tran charge integ iinj from=1.1u to=8m
let vcgq = vcg_release + charge / ccg_eff
let converge_mv = (vcgq - 3.2) * 1000
meas tran vcg_end find v(vcg) at=7.9m
meas tran fg_end find v(fg) at=7.9m
meas tran t_end when i(v.xinj.vsense)=0.3u fall=1
echo "ccg_ff = $&ccg_eff"
echo "vcgq = $&vcgq"
echo "converge_mv = $&converge_mv"
wrdata program_try.txt v(vcg) v(fg) v(vs) i(v.xinj.vsense)
.endc
.end
