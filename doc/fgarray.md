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
| VD | drain line | run value (1.0 V), the hold level while selections change, 0 V while a cell injects |
| VH | hold line | 3.0 V |
| VTARG, IREF, PROG, START | as in the trim block | |
| R0, R1, C0 to C3 | in | row and column selects, at the programming supply |
| VCG_R0C0 to VCG_R1C3 | out | the stored voltage of each cell |

### The bench

`benches/serial.sp` starts every cell at the erased charge, solved on r0c0 as the trim block's bench solves it, in run mode. It enters program mode as the trim block does (VDD, then VX, then PROG), with VD raised to the hold level before PROG rises. Each cell then gets its own slot of 10.5 ms: VTARG is set, the cell is selected, START pulses 0.2 ms later while VD falls to 0 V, and 10.3 ms after the select VD rises to the hold level and the cell is deselected. VTARG moves on only after the deselect. The targets are spread from prog_vtarg_lo to prog_vtarg_hi in the order 2.29, 1.60, 2.74, 2.06, 2.97, 1.83, 2.51 and 3.20 V (r0c0 to r1c3), and the last is prog_vtarg_hi, whose plateau gives Ccg. The exit releases the holds at the programming VX with VD at the hold level, then lowers VD to its run value, VX and VDD.

Every cell has its own injection model, `fginj_replica` in `models/fg_injection.spice`. The cell's drain sits behind its switches in the extracted netlist, so the drain cannot be cut for a current sense as the trim block's bench does. Instead a replica of mfg sees copies of the cell's FG, VS, drain and well voltages and gives Is. `tests/test_injection.py` holds the replica's injected current within 1% of the cut drain's at three programming points.

`calm.checks.arrayprog` takes the figures from one line per cell: converge_mv (worst |VCGq - VTARG|, VCGq being VCG 20 us after the release plus the charge injected to the end of the window over Ccg), disturb_mv (the largest charge over Ccg that a cell takes up outside its own slot), time_ms (first select to the end of injection in the last cell, where its source current falls through 10% of its plateau) and fg_stress_v (the largest of FG - D, D - FG and VTUN - FG over all eight cells from the entry to the end of the exit).

## Status

The layouts are clean in DRC, LVS and extraction (`signoff run signoff/fgarray.toml`), and the checks above pass on both blocks. The serial bench does not run through reliably, on the extracted netlist or on the schematic, so every serial row stays on `signoff/pending` and the open_select fault is not yet wired.

ngspice stops with "timestep too small" at one of the fast events of a run: a cell latching when its VCG crosses VTARG, a select, an edge of PROG or a START pulse. Which event stops it changes with a small change of the largest step, and no run of the trim block has shown it. The runs that did complete met every serial row:

| run | converge | disturb | time | fg_stress |
|---|---|---|---|---|
| ss_hot, extracted, `signoff run signoff/fgarray.toml` during this change (tt and ff_cold stopped) | 1.98 mV | 0.032 mV | 75.0 ms | 3.30 V |
| tt, schematic, backward Euler (gear, maxord=1), by hand on the deck that `signoff sim` wrote | 7.91 mV | 0.016 mV | 75.5 ms | 3.27 V |
| ss_hot, schematic, `signoff sim`, before the column lines were parked | 6.99 mV | 0.032 mV | 74.9 ms | 3.30 V |

The cell lines of the tt run are kept as `tests/cases/arrayprog/serial_tt.txt`, and the plot below is from it.

![VCG of the eight cells, VTARG and VD over one serial run at tt](img/fgserial_tt.png)

Tracing the Newton passes of the PSP devices during a failing run showed the cause. At an OTA flip (the approach after a select, the latch at the end of a cell's programming) gear-2 takes a step of 0.2 to 0.4 us right after a step rejected for its truncation error. On that step Newton cycles on the mirror gate `oo` and the OTA output `oa` of the programmer, as undamped Newton does on an exponential, because the PSP model has no voltage limiting. ngspice then cuts the step and retries, but from the last failed iterate rather than the last accepted solution: its built-in devices predict their voltages from saved state, while the OSDI devices and the B-sources read that iterate as it is. From there the error reaches the weakly tied nodes of the held cells, the injection sources push the floating gates to thousands of volts, PSP returns NaN, and every later retry starts from NaN until the step falls to its floor. With every retry restarted from the accepted solution (a test shim in ngspice's retry, not usable in a flow) four runs at different largest steps all completed on the schematic at tt, and their figures agreed with the completed runs above to 1%. One such run took 287 s of one core, so the bench would still be over its 3.5 minutes.

Backward Euler (gear, maxord=1) takes small enough steps at these events that Newton rarely fails, and it completed every run we tried, but it took 24 minutes of one core for the tt run above while other runs shared the machine. These did not help: tighter or looser tolerances (reltol, abstol, vntol, trtol), more iterations a step (ngspice already allows 100 there), the KLU solver, the trapezoidal rule, shunt resistors or capacitors on every node, a larger capacitor on IREF, slower edges, wider switches, the MIM capacitor without its series resistance and clipping the injection model's inputs.

The ways on are a fix of the retry in ngspice's transient loop, which belongs upstream, or a change of the programmer's mirror at `oo` (for example about 1 pF from `oo` to VDD, which would slow the mirror's turn-on and turn-off by well under a microsecond) so that Newton cannot run away there. The programmer is part of the signed-off trim block, so that change needs the trim block signed off again, and it was not tried here.

### By hand

`study/serial_hand.py` works both figures from one cell's injection current (`python study/serial_hand.py tests/cases/arrayprog/serial_tt.txt`). The 3.2 V cell injects 185 pA at its plateau (Is and Vsd as printed), for 1.83 ms from its release to the 10% point, which on Ccg = 152 fF is a VCG step of 2226 mV against 2179 mV in the run. A cell that is not selected injects only while it runs in its own loop at the programming VX with its drain at the run value, at the entry and at the exit. At the printed loop point, with Vinj over the slew of Vsd for each ramp and the flat parts of the bench's timing, that is 0.0143 mV against the 0.0156 mV of the run.

### Time against Equation (3)

Equation (3) of the paper, T = N (t_select + t_inject), with the 0.5 ms of select and the trim block's 10 ms of injection for each of the eight cells it gives the 84 ms limit. The bench gives every cell a fixed slot of 10.5 ms, so the measured time is seven slots plus the select time and the injection time of the last cell: 7 x 10.5 + 0.20 + 1.83 = 75.5 ms in the tt run above, where 1.83 ms is the 3.20 V cell's time from its release to the 10% point. With slots as short as the cells need (0.20 ms of select, at most 1.83 ms of injection) Equation (3) would give 8 x 2.03 = 16.3 ms.

## Specification

The rows of `signoff/fgarray.limits.toml` and the design row fg_stress, from the last signoff run that `make` made. A row without values did not measure in that run.

<!-- table written by calm/datasheet.py from a signoff run; do not edit -->
<!-- end of table -->

## Faults

`tests/faults/open_select.patch` wires the row input of r1c0's select to row line r0, in the layout and the schematic alike, so r1c0 is selected together with r0c0 and shares its programming current with its drain on VD, and is never selected in its own slot. It is meant to be caught by serial_disturb. It is not yet a `[[fault]]` of `signoff/fgarray.toml`, because a fault is caught only by a bench that runs through, so `unbuilt:fgarray:fault_open_select` stays on the open-item list.

## Run-mode hold

`study/array_hold.sp` holds eight stored values in run mode for 100 ms with every select low (`signoff sim signoff/fgarray-study.toml hold --corner ss_hot`, extracted, 125 C), and `study/trim_hold.sp` does the same for the trim block, which has no select switches.

| run (ss_hot, 125 C, extracted) | stored VCG | change over 100 ms | current from VH |
|---|---|---|---|
| fgtrim | 2.27 V | 1.43 mV | |
| fgserial, eight cells at 1.87 to 2.78 V | | 1.0 to 2.6 mV | 320 pA |
| fgserial, the deck with every set value at 2.0 V, all eight at 2.27 V | | 0.47 to 3.6 mV | 339 pA |

The stored values move by a few millivolts in 100 ms at 125 C, the trim block's cell as well, and the drift did not change when the current tolerance was taken from 1e-14 A to 1e-17 A (1.48 mV for fgtrim), so it is the floating gate's own leak in the kit's models, about 3 fA. No switch touches a floating gate, so a switch's leak can only shift the bias of a cell, not integrate on its charge. The spread between the eight cells, which are drawn alike, is not understood, and these runs do not show that the switches move a stored output by less than 0.1 mV over 100 ms.
