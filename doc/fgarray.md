# fgarray and fgserial

`fgarray` is a 2 x 4 array of the trim block's floating-gate cell, `fgcell`, each with its own VCG output and its own select block, `fgsel`. `fgserial` adds one `programmer` that reaches each column through a column select, `fgcolsel`, so that one cell at a time is programmed, after "Continuous-Time Programming of Floating-Gate Transistors", section 6.1. Both are sg13_hv designs, drawn with the CALM primitives from device tables in `blocks/fgarray.py` and `blocks/fgserial.py`.

## The core

A cell is selected by its row and its column, in program mode. Selected, its VCG and VS join the column lines VCGC and VSC, where a programmer senses VCG and drives VS, and its drain joins the column drain line VDC. In `fgserial` the four VDC lines are the one drain line VD. No switch or wire of the selection touches a floating gate: the FG nets `fg_r0c0` to `fg_r1c3` are declared in `rules/floating.toml` and labelled in both top cells, and the floating, guard-ring and antenna checks run on both layouts in `make test`.

| state | VCG | VS | drain |
|---|---|---|---|
| run mode (PROG low) | own output, own loop | own loop, mi1 gives I1 | VDC |
| program mode, selected | VCGC | VSC | VDC |
| program mode, not selected | own output, pulled to VX by M1 | held on VH | held on VH |

The select block is static CMOS on the programming supply: selb = NAND(r, c), sel its inverse, holdb = NAND(PROG, selb) and hold its inverse. VCG and VS reach the column lines through transmission gates closed by sel. The drain reaches VDC through a transmission gate that is open while the cell is held, and the drain and VS reach VH through pMOS switches closed by holdb. Every pMOS well is at VDD, the highest voltage of both modes.

The inverter that makes hold has a weak pMOS, so hold rises late and falls early. The drain transmission gate therefore stays on until the hold pMOS conducts, at both edges of PROG. With an nMOS alone in the drain path, the drain floated for a few hundred nanoseconds at the rising edge of PROG while the VS hold had already pulled M1 on, and the gate coupling of the switches pulled it down, so FG - VD reached 3.9 V in a schematic run at tt.

## The unselected cell

A cell that is not selected must neither inject nor be stressed. With VS tied to a drain at 0 V and VX at 4.8 V, M1 turns fully on, VCG goes to VX and FG - VD reaches 4 to 6 V. Left in its own loop at the run I1 with the drain at 0 V, the cell injects 3 to 11 mV a millisecond. So a held cell has its drain and its VS on the same line, VH at 3.0 V: Vsd of mfg is zero, M1 is on with 1.8 V of gate drive, and VCG sits at VX. FG then sits at the stored charge's level for VCG = VX, which is 1.2 to 3.3 V above VH over the range of stored values (the erased cell is the highest). VTUN - FG stays below about 1.5 V.

The bench holds VD at the hold level whenever the holds change (both edges of PROG, every select and deselect), so no drain ever moves between 0 V and VH while its cell's VCG is at VX.

## Serial programming

`fgserial` places the programmer and `fgcolsel` below the array and joins them with Metal4 risers. The programmer's VCG sense (pvcg) and VS drive (pvs) reach a column's VCGC and VSC through transmission gates closed by that column's select. A column that is not selected has both lines parked on VH by small pMOS switches, so that no line sits between off switches at a level that only leakage sets. The programmer's VB1 and IREF bias the mi1 and mi2 of all eight cells.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | vdd in run mode, vddfg in program mode |
| VX, VTUN | reference | the trim block's run reference (3.0 V) and programming value (4.8 V) |
| VD | drain line | run value (1.0 V), the hold level while selections change, 0 V while a cell injects, falling from 1 us to 3 us after START starts to rise |
| VH | hold line | 3.0 V |
| VTARG, IREF, PROG, START | as in the trim block | |
| R0, R1, C0 to C3 | in | row and column selects, at the programming supply |
| VCG_R0C0 to VCG_R1C3 | out | the stored voltage of each cell, unloaded while the array is programmed |

### The bench

`benches/serial.sp` starts every cell at the erased charge, solved on r0c0 as the trim block's bench solves it, in run mode. It enters program mode as the trim block does (VDD, then VX, then PROG), with VD raised to the hold level before PROG rises. Each cell then gets a slot of 4.7 ms. VTARG is set, the cell is selected and START pulses 0.2 ms later. VD starts to fall 1 us after START starts to rise and is at 0 V by 3 us. 4.5 ms after the select VD rises to the hold level and the cell is deselected. VTARG moves on only after the deselect, and the next cell is selected 0.2 ms after the window closed. A cell needs at most 2.29 ms from its select at the three corners (ff_cold, 3.20 V), and the trim block's cell needs 3.65 ms of injection at the ss -40 C crossing, which with the 0.2 ms before START leaves 0.65 ms of the window. The targets are spread from prog_vtarg_lo to prog_vtarg_hi in the order 2.29, 1.60, 2.74, 2.06, 2.97, 1.83, 2.51 and 3.20 V (r0c0 to r1c3), and the last is prog_vtarg_hi, whose plateau gives Ccg. The exit releases the holds at the programming VX with VD at the hold level, then lowers VD to its run value, VX and VDD.

Every cell has its own injection model, `fginj_bounded` in `models/fg_injection.spice`. The cell's drain sits behind its switches in the extracted netlist, so the drain cannot be cut for a current sense as the trim block's bench does. Instead a replica of mfg sees copies of the cell's FG, VS, drain and well voltages and gives Is. `tests/test_injection.py` holds the plain replica (`fginj_replica`) within 1% of the cut drain's current at three programming points. The bounded form clips the replica's inputs to -2 V and 10 V and rounds the injected current off below 10 nA, for the reason given under "Simulating the serial bench". `tests/test_fgserial_injection.py` holds it to the plain replica within 1e-6 at three programming points, within 0.3% at 3 nA (Vsd = 4.6 V, the top of the fit's range), and at 10 nA or less at Vsd = 8 V and at kilovolt inputs.

`calm.checks.arrayprog` takes the figures from one line per cell.

| figure | what it is |
|---|---|
| serial.converge_mv | worst \|VCGq - VTARG\| over the cells, VCGq being VCG 20 us after the release plus the charge injected to the end of the window over Ccg |
| serial.disturb_mv | the largest charge over Ccg that a cell takes up outside its own slot, printed in mV |
| serial.time_ms | Equation (3) on the measured times, the sum over the cells of the switching time and t_i |
| serial.fg_stress_v | the largest of FG - D, D - FG and VTUN - FG over all eight cells from the entry to the end of the exit |
| serial.unlatched | the number of cells whose source current is still above 10% of its plateau at the end of their window |

serial.fg_stress_v holds for this timing with the VCG outputs unloaded, as in the bench. A selected cell comes from the hold with VCG at VX and FG 1.2 to 3.3 V above VH (see "The unselected cell"), and START's sink must pull VCG, with whatever load it carries, down before VD falls. The runs below are `signoff sim signoff/fgarray.toml serial` on the extracted fgserial at 53bb6e6, with the bench edited in a copy of the project. The other serial rows meet their limits in each of them. Each run also completed at largest steps of 5 us and 20 us, within 6 mV of the figures below, which are those at 10 us.

| change to the bench | FG - VD, tt / ss_hot / ff_cold | worst cell |
|---|---|---|
| none, the signoff run at b5a55c3 (Specification) | 3.41 / 3.30 / 3.39 V | |
| VD starts its 2 us fall at START's rising edge | 4.17 / 3.61 / 4.18 V (failing) | r1c3 at tt and ff_cold, r1c2 at ss_hot |
| VD falls within START's 0.5 us rising edge | 5.87 / 4.83 / 5.91 V (failing) | r1c3 at tt and ff_cold, r0c3 at ss_hot |
| 50 fF on each VCG output | 3.76 / 3.30 / 3.76 V (failing at tt and ff_cold) | r1c3 at tt and ff_cold |
| 0.2 pF on each VCG output | 4.30 / 3.64 / 4.32 V (failing) | r1c3 at tt and ff_cold, r1c2 at ss_hot |

A cell's t_i runs from its select to the fall of its source current through 10% of its plateau, so it includes the 0.2 ms from the select to START. The switching time is the bench's 0.2 ms from the end of one window to the next select, in which VD rises, the cell is deselected and VTARG moves on. A cell whose current never falls within its window counts its whole window, which is a lower bound, and it is unlatched. The fixed slot only bounds the bench's own schedule, so no figure is read from it. `calm.checks.design` holds serial.unlatched at 0 at every corner, so a cell cut short never passes on a converge figure that happens to be near.

### Simulating the serial bench

The first serial bench stopped in ngspice with "timestep too small" at one of the fast events of a run: a select, the approach of the OTA after it, a START edge or a cell's latch. Tracing the Newton passes of a failing run showed the chain. At such an event gear-2 takes a step right after one it rejected for its truncation error, and Newton cycles on the programmer's mirror gate `oo` and OTA output `oa`, because the PSP model has no voltage limiting. ngspice then cuts the step and retries, but from the last failed iterate. Its built-in devices predict their voltages from saved state, while the OSDI devices and the B-sources read that iterate as it is. The error reaches the held cells through the copies that their injection models take of the cell voltages, the exponential of each model drives its floating gate to kilovolts, PSP returns NaN, and every later retry starts from NaN until the step falls to its floor. "iref" in the message is only the first node in matrix order that no source drives.

We attacked the chain at both ends. The injection model (`fginj_bounded`) clips the replica's inputs and rounds its current off below 10 nA, so that no iterate, however wild, gives it a NaN or lets it move a floating gate far. Both bounds act only far outside any bias the bench reaches once a step converges. The bench also runs gear-2 with a truncation tolerance (trtol) of 1 in place of ngspice's 7, so the step stays short at each fast event and Newton rarely fails there. Neither alone completed every case tried, as the runs below show. Each is ngspice on the deck that `signoff sim signoff/fgarray.toml serial` wrote, edited for the change, with 4.7 ms slots, extracted fgserial at tt and a largest step of 10 us unless the row says otherwise, on one core.

| attempt | result |
|---|---|
| trtol = 1, plain replica, schematic | completed, 197 s of analysis |
| trtol = 1, plain replica | stopped at 12.42 ms, 24 us after the select of r0c2, after 98 s |
| trtol = 1 and reltol = 1e-4, plain replica | stopped at 3.02 ms, 16 us after the first select, after 62 s |
| trtol = 2, plain replica | completed at 10 us (227 s) and 20 us (242 s), stopped at ff_cold with 5 us at 7.90 ms, the START of r0c1 |
| the plain replica's inputs through a 1 us low-pass, ngspice's trtol and trtol = 1 | no stop, but not finished after 6 to 13 minutes of one core on either netlist, so stopped by hand |
| bounded replica, ngspice's trtol | completed at 10 us (190 s), stopped at 12.42 ms with 5 us, and at 3.02 ms at ff_cold with 5 and 10 us |
| bounded replica, trtol = 2 | completed at ff_cold with 5 us, 520 s |
| bounded replica, trtol = 1 (the bench as committed) | every run of the table below |

Both stops left with the bounded replica fell 16 to 24 us after a select. Between slots no column is selected, so the programmer's pvcg and pvs are joined to nothing but the programmer, and at the select they are pulled to the new cell's VCG at VX and its VS at VH. Parking pvcg and pvs between slots is a change of `fgcolsel` that we have not tried.

The run time goes mostly to the select and START events. In the schematic run at tt with trtol = 1 (22055 steps taken and 6247 rejected, 197 s of analysis of which 157 s loading the devices), the 10 us after the select of r0c1 took 389 steps and the 10 us after its START 681, while the injection ramps and the latched parts ran at the largest step and took about 4600 steps in all. The largest step moves the time by about 10% (tt, 5 to 20 us, below).

#### Completion at the corners

Each run below is `python study/serial_robust.py`, which calls `signoff sim signoff/fgarray-study.toml serial --corner CORNER --at max_step=STEP` (add `--schematic` for the last rows), with the bench of 6ddc4fe, pinned to one core with `taskset`. The time is ngspice's, from its deck to the end of its log.

| netlist | corner | largest step | result | run time | converge | disturb | time | fg_stress | unlatched |
|---|---|---|---|---|---|---|---|---|---|
| extracted | tt | 5 us | completed | 344 s | 3.74 mV | 0.0154 mV | 13.55 ms | 3.41 V | 0 |
| extracted | tt | 10 us | completed | 307 s | 3.63 mV | 0.0154 mV | 13.55 ms | 3.41 V | 0 |
| extracted | tt | 20 us | completed | 307 s | 3.69 mV | 0.0155 mV | 13.56 ms | 3.41 V | 0 |
| extracted | ss_hot | 5 us | completed | 336 s | 0.37 mV | 0.0322 mV | 9.77 ms | 3.30 V | 0 |
| extracted | ss_hot | 10 us, in `signoff run signoff/fgarray.toml` at b5a55c3 | completed | 223 s | 0.37 mV | 0.0322 mV | 9.77 ms | 3.30 V | 0 |
| extracted | ss_hot | 20 us | completed | 248 s | 0.38 mV | 0.0322 mV | 9.77 ms | 3.30 V | 0 |
| extracted | ff_cold | 5 us | completed | 589 s | 4.89 mV | 0.0105 mV | 14.11 ms | 3.40 V | 0 |
| extracted | ff_cold | 10 us | completed | 581 s | 4.82 mV | 0.0105 mV | 14.11 ms | 3.39 V | 0 |
| extracted | ff_cold | 20 us | completed | 533 s | 4.85 mV | 0.0105 mV | 14.13 ms | 3.40 V | 0 |
| schematic | tt | 10 us | completed | 223 s | 8.87 mV | 0.0156 mV | 12.50 ms | 3.26 V | 0 |
| schematic | tt | 20 us | completed | 208 s | 8.86 mV | 0.0156 mV | 12.51 ms | 3.26 V | 0 |

The cell lines of the extracted tt run at 10 us are kept as `tests/cases/arrayprog/serial_tt.txt`, and the plot below is from that run.

![VCG of the eight cells, VTARG and VD over one serial run at tt](img/fgserial_tt.png)

Every run takes longer than the 2.5 minutes of one core that the plan gives a serial run. In `taskset -c 3,4 signoff run signoff/fgarray.toml -j 2` at b5a55c3, with two runs at a time on two cores, the 10 us runs on the extracted netlist took 234 s at tt, 223 s at ss_hot and 407 s at ff_cold. The study's runs above, one at a time on each of two cores while other work shared the machine, took up to 589 s, so the bench's time-out in `signoff/fgarray.toml` is 15 minutes.

### By hand

`study/serial_hand.py` works both figures from one cell's injection current (`python study/serial_hand.py tests/cases/arrayprog/serial_tt.txt`). The 3.2 V cell injects 184.5 pA at its plateau (Is and Vsd as printed), for 1.975 ms from its release to the 10% point, which on Ccg = 153.2 fF is a VCG step of 2378 mV against 2327 mV in the run. A cell that is not selected injects only while it runs in its own loop at the programming VX with its drain at the run value, at the entry and at the exit. At the printed loop point, with Vinj over the slew of Vsd for each ramp and the flat parts of the bench's timing, that is 0.0146 mV against the 0.0155 mV of the run.

### Time against Equation (3)

Equation (3) of the paper, T = N (t_select + t_inject), gives the 84 ms limit with the 0.5 ms of select and the trim block's 10 ms of injection for each of the eight cells. The bench reads it on the measured times, as the sum over the cells of the 0.2 ms of switching and t_i. In the extracted tt run at 10 us the eight t_i are 0.84 ms (1.60 V) to 2.18 ms (3.20 V), and time_ms is 8 x 0.2 + 11.95 = 13.55 ms. The slowest t_i at any corner in the table above is 2.29 ms (ff_cold, 3.20 V), against a window of 4.5 ms.

## Specification

The rows of `signoff/fgarray.limits.toml` and the design rows fg_stress and unlatched, from the last signoff run, which `make` rewrites. The table below is from `taskset -c 3,4 signoff run signoff/fgarray.toml -j 2` at b5a55c3. fg_stress holds for the bench's VD timing with the VCG outputs unloaded ("The bench"). The parallel rows are not built yet.

<!-- table written by calm/datasheet.py from a signoff run; do not edit -->
| row | limit | tt | ss_hot | ff_cold | worst of the samples | worst | margin |
|---|---|---|---|---|---|---|---|
| serial_converge | at most 25 mV | 3.629 | 0.3672 | 4.819 |  | 4.819 | 20.2 mV |
| serial_disturb | at most 1 mV | 0.01545 | 0.03219 | 0.0105 |  | 0.03219 | 0.968 mV |
| serial_time | at most 84 ms | 13.55 | 9.771 | 14.11 |  | 14.11 | 69.9 ms |
| fg_stress (stretch) | at most 3.6 V | 3.409 | 3.304 | 3.394 |  | 3.409 | 0.191 V |
| unlatched (stretch) | at most 0 | 0 | 0 | 0 |  | 0 | 0 |
<!-- end of table -->

## Faults

`tests/faults/open_select.patch` wires the row input of r1c0's select to row line r0, in the layout and the schematic alike, so r1c0 is selected together with r0c0 and shares its programming current with its drain on VD, and is never selected in its own slot. It was a `[[fault]]` of `signoff/fgarray.toml` on serial_disturb in `taskset -c 3,4 signoff run signoff/fgarray.toml -j 2` at b5a55c3, and it ran as follows.

| corner | result | run time |
|---|---|---|
| ss_hot | disturb_mv 21.95 (r1c0) against 1 mV, converge_mv 2511, fg_stress_v 6.94, unlatched 1 | 208 s |
| tt | no figure, the operating point failed ("timestep too small", node xdut.fg_r0c0) | 333 s |
| ff_cold | no figure, the operating point failed | 852 s |

signoff counts a run without a figure as an error, not as a catch, so the faults check failed ("no item of spec:serial_disturb went from pass to fail"), and the fault is listed on the open-item list again rather than wired. The bench solves the erased state with r0c0 selected, and under the fault r1c0 is selected with it. The bench's preset of r1c0's VCG at VX and that of r0c0's at prog_vcg_erased then meet through the two selects and the column line, and the operating point does not converge. Presetting only the held cells' floating gates, and letting their VCG settle at VX through M1, would remove that conflict. We have not tried it, because it changes the bench of every run above.

## Run-mode hold

`study/array_hold.sp` holds eight stored values in run mode for 100 ms with every select low, and `study/trim_hold.sp` holds one on the trim block, which has no select switches. Both take the largest step (hold_step) and the integrator (trapezoidal = 1 for the trapezoidal rule, 0 for gear) as parameters. The runs below are `signoff sim signoff/fgarray-study.toml hold hold_trim --corner tt --at temp=125 --at hold_step=10u,1m --at trapezoidal=0,1` on the extracted netlists (the array's four runs as separate commands with `--out`), and each gives the change of VCG from 1 ms to 101 ms.

| block | integrator | largest step | change of VCG over 100 ms |
|---|---|---|---|
| fgtrim (2.41 V) | gear | 10 us | -5.28 mV |
| fgtrim | trapezoidal | 10 us | -3.79 mV |
| fgtrim | gear | 1 ms | -3.91 mV |
| fgtrim | trapezoidal | 1 ms | +1.15 mV |
| fgserial, r0c0 to r1c0 (2.01 to 2.92 V) | gear | 10 us | -3.18 to +0.99 mV |
| fgserial | trapezoidal | 10 us | -3.88 to -1.27 mV |
| fgserial | gear | 1 ms | -0.66 to -5.03 mV |
| fgserial | trapezoidal | 1 ms | +1.76 to +3.47 mV |

At 1 ms the change flips its sign with the integrator, and at 10 us it still moves by a few millivolts, between cells drawn alike too, on the trim block as on the array, and the kit's hv models hold no gate current, so it is the integrator's error on a floating node and not a leak. We therefore report no retention figure. Cells r1c1 to r1c3 are preset above what run mode can hold, so their VCG sits at VX (3.0 V) and shows nothing.

No switch touches a floating gate, so a switch can only shift the bias of its cell. In run mode the hold switches are off, and the hold line sinks 110 pA at tt and 125 C (leak_pa of the 1 ms runs). That current comes from the switches' wells at VDD through their junctions, because a channel leak would flow the other way, from VH at 3.0 V to the lower VS and drain. If each cell's VS takes a like share, about 14 pA against the 10 nA of the run-mode I1, mfg's Vsg grows by n UT times 14 pA/10 nA, and VCG sits about 0.07 mV lower for as long as the temperature holds. That is a static offset of the read-out, worked by hand from the measured hold-line current, and the runs above do not resolve it from the integrator's drift.
