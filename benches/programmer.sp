Programmer transfer: current into VS against VCG - VTARG, in program mode

* VS is held at the injection bias, as the cell holds it while it programs.
.param vtarg = 2.4
.param vs_prog = 4.2
.param i_ref = 50n

vdd vdd 0 {vddfg}
vx vx 0 4.8
vtarg vtarg 0 {vtarg}
vcg vcg 0 {vtarg}
vprog prog 0 {vddfg}
vstart start 0 0
vvs vs 0 {vs_prog}
vb1 vb1 0 4.8
iref vdd iref {i_ref}
cref iref 0 100f

xdut vdd 0 vx vcg vtarg prog start vs vb1 iref programmer

.control
dc vcg 2.2 2.6 0.5m
let i1 = i(vvs)
let half = 0.5 * i1[0]
meas dc i_full find i1 at=2.2
meas dc vcg_cross find v(vcg) when i1=half
let cross_mv = (vcg_cross - 2.4) * 1000
echo "cross_mv = $&cross_mv"
meas dc i_below_10mv find i1 at=2.39
meas dc i_below_2mv find i1 at=2.398
meas dc i_at_target find i1 at=2.4
meas dc i_above_2mv find i1 at=2.402
meas dc i_above_10mv find i1 at=2.41
meas dc i_above_50mv find i1 at=2.45
meas dc i_above_200mv find i1 at=2.6
.endc
.end
