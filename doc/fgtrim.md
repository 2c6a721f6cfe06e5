# fgtrim

fgtrim is the trim block of CALM: a continuous-time floating-gate cell (`fgcell`) with its programmer and mode switches, on sg13_hv devices. It stores an analog voltage as charge on a floating gate (FG), programs it by hot-electron injection under feedback, and reads it out on the control gate VCG. The cell follows "Continuous-Time Programming of Floating-Gate Transistors", section 4, and the programmer section 5.

This page is the block's description and its datasheet. fgcell, the programmer and fgtrim are drawn and pass drc, lvs and pex. The programmer is described in `doc/programmer.md`.

## fgcell

| device | kit device | W/L (um) | d g s b | role |
|---|---|---|---|---|
| mfg | sg13_hv_pmos | 0.5/2 | vd fg vs vx | floating-gate transistor, injects |
| m1 | sg13_hv_pmos | 2/1 | vcg vs vx vx | inverting amplifier |
| mi1 | sg13_hv_pmos | 1/2 | vs vb1 vx vx | run-mode source current I1 |
| mi2 | sg13_hv_nmos | 1/4 | vcg vb2 vss vss | sink current I2 |
| mtun | sg13_hv_pmos | 0.5/0.6 | vtun fg vtun vtun | tunnelling junction, in its own n-well |
| ccg | cap_cmim | 10 x 10 | top fg, bottom vcg | control-gate capacitor |

The device table in `blocks/fgcell.py` is the one source of both views. mfg, mi1 and m1 share one n-well at VX inside an n-tap ring, mi2 sits in a p-tap ring, and mtun has a well of its own at VTUN with its own n-tap ring. No device of the cell touches VDD, so the cell has no VDD port. FG touches only the gates of mfg and mtun and the top plate of ccg, as `rules/floating.toml` declares. The Metal5 bottom plate of ccg lies under the whole top plate and shields it.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| couple.cg_ratio | 0.944 | 0.948 | 0.938 | at least 0.90 |
| couple.drain_ratio | 0.0017 | 0.0016 | 0.0019 | at most 0.005 |

These come from `benches/couple.sp` on the extracted cell, in the signoff run of `make test`. The bench holds VX and VTUN at the run reference of 3.0 V, solves the FG charge at which the cell's own loop holds VCG at 2.0 V, releases FG, steps VCG by 100 mV and then VD by 0.5 V. By hand from the same extracted netlist (`python -m calm.checks.divider build/extracted/fgcell.spice`), Ccg is 150.0 fF and the total on FG is 164.5 fF, which gives 0.918 and 0.0017. The hand total counts the full gate capacitance of mfg, which runs in weak inversion and has less, so the bench ratio comes out a little higher.

## fgtrim

fgtrim places the programmer and fgcell side by side and joins their shared nets (VSS, VX, VCG, VS, VB1 and IREF, which is also the VB2 bias of mi2) with Metal4 risers between them. VDD reaches only the programmer. The floating gate `fg` and the source `vs` are labelled in the top cell, so the benches reach them as `xdut.fg` and `xdut.vs`.

| port | run mode | program mode |
|---|---|---|
| VDD | vdd (3.0 to 3.6 V) | vddfg |
| VSS | 0 V | 0 V |
| VX | 3.0 V, a fixed reference | 4.8 V |
| VD | 1.0 V | falls to 0 V from 1 us to 3 us after START rises |
| VTUN | VX | VX |
| VTARG | any | the target, settled before PROG rises and held until PROG falls |
| VCG | stored voltage | ramps to VTARG |
| IREF | 50 nA in | 50 nA in |
| PROG | 0 | vddfg |
| START | 0 | one pulse after PROG rises, which starts injection |

### Run-mode reference

In run mode the cell's loop holds FG at VX - Vsg(m1) - Vsg(mfg), and the stored charge fixes VCG - FG, so VCG follows VX at about Ct/Ccg volts per volt. VX is therefore a fixed reference and not the supply, and so are VTUN and the well of mfg, m1 and mi1. The VB1 bias of mi1 comes from a diode whose source and well sit at VX, and the switches that turn it off in program mode are driven from an inverter in the VX domain too. VDD then feeds only the IREF mirror of mi2 and the programmer, which is off in run mode, so a stored value moves with VDD only through leakage.

We chose VX = 3.0 V, the highest the port table allows, because read_lo falls with VX: the lowest target reads back at 0.61 V at ff_cold, and the highest at 2.52 V at ss_hot, which still leaves m1 in saturation under VX. VD at 1.0 V keeps mfg saturated, about 1.5 V under VS, and far from injection.

A stored value is a charge on FG, while the loop sets the level of FG, and that level moves with temperature. At tt, with the charge held, a value read at 27 C reads 379 to 383 mV higher at 125 C and 209 mV lower at -40 C, about 3.9 mV/K hot and 3.1 mV/K cold, for reads of 1.0, 2.0 and 2.5 V. Every stored value moves by nearly the same amount, within 4.3 mV of each other at 125 C and 0.4 mV at -40 C. The two-point calibration therefore holds only at the temperature at which it was taken, and cal_residual is the residual of a calibration taken at that corner.

These figures come from a study run on the extracted block at 53bb6e6, which is not in the repository. At each temperature it solved FG as the run bench does for a given read, and counted the charge on FG as what FG's preset source delivers while every source ramps up from 0 V. The read at 125 C or -40 C is the one whose charge equals that of the read at 27 C. As a check, the loop needs FG 363 mV higher at 125 C for the same 2.0 V read, which over cg_coupling (0.9436) is 385 mV, against 382.5 mV with the charge held.

The run bench (`benches/run.sp`) solves a stored charge at which the loop holds VCG at 2.0 V, then reads VCG with VDD at 3.0 V, at 3.6 V and at 3.0 V again, 1 ms apart, and prints run.supply_mv, the change between 3.6 V and the mean of the two reads at 3.0 V. The mean removes a slow drift of VCG of about 40 uV/ms, which otherwise counted as supply rejection at tt.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| run.supply_mv | 0.0010 | 0.0285 | 0.0015 | at most 2 mV |
| run.current_na | 21.0 | 24.1 | 18.0 | at most 40 nA |

These come from the signoff run of `make test` on the extracted cells, as does the specification table below.

At ss_hot we worked the figure out by hand, path by path, in `study/supply_hand.md` (run with `python study/supply_hand.py` on the bench's ss_hot folder). Only two VDD-side paths reach the cell, both reverse-biased junctions in the VDD well: the drains of m3 on VS, whose leakage rises by 8.3 pA from 3.0 V to 3.6 V and pulls FG down through gm of mfg, and the well of the START pass gate on VCG, whose 2.2 pA pushes the other way through gm of m1. With n UT = I/gm read from the operating point, the hand estimate is -41 uV, against 0.029 mV printed by the bench, a ratio of 1.42 with the same sense. The rest is a numerical drift of the charge on FG in the bench, which the note traces to the 55 mOhm series resistor inside the kit's MIM model (see the caveats); with that resistor taken out, the bench reads 0.041 mV and agrees with the hand figure. At tt and ff_cold the printed figures, about 1 uV, are below that numerical error.

### Programming sequence

`benches/program.sp` programs five targets, each from the same erased state, in one run. The erased charge is solved in program mode with the full programming current, so that the cell holds VCG at 1.0 V, and released at once into run mode, where an erased cell reads 0.13 V at tt (0.32 V at ss_hot and 0.03 V at ff_cold, where mi2 leaves saturation; no figure depends on that read). Then, for each target:

1. Enter. VTARG is set. VDD rises to vddfg over 1 ms, then VX to 4.8 V over 1 ms, then PROG rises, all with VD at its run value, so nothing injects. Cells whose VCG at that point is above VTARG latch at the clamp.
2. Start. START pulses for 4 us, and while it is high the OTA asks for the full current. VD starts to fall 1 us after START rises and is at 0 V by 3 us. The end of the pulse is the release.
3. Inject. VCG ramps at Iinj/Ccg until it reaches VTARG, where the cell latches.
4. Leave, after a window of 40 ms from the release: VD back to its run value over 0.5 ms, VX down over 1 ms, PROG low over 1 ms, VDD down over 1 ms.
5. Read VCG in run mode 2.9 ms after VDD is down.

VCGq is VCG 20 us after the release, once the START sink has let go, plus the charge injected from then to the end of the window over Ccg. Ccg is the injected charge over the VCG step between 150 us and 450 us after the release of the 3.2 V target, whose plateau is there at every corner and under every fault. Closer to the release the loop is still settling, and a window from 40 us to 120 us read Ccg 1.3% high, which moved VCGq of the 3.2 V target by 28 mV. program_time runs from the end of the START pulse.

program.fg_stress_v is the largest V(FG) - V(VD) from the start of the entry to the end of the exit. Three ways out of it were found and mended on the way:

- Entry. When PROG rose, the tail bias line of the OTA charged from IREF and took I1 and I2 of the cell down with it for tens of microseconds, and then mi1 turned off before the programmer's mirror had started. The erased cell rose toward the clamp, and for the 3.2 V target FG - VD reached 3.78 V at tt. The mirrors of IREF now keep their gates biased in both modes and are switched in their drains, and mi1 turns off only after the programmer's current has started (8 us after PROG at tt, where the full current flows after 2 us).
- Entry. With VDD and VX raised in 10 us, the run-mode loop, which has only 10 nA in VS, could not follow VX, and at ff_cold VCG ran up to VX: FG - VD 5.10 V. The bench raises both over 1 ms.
- Exit. With PROG falling while VX was still 4.8 V, the clamp let go while the run-mode loop sat about 0.2 V above the clamp level, and VCG ran up to VX before VS could follow at 10 nA: FG - VD 4.53 V at tt. VX now comes down before PROG falls. The cell then briefly regulates at VTARG again with VD at its run value, which is where the exit shift comes from.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| program.fg_stress_v | 3.23 | 3.26 | 3.24 | at most 3.6 V |
| program.exit_shift_mv | 0.014 | 0.013 | 0.021 | at most 1 mV |

fg_stress holds only with VD's fall delayed as in step 2. For the targets below about 2.1 V the erased cell is latched at the clamp when START rises, with FG near 3.6 V, and START's sink needs about 1 us to pull FG down. If VD falls with START's rising edge instead, in 100 ns, FG - VD reaches 3.94 V at tt, 4.26 V at ss_hot and 4.04 V at ff_cold, above the 3.6 V bound (failing). A 2 us fall that starts at the rising edge reads 3.57 V at ss_hot, and up to 3.59 V on the nine samples at tt that completed (sample 7 stopped at START with "timestep too small"). With 0.2 pF on VCG and the bench's timing, fg_stress reads 3.23 / 3.22 / 3.24 V. These runs are `signoff sim signoff/fgtrim.toml program` on the extracted block at 53bb6e6, with the bench's VD source, or a capacitor on VCG, edited in a copy of the project. At the three corners each also completed at largest steps of 5 us and 20 us, within 3 mV of its figure at 10 us. The samples ran at 10 us only.

The exit shift was compared at tt with the injection model integrated by hand over the exit, outside the simulator (`python study/exit_shift.py` on the run folder of `signoff sim signoff/fgtrim.toml program --corner tt`): the locked fit, evaluated on the bench's own Is, VS and VD and summed by trapezoids, gives the same charge as the bench to 0.1% for all five targets, 1.8e-18 C to 2.2e-18 C, or 0.012 to 0.014 mV. Most of it comes at one moment: as VX falls, the latched cell drops below VTARG, the full current returns, and with VD at 1.0 V and VS near 3.3 V it injects about 15 fA, which decays with a time constant of Vinj over the VX slope, 0.2 V / 1.8 V/ms = 0.11 ms, about 1.7e-18 C. The rest is the full current at VX = 3.0 V until PROG falls, 0.38 fA for 1.3 ms.

### The window and its tail

Each target has a window of 40 ms, while the slowest case we have run, the ss -40 C crossing, latches in 3.65 ms. We tried a 12.5 ms window to save CI time. A cell past the 10 ms limit still reads past that, but the charge that a latched cell takes up after the window is then not counted in converge_error, so the plan allows the shorter window only if the charge injected from its end to 40 ms moves VCG by less than 0.05 mV at every corner, at the crossings and on the ten samples. It does not, so the window stays at 40 ms.

The bench's `tail` parameter keeps VD low for that much longer and prints the charge injected in the extra time. We ran it with a 12.5 ms window and the rest of the 40 ms as its tail, `signoff sim signoff/fgtrim-study.toml program --samples 10 --at tail=27.5e-3` on the extracted block at 52adf31, whose bench had the 12.5 ms window (`--at window=12.5e-3` sets it on the bench as it is now), and converted each target's charge to a shift of VCG with Ccg from the plateau, as the programming check does (`python study/tail.py build/signoff/fgtrim-study.sim.program/spec/program/*`). The table gives the worst of the five targets. The other figures of the same runs are taken over the 12.5 ms window.

| run | tail shift (mV) | worst target | program_time (ms) | converge (mV) | residual (mV) |
|---|---|---|---|---|---|
| tt | 0.0093 | 2.8 V | 1.791 | 4.07 | 0.139 |
| ss_hot | 0.276 | 1.6 V | 1.132 | 0.98 | 0.111 |
| ff_cold | 0.0137 | 1.6 V | 1.873 | 4.93 | 0.065 |
| ss_cold | 0.0086 | 3.2 V | 3.652 | 6.12 | 0.136 |
| ff_hot_low | 1.468 | 1.6 V | 0.628 | 3.98 | 0.215 |
| ff_cap_wcs | 0.0116 | 1.6 V | 2.280 | 5.43 | 0.059 |
| ss_cap_bcs | 0.326 | 1.6 V | 0.931 | 1.29 | 0.192 |
| samples 1 to 10 at tt | 0.0080 to 0.0104 | | 1.624 to 2.025 | 1.13 to 7.70 | 0.070 to 0.197 |

The tail meets its bound at tt, ff_cold, the two cold crossings and every sample, and misses it at ss_hot, ff_hot_low and ss_cap_bcs, all at 125 C. Once a cell latches, the programming current stops, but at 125 C the leakage of the devices on VS (m3 of the programmer and mi1 of the cell, both off, and their drain junctions) still flows through mfg: 55 pA at ss_hot and 186 pA at ff_hot_low, with VS near 3.9 V and 4.0 V and VD at 0 V. We did not split it between those devices. At that bias the locked fit injects 1.7 fA and 8.2 fA, so the stored value keeps moving at 0.010 mV/ms and 0.053 mV/ms for as long as the cell is held in program mode. To stay under 0.05 mV the window would have to end within 0.94 ms of 40 ms at ff_hot_low, within 4.2 ms at ss_cap_bcs and within 5.0 ms at ss_hot.

The 40 ms window counts this charge in converge_error. The table compares the signoff run whose figures stood in the specification table below at 52adf31, with 40 ms windows, with the 12.5 ms window of the tail runs. At ss_hot converge_error moves by 0.28 mV, which matches the tail, and elsewhere by 0.013 mV or less.

| figure | window | tt | ss_hot | ff_cold | worst of the ten samples |
|---|---|---|---|---|---|
| program_time (ms) | 40 ms | 1.791 | 1.132 | 1.873 | 2.025 |
| | 12.5 ms | 1.791 | 1.132 | 1.873 | 2.025 |
| converge (mV) | 40 ms | 4.056 | 0.701 | 4.915 | 7.694 |
| | 12.5 ms | 4.065 | 0.977 | 4.928 | 7.704 |
| residual (mV) | 40 ms | 0.139 | 0.111 | 0.065 | 0.197 |
| | 12.5 ms | 0.139 | 0.111 | 0.065 | 0.197 |

In the cold and typical runs the hold current of mfg is below 1 pA, and about a third of their tail comes from the 1 pA floor of the injection model rather than from leakage. We compared each tail with the locked fit integrated outside the simulator over the bench's own Is, VS and VD (the "by hand" column of `study/tail.py`). The two agree to 0.1% in the three hot runs. In the others the hand figure is 0.58 to 0.71 of the bench's, because it leaves the floor out, and with the floor put back they agree to 0.04% at tt, ff_cold and ss_cold.

### Specification

The table below comes from the signoff run of `make` (`signoff run signoff/fgtrim.toml`) on the extracted cells, at the three corners and, for the `_mc` twins, on ten mismatch samples at tt. `make` rewrites it after each run. read_lo, fg_stress, start_shift, exit_shift and supply_hold are the project's design rows, stretch rows of the configuration that `calm.checks.design` holds to their limits against the open-item list. fg_stress holds for the bench's VD timing ("Programming sequence"), and start_shift for a cell 100 mV above its target ("START into a latched cell").

<!-- table written by calm/datasheet.py from a signoff run; do not edit -->
| row | limit | tt | ss_hot | ff_cold | worst of the samples | worst | margin |
|---|---|---|---|---|---|---|---|
| cg_coupling | at least 0.9 | 0.9436 | 0.9484 | 0.9375 |  | 0.9375 | 0.0375 |
| drain_coupling | at most 0.005 | 0.001708 | 0.001554 | 0.00189 |  | 0.00189 | 0.00311 |
| converge_error | at most 25 mV | 4.056 | 0.7007 | 4.915 | 7.694 | 7.694 | 17.3 mV |
| program_time | at most 10 ms | 1.791 | 1.132 | 1.873 | 2.025 | 2.025 | 7.98 ms |
| cal_residual | at most 2 mV | 0.1388 | 0.1113 | 0.06525 | 0.1973 | 0.1973 | 1.8 mV |
| run_current | at most 40 nA | 20.97 | 24.05 | 17.97 | 23.27 | 24.05 | 15.9 nA |
| resolution (stretch) | at least 13 | 13.49 | 13.81 | 14.58 | 12.99 | 12.99 | -0.0142 |
| read_lo (stretch) | at least 0.3 V | 0.7236 | 0.921 | 0.6142 |  | 0.6142 | 0.314 V |
| fg_stress (stretch) | at most 3.6 V | 3.23 | 3.26 | 3.242 |  | 3.26 | 0.34 V |
| start_shift (stretch) | at most 5 mV |  |  | 3.295 |  | 3.295 | 1.7 mV |
| exit_shift (stretch) | at most 1 mV | 0.01424 | 0.01311 | 0.0207 |  | 0.0207 | 0.979 mV |
| supply_hold (stretch) | at most 2 mV | 0.001 | 0.0285 | 0.0015 |  | 0.0285 | 1.97 mV |
<!-- end of table -->

### Monte Carlo

The ten mismatch samples of CI are a gate; their worst figures are in the table above. The spread below comes from 100 samples at tt on the extracted cells, run outside CI with `signoff sim signoff/fgtrim-study.toml program --corner tt --samples 100` and the same for `run`, and summed up by `python study/montecarlo.py` over the run folders.

| figure | limit | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|
| converge_mv | at most 25 mV | 99 | 4.17 | 1.83 | 0.30 | 7.69 |
| time_ms | at most 10 ms | 99 | 1.79 | 0.104 | 1.49 | 2.03 |
| residual_mv | at most 2.0 mV | 99 | 0.121 | 0.045 | 0.041 | 0.226 |
| resolution_bits (stretch) | at least 13.0 | 99 | 13.80 | 0.57 | 12.79 | 15.27 |
| read_lo_v | at least 0.3 V | 99 | 0.730 | 0.031 | 0.651 | 0.813 |
| fg_stress_v | at most 3.6 V | 99 | 3.254 | 0.024 | 3.215 | 3.316 |
| exit_shift_mv | at most 1 mV | 99 | 0.0141 | 0.0009 | 0.0119 | 0.0169 |
| current_na | at most 40 nA | 100 | 20.9 | 2.24 | 15.1 | 28.4 |
| supply_mv | at most 2 mV | 100 | 0.0010 | 0.0007 | 0 | 0.0025 |

Every sample that printed figures meets every locked row and every design bound. Sample 24 of the programming bench printed none: ngspice stopped the 2.4 V target with "timestep too small" at node iref 1.6 ms after its window, where VX is coming down and the cell takes the full current again. Run by hand for that target alone, it finished with the largest step at 5 us and at 20 us, and stopped only at the bench's 10 us. The resolution row, a stretch row, falls short of 13 bits on 6 of the 99 samples.

Those runs had the 40 ms window. With a 12.5 ms window, while we tried it, we ran the 100 samples again at two more largest steps, with `signoff sim signoff/fgtrim-study.toml program --corner tt --samples 100 --at max_step=20e-6` and the same with `max_step=5e-6` on the extracted block at 52adf31, summed up by `python study/montecarlo.py` as above. Every sample completed at both steps, sample 24 included, so there is no stop to list.

| figure | limit | largest step | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| converge_mv | at most 25 mV | 20 us | 100 | 4.19 | 1.83 | 0.28 | 7.69 |
| | | 5 us | 100 | 4.19 | 1.83 | 0.28 | 7.70 |
| time_ms | at most 10 ms | 20 us | 100 | 1.79 | 0.104 | 1.49 | 2.03 |
| | | 5 us | 100 | 1.79 | 0.104 | 1.49 | 2.03 |
| residual_mv | at most 2.0 mV | 20 us | 100 | 0.127 | 0.036 | 0.027 | 0.193 |
| | | 5 us | 100 | 0.118 | 0.032 | 0.042 | 0.185 |
| resolution_bits (stretch) | at least 13.0 | 20 us | 100 | 13.71 | 0.58 | 13.02 | 15.85 |
| | | 5 us | 100 | 13.79 | 0.45 | 13.08 | 15.23 |
| read_lo_v | at least 0.3 V | 20 us | 100 | 0.732 | 0.031 | 0.653 | 0.814 |
| | | 5 us | 100 | 0.732 | 0.031 | 0.652 | 0.815 |
| fg_stress_v | at most 3.6 V | 20 us | 100 | 3.247 | 0.029 | 3.202 | 3.316 |
| | | 5 us | 100 | 3.247 | 0.028 | 3.202 | 3.316 |
| exit_shift_mv | at most 1 mV | 20 us | 100 | 0.0142 | 0.0010 | 0.0120 | 0.0170 |
| | | 5 us | 100 | 0.0142 | 0.0010 | 0.0120 | 0.0170 |

A run took about 32 s of one core at 20 us and 60 s at 5 us. The two steps agree on every figure but the residual, whose mean moves by 0.009 mV between them. The deck of sample 24, run by hand with ngspice at the bench's own 10 us and the 12.5 ms window, completed as well, with 5.38 mV, 1.781 ms and 0.152 mV (5.38 mV, 1.781 ms and 0.132 mV at 5 us, 0.118 mV of residual at 20 us).

The old stop named node iref, as the serial bench of the array does at its OTA flips and START edges. The array's datasheet (`doc/fgarray.md`) traces those to a NaN after a failed Newton step, retried from the failed iterate, and the plan's section on simulating the array notes that iref is only the first node in matrix order that no source drives. We did not trace the stop of sample 24 itself. It happened with the 40 ms window at the bench's 10 us step, which is the bench as it is, and the 40 ms runs at the two other steps follow.

With the window back at 40 ms, the bench as CI runs it, we ran the 100 samples again at the two other largest steps, with `signoff sim signoff/fgtrim-study.toml program --corner tt --samples 100 --at max_step=20e-6` and the same with `max_step=5e-6` on the extracted block at commit 324fe3a, summed up by `python study/montecarlo.py`. Every sample completed at both steps, sample 24 included. At the bench's own 10 us, the run with the 40 ms window listed above, sample 24 stopped, so a sample of CI could meet the same stop, and we keep it listed here as a weakness of the bench at that step.

| figure | limit | largest step | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| converge_mv | at most 25 mV | 20 us | 100 | 4.18 | 1.83 | 0.29 | 7.68 |
| | | 5 us | 100 | 4.19 | 1.83 | 0.27 | 7.69 |
| time_ms | at most 10 ms | 20 us | 100 | 1.79 | 0.104 | 1.49 | 2.03 |
| | | 5 us | 100 | 1.79 | 0.104 | 1.49 | 2.03 |
| residual_mv | at most 2.0 mV | 20 us | 100 | 0.121 | 0.039 | 0.020 | 0.208 |
| | | 5 us | 100 | 0.120 | 0.033 | 0.049 | 0.201 |
| resolution_bits (stretch) | at least 13.0 | 20 us | 100 | 13.80 | 0.63 | 12.91 | 16.29 |
| | | 5 us | 100 | 13.76 | 0.43 | 12.96 | 15.00 |
| read_lo_v | at least 0.3 V | 20 us | 100 | 0.733 | 0.030 | 0.655 | 0.814 |
| | | 5 us | 100 | 0.732 | 0.031 | 0.653 | 0.816 |
| fg_stress_v | at most 3.6 V | 20 us | 100 | 3.253 | 0.024 | 3.212 | 3.316 |
| | | 5 us | 100 | 3.253 | 0.024 | 3.213 | 3.316 |
| exit_shift_mv | at most 1 mV | 20 us | 100 | 0.0140 | 0.0009 | 0.0117 | 0.0167 |
| | | 5 us | 100 | 0.0140 | 0.0009 | 0.0119 | 0.0167 |

Every sample meets every locked row and every design bound at both steps. The stretch row for resolution falls short of 13 bits on 3 samples at 20 us and on 1 at 5 us.

### Crossings

The crossings are corners that the ranges allow but the specification does not name. They are run outside CI from `signoff/fgtrim-study.toml`, each bench once, with `signoff sim signoff/fgtrim-study.toml BENCH --samples 0`, which also runs the three corners of the specification. Every locked row and every design row held at a corner is met at every crossing.

| crossing | process, vdd, temp, passives, vddfg | cg_coupling | converge | program time | residual | run current | read_lo | fg_stress | exit shift | supply | START shift |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 3.0 V, -40 C, typical, 4.9 V | 0.944 | 6.1 mV | 3.65 ms | 0.14 mV | 18.6 nA | 0.64 V | 3.03 V | 0.010 mV | 0.0005 mV | 1.96 mV |
| ff_hot_low | ff, 3.0 V, 125 C, typical, 4.9 V | 0.943 | 5.4 mV | 0.63 ms | 0.22 mV | 24.0 nA | 0.89 V | 3.47 V | 0.027 mV | 0.078 mV | 7.57 mV |
| ff_cap_wcs | ff, 3.6 V, -40 C, cap wcs, 5.1 V | 0.948 | 5.4 mV | 2.28 ms | 0.06 mV | 18.0 nA | 0.61 V | 3.25 V | 0.018 mV | 0.0015 mV | 2.72 mV |
| ss_cap_bcs | ss, 3.0 V, 125 C, cap bcs, 4.9 V | 0.938 | 1.6 mV | 0.93 ms | 0.19 mV | 24.1 nA | 0.93 V | 3.24 V | 0.015 mV | 0.027 mV | 5.76 mV |

The slow cold crossing is the slowest, as the design review expected, and programs the 3.2 V target in about a third of the 10 ms limit. For the START bench's cell, 100 mV above its target, the START shift meets its 5 mV bound at ff_cold, where the plan sets it, and at tt and ss_hot (3.12 mV and 4.76 mV), but reads 7.57 mV at ff, 125 C and 3.0 V and 5.76 mV at the slow corner with bcs capacitors, where injection is fastest. The next section gives the cause, and the shift of a cell closer above its target. The stretch row for resolution reads 12.86 bits at ff_hot_low.

### START into a latched cell

`benches/start.sp` programs the erased cell to prog_vtarg_lo, steps VTARG 100 mV lower so that the cell sits latched above it, and pulses START for 4 us with VD at 0 V. The charge injected from the pulse on, over Ccg, is the START shift. The design check holds it at 5 mV at ff_cold, where the plan bounds it. The table comes from `signoff sim signoff/fgtrim-study.toml start --samples 0` on the extracted block at 52adf31, which runs the bench at the three corners and the four crossings. The ramp is the bench's own, the slope of VCG 30 us to 100 us after an erased cell is released.

| corner | charge (fC) | Ccg (fF) | ramp (mV/us) | START shift (mV) | shift over ramp (us) |
|---|---|---|---|---|---|
| tt | 0.478 | 153.3 | 1.24 | 3.12 | 2.5 |
| ss_hot | 0.801 | 168.5 | 1.97 | 4.76 | 2.4 |
| ff_cold | 0.456 | 138.2 | 1.18 | 3.30 | 2.8 |
| ss_cold | 0.301 | 153.3 | 0.61 | 1.96 | 3.2 |
| ff_hot_low | 1.160 | 153.4 | 3.55 | 7.57 | 2.1 |
| ff_cap_wcs | 0.458 | 168.3 | 0.97 | 2.72 | 2.8 |
| ss_cap_bcs | 0.797 | 138.4 | 2.39 | 5.76 | 2.4 |

While START is high the OTA asks for the full current whatever VCG is, so a latched cell injects at the full rate for most of the pulse. For the bench's cell, 100 mV above its target, most of the shift comes within the pulse (94% at tt, 74% at ss_hot), so the shift is about the ramp rate of a programming cell times 2.1 to 3.2 us of the 4 us pulse. The ramp is fastest at 125 C, where VS sits highest, and fastest of all with ff devices there. The bcs capacitors add to that by lowering Ccg, so the 0.80 fC that reads 4.76 mV at ss_hot reads 5.76 mV at ss_cap_bcs. The bound at ff_cold was set on the belief that injection is fastest there, which no longer holds with the wells at VX.

START's sink also pulls VCG far below VTARG, to 0.29 V at tt and 0.37 V at ss_hot. A cell that sits closer above its target therefore goes on injecting at the full current after the pulse, until VCG is back at VTARG, and takes more. With VTARG stepped 50, 20 and 10 mV below the programmed value in place of 100 mV, the bench reads the shifts below (mV). Over the four steps the charge within the pulse stays at 0.45 to 0.49 fC at tt and 0.59 to 0.64 fC at ss_hot, and what grows is the charge after it. At tt, VCG is back at VTARG 0.1 us after the pulse for a cell 50 mV above its target and 2.65 us after it for a cell 10 mV above.

| VTARG below the programmed value | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_cap_wcs | ss_cap_bcs |
|---|---|---|---|---|---|---|---|
| 100 mV, the bench | 3.12 | 4.76 | 3.30 | 1.96 | 7.57 | 2.72 | 5.76 |
| 50 mV | 3.89 | 6.84 | 3.48 | 2.14 | 10.46 | 2.87 | 8.18 |
| 20 mV | 5.90 | 9.82 | 3.64 | 2.53 | 14.36 | 3.00 | 11.51 |
| 10 mV | 7.18 | 11.53 | 3.73 | 3.07 | 16.43 | 3.07 | 13.35 |

A cell closer above its target than the bench's therefore goes past the 5 mV bound at ss_hot from 50 mV and at tt from 20 mV (failing). At ff_cold, where the bound is set, it stays under 5 mV. A cell that enters program mode through the programming sequence 50 mV above its target takes 1.2 to 2.9 mV at tt, 6.3 to 6.5 mV at ss_hot (failing) and 1.3 mV at ff_cold, for stored values of 1.0, 1.65 and 2.0 V, where 100 mV above its target it takes 1.2 to 1.6 mV at tt and 3.2 to 3.5 mV at ss_hot. These runs are `signoff sim signoff/fgtrim-study.toml start --samples 0` and, for the entry, `program --samples 0 --at prog_vcg_erased=...` with the targets 50 and 100 mV below the erased value, on the extracted block at 53bb6e6, each with its bench edited in a copy of the project. The entry runs also completed at largest steps of 5 us and 20 us at tt, ss_hot and ff_cold, within 0.03 mV of their figures at 10 us. The START bench is not a long bench and ran at its own 2 us step. The split of the charge at the end of the pulse, the least VCG and the time back at VTARG come from ngspice on the START decks that signoff wrote, at tt and ss_hot, with those measurements added.

A mend in the START path was tried in a copy of the project and is not part of the block. START drives the pass gate, the pull-down of the OTA input and the VCG sink through NAND(START, startd), where startd is START inverted and delayed by a current-starved stage (a 16/2 um sink on the tail bias line, about 0.3 uA by its width against msink, into a 2/2 um gate and the wiring). START then acts only for a short time from its rising edge, however long the pulse is. That adds ten devices and four tracks. With it, on the extracted block (`python study/patched.py` with a patch of `blocks/programmer.py` that adds these devices, and `-- signoff/fgtrim-study.toml start program --samples 0`), the START shift of the bench's cell is 1.14 to 1.63 mV at every corner and crossing, program_time does not move and converge_error stays within 0.7 mV of the design's:

| corner | START shift (mV), design | with the short START | converge (mV), with the short START | program_time (ms), with the short START |
|---|---|---|---|---|
| tt | 3.12 | 1.33 | 3.60 | 1.791 |
| ss_hot | 4.76 | 1.35 | 0.72 | 1.132 |
| ff_cold | 3.30 | 1.49 | 4.55 | 1.873 |
| ss_cold | 1.96 | 1.14 | 5.97 | 3.652 |
| ff_hot_low | 7.57 | 1.56 | 4.68 | 0.628 |
| ff_cap_wcs | 2.72 | 1.24 | 5.10 | 2.280 |
| ss_cap_bcs | 5.76 | 1.63 | 1.98 | 0.931 |

The changed programmer passes DRC and LVS, and its drawn area grows from 9613 um2 to 13334 um2, because the routing channel takes four more tracks. A first sizing with a 4/2 um delay sink gave a 1.2 to 1.4 us pulse on the schematics (probed on starti, the inverted NAND output) but 4.1 to 6.3 mV of shift at the hot corners on the extracted block, where the wiring adds about 23 fF to startd. The pulse of the final sizing cannot be probed on the extracted block and was not measured. The fault dead_start, planted together with the change, is still caught by converge_error (3.0 to 3.1 V at the three corners). The programmer is signed off and shared with fgserial and fgparallel, so the change is not made here, and the two crossings stay on the open-item list until it is.

### The mirror with one finger of six

The mirror of the programmer has k = 3, with m3 six fingers and m2 two. A slip that leaves m3 with one finger cuts the full programming current to a sixth and injection about five times. The sign-off plants the swapped-finger form, mirror_ratio (k = 1/3), which program_time catches. Run the same way with the 12.5 ms window, the swapped form has not latched when the window ends at tt and ff_cold, so program_time reads the 12.5 ms lower bound there and still catches it (7.94 ms at ss_hot). The one-finger form is kept as a study case in `tests/faults/mirror_one_finger.patch`. `python study/patched.py tests/faults/mirror_one_finger.patch OUT -- ARGUMENTS` applies it to a copy of the project, rebuilds fgcell, the programmer and fgtrim there, and runs `signoff sim ARGUMENTS` in the copy. The figures below come from three such runs at 52adf31 with the 12.5 ms window, with the arguments `signoff/fgtrim.toml program --samples 10` (three corners and the ten samples of CI), `signoff/fgtrim-study.toml program --samples 0 --corner ss_cold,ff_cap_wcs`, and `signoff/fgtrim-study.toml start programmer --samples 0 --corner tt,ss_hot,ff_cold,ss_cold`. The design's figures are those of the tail runs above, of the START runs and, for the full current, of `doc/programmer.md`.

| figure | limit | design, tt / ss_hot / ff_cold | one finger, tt / ss_hot / ff_cold |
|---|---|---|---|
| full programming current (programmer bench) | | 2.93 / 2.79 / 3.17 uA | 0.488 / 0.464 / 0.528 uA |
| program_time | at most 10 ms | 1.79 / 1.13 / 1.87 ms | 8.87 / 5.54 / 9.31 ms |
| program_time, worst of the ten samples | at most 10 ms | 2.03 ms | 10.52 ms (sample 10) |
| converge_error | at most 25 mV | 4.07 / 0.98 / 4.93 mV | 3.44 / 1.67 / 4.05 mV |
| cal_residual | at most 2 mV | 0.14 / 0.11 / 0.07 mV | 0.37 / 0.44 / 0.49 mV |
| read_lo (design row) | at least 0.3 V | 0.72 / 0.92 / 0.61 V | 0.164 / 0.246 / 0.118 V |
| fg_stress (design row) | at most 3.6 V | 3.23 / 3.26 / 3.24 V | 3.601 / 3.693 / 3.559 V |
| START shift | at most 5 mV at ff_cold | 3.12 / 4.76 / 3.30 mV | 0.70 / 1.01 / 0.77 mV |

program_time grows 4.9 to 5.0 times at the corners, close to 6^0.9. The design's slowest corner, ff_cold, has 5.3 times of margin on the limit, so the slip stays inside it at every corner. The programming current also sets how far FG sits below VS in program mode. With a sixth of it, mfg needs less gate drive, so FG sits higher while the cell programs, every target reads lower in run mode, and FG - VD rises in program mode. That is why read_lo falls by 0.49 to 0.67 V and fg_stress rises by 0.32 to 0.43 V.

We tried three ways to make a row of the specification see the slip without changing the design:

1. The spread over the samples. program_time_mc, a locked row that CI runs on ten samples, reads 7.39 to 10.52 ms and misses on sample 10, by 0.52 ms. We planted it with a fault entry that names this row, in a configuration written for the purpose in a copy of the project (`signoff run CONFIG --only faults`), and signoff caught it there with the same 10.52 ms. The entry costs ten runs of the programming bench (about 7 core-minutes), and it catches the slip by one sample and 5% of the limit, so a small change of the design or of the draw could hide it again.
2. Other figures of the same runs. read_lo misses at all three corners, and fg_stress at ss_hot and tt (3.693 V and 3.601 V). Both are design rows. They gate nothing in signoff, and `calm.checks.design` holds them in CI after the signoff run, so a design with this slip would fail CI there. A fault entry that names read_lo, planted in the same run, was not caught, because signoff judges nothing on a stretch row.
3. A second bench, and the crossings. The START shift falls to about a fifth, since less current injects less in the pulse. At ss_cold the bench's cell has not reached its first target in the 1.5 ms it allows, so START meets a cell that is still programming and the shift reads 121.5 mV, which says nothing about START. The programmer bench shows the sixth directly, but its current has no row. The programming bench at the crossings does see it: at ff_cap_wcs program_time reads 11.34 ms, and at ss_cold the 3.2 V target has not latched when the 12.5 ms window ends (converge 686 mV). CI does not run the crossings.

### Plots

![Programming transient](img/program_tt.png)

![Target to read-back](img/transfer_tt.png)

Both plots come from the tt run of the programming bench in the signoff run of `make test`, drawn by `python study/plots.py build/signoff/fgtrim/spec/program/tt doc/img`. The first shows VCG from just before START, through the START pulse, where the sink pulls VCG down for 4 us, and then rising linearly at Iinj/Ccg from the erased 1.0 V until each target, where the cell latches and the clamp holds VCG about a threshold above it. The second shows the run-mode read-back of each target and its residual after a straight line through the outer two.

## Injection model

The kit's models have no hot-electron injection, so every programming bench adds the subcircuit `fginj` (`models/fg_injection.spice`) between the VD port and the bench's drain line. It senses the drain current of mfg through a zero-volt source and drives

Iinj = inj_iref (Is/inj_isref)^inj_alpha exp((Vsd - inj_vref)/inj_vinj)

from FG into the drain line, the subthreshold form of "Continuous-Time Programming of Floating-Gate Transistors", Equation (1). The constants are locked in the specification and are the same at every corner: 50 pA at 1 uA and 4.2 V, alpha 0.9 and 0.2 V. The magnitude of Is is smoothed with a 1 pA floor, which keeps ngspice's step finite when the current snaps off at the latch, and Is and Vsd are bounded far outside any real bias so that an operating-point search cannot overflow.

## Operating rules

- In run mode VX, VTUN and the well of m1 and mfg are held at one fixed voltage of at most 3.0 V, not at the supply.
- VTARG is settled before PROG rises and held until PROG falls. Injection starts as soon as VD falls with VCG below VTARG, whether or not START is pulsed.
- A cell enters program mode from run mode with VD at its run value: VDD up, then VX up, each over about a millisecond, then PROG. START is then pulsed once. VD starts to fall 1 us after START rises and is at 0 V by 3 us. VD falling with START's rising edge takes FG - VD above 3.6 V (see "Programming sequence"). START never drives more than the full programming current into mfg.
- Program mode is left in this order: VD to its run value, VX down, PROG low, then VDD down, each over about a millisecond. VX above VDD forward-biases the programmer's drains on VS, I1 at full Vsd keeps injecting (10 nA injects 0.79 pA, 5.3 mV per millisecond on 150 fF), and PROG falling while VX is high lets VCG run up to VX.

## Caveats

- Program mode runs the hv devices at up to vddfg (5.1 V) across some terminals, and Vsd of mfg near 4.2 V. The kit's models are fitted up to 3.3 V, so every program-mode figure relies on them beyond that range.
- Erase by tunnelling is not simulated. The benches set the erased charge directly, solved so that the cell holds VCG at 1.0 V with the full programming current.
- The injection constants are a fit for program-mode bias. They extrapolate poorly to run mode, so we give no retention figure.
- The exit order puts VX down before PROG, where the plan had PROG first, for the reason given under "Programming sequence".
- With the wells at VX, VS sits higher in program mode and injection is 1.6 to 1.9 times as fast as before, so a START pulse stores more charge. A cell 100 mV above its target takes 3.30 mV at ff_cold against the 5 mV bound, where it was 1.72 mV, and 7.57 mV at the ff 125 C crossing, where no bound is set. A cell closer above its target takes more, past 5 mV at tt and ss_hot (see "START into a latched cell").
- At 125 C a latched cell that is held in program mode keeps injecting from the leakage on VS, which moves the stored value by 0.010 mV/ms at ss_hot and 0.053 mV/ms at the ff 125 C crossing (see "The window and its tail"). The figures of the programming bench count it up to the end of its 40 ms window.
- The kit's MIM model puts 55 mOhm in series with the capacitor. In a long transient this lets the charge on FG drift by a few femtoamps, which moves a stored VCG by tens of microvolts a millisecond in the run bench (`study/supply_hand.md`). It is common to all five targets of a programming run, within 0.3 mV, so the calibration removes it.

## Design changes and the attempts behind them

Each change below was made because a run missed a row or left too little margin. The figures name the run that showed the miss.

| run | what it showed | change |
|---|---|---|
| `signoff sim signoff/fgtrim-study.toml program_try --corner tt --schematic`, with the OTA output loading m2 directly | VCGq 129 mV below the 3.2 V target: the cell latched as soon as I1 began to fall, because a narrow, long mfg raises FG steeply as its current drops | a steering pair between the OTA and m2, so I1 goes from full to zero within a few millivolts of VTARG |
| `signoff run signoff/fgtrim.toml`, clamp pMOS in the VDD well | cal_residual 5.41 mV at ss_hot: with its body at VDD, the clamp conducted near VCG = VTARG for the 3.2 V target only, which moved that end point by 7 mV | the clamp in a well of its own at VCG, gated by VTARG, and cut off in run mode |
| `signoff sim signoff/fgtrim.toml start` at the three corners | a START pulse stored 0.72 fC at ff_cold and 1.77 fC at tt, above Ccg x 5 mV: the latched VCG came down at the 10 nA of mi2 while VS, and so Vsd, stayed high | a sink of about 0.2 uA on VCG while START is high |
| `signoff run signoff/fgtrim.toml`, OTA pair 2 x 2/1 um | converge_error_mc 20.7 mV on one of ten samples, 4.3 mV from the limit | the pair at 4 x 4/2 um a side and the loads at 8/4 um, after which the worst sample read 7.7 mV |
| `signoff sim signoff/fgtrim.toml run`, cell well, mi1 and the VB1 diode at VX, VB1 switch gated from VDD | run.supply_mv 0.575 mV at tt and 0.875 mV at ss_hot: the switch above the VB1 sink ran as a follower, so the sink's drain, and with it I1, moved with VDD | the VB1 switches driven by an inverter in the VX domain (0.0015 mV at tt, 0.029 mV at ss_hot) |
| `signoff sim signoff/fgtrim.toml run`, ff_cold | the operating points fell back on ngspice's transient solution, which left picoamps of false gate current on FG, and the stored VCG drifted 45 mV/ms; the OTA outputs had no DC path in run mode | both OTA outputs pulled to VDD in run mode |
| `signoff sim signoff/fgtrim.toml program --corner tt`, entry from run mode | FG - VD 3.78 V for the 3.2 V target at PROG: I1 and I2 collapsed while the tail bias line charged from IREF, and mi1 turned off before the mirror started | the mirrors of IREF switched in their drains with their gates always biased, and mi1 turned off once the programmer's current has started |
| `signoff sim signoff/fgtrim.toml program --corner tt`, exit with PROG before VX | FG - VD 4.53 V for the 1.6 V target | the exit order VD, VX, PROG, VDD |

## The proof on the schematics

`calm.checks.schematic` runs the coupling, programming and run benches on the schematics, at the three corners and on the ten samples, and holds each figure to its locked limit. In the run of `make test` every corner and every sample meets every row. The worst figures on the schematics are 12.6 mV of converge error, 1.91 ms of programming time, 0.26 mV of calibrated residual and 26.2 nA of run current, all on the samples.

Two runs of this proof during the change missed. With the gates of the programmer's mirrors tied straight to IREF, the latch kicked IREF itself: sample 1 stopped at the latch of the 2.8 V target with "timestep too small" at node iref, and samples 5 and 9 latched one target 3 to 4 mV early (calibrated residuals of 3.29 mV and 2.91 mV). The always-on device mbias between IREF and the gate line of the mirrors, which the gate line had before through its switch, took all three away.

### Earlier attempts

Before the wells moved to VX, the proof missed on one sample, 10, with 2.16 mV of residual, and earlier still four samples stalled at a latch. The attempts on both are kept below as they were recorded then.

We read the residual miss as numerical. The schematic has no wiring capacitance, so its latch is faster than the extracted one, and on the schematic a read-back moves by millivolts when only the step or the integrator changes, where the extracted ones move by less than 0.1 mV (the numerics test). Three attempts, each `signoff sim signoff/fgtrim.toml program --corner tt --schematic --at ...`, moved the miss from one sample to another rather than removing it:

| attempt | worst calibrated residual on the schematic |
|---|---|
| largest step halved to 5 us | 3.34 mV at tt, 3.01 mV on sample 7 (sample 10: 1.29 mV) |
| trapezoidal integrator | 2.16 mV on sample 10 |
| largest step quartered to 2.5 us | 2.03 mV on sample 3 |

At the time the row `schematic:fgtrim:cal_residual_mc*` stayed open with 2.16 mV.

Before the injection model bounded Is and Vsd, four samples (3, 4, 6 and 9) stopped at a latch with ngspice's "timestep too small" and printed no figure. These attempts each ran the failing runs again:

| attempt | runs | result |
|---|---|---|
| 1 pF on the bench's IREF source | schematic, ff_cold and ten samples | ff_cold still stopped at the latch of the 1.6 V target |
| the run-bias switch moved above its sink, so that no node floats in program mode (kept) | schematic, three corners and ten samples | all three corners finished; samples 3, 4, 6 and 9 still stopped |
| a 10 pA floor in the injection model in place of 1 pA | schematic, three corners and ten samples | tt and six samples stopped, more than before |
| the gate capacitor of the bias line moved from the tail gate to IREF | schematic, tt and ten samples | six samples stopped |
| IREF from 100 Mohm off a 5.55 V bench supply in place of a current source | schematic, tt and five failing samples | tt and sample 9 then stopped instead |
| ngspice options: maxord=2; reltol=1e-4; abstol=1e-13 with chgtol=1e-16 | schematic, samples 3, 4 and 6 | each option left at least one target unfinished |
| Is and Vsd bounded inside the injection model (kept), after two of the 100 extracted samples overflowed a square in an operating point | schematic, three corners and ten samples, in `make` | every run finished |


