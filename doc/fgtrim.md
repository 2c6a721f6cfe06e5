# fgtrim

fgtrim is the trim block of CALM: a continuous-time floating-gate cell (`fgcell`) with its programmer and mode switches, on sg13_hv devices. It stores an analog voltage as charge on a floating gate (FG), programs it by hot-electron injection under feedback, and reads it out on the control gate VCG. The cell follows "Continuous-Time Programming of Floating-Gate Transistors", section 4, and the programmer section 5.

This page is the block's description and grows into its datasheet. fgcell, the programmer and fgtrim are drawn and pass drc, lvs and pex. The programmer is described in `doc/programmer.md`.

## fgcell

| device | kit device | W/L (um) | d g s b | role |
|---|---|---|---|---|
| mfg | sg13_hv_pmos | 0.5/2 | vd fg vs vdd | floating-gate transistor, injects |
| m1 | sg13_hv_pmos | 2/1 | vcg vs vx vdd | inverting amplifier |
| mi1 | sg13_hv_pmos | 1/2 | vs vb1 vdd vdd | run-mode source current I1 |
| mi2 | sg13_hv_nmos | 1/4 | vcg vb2 vss vss | sink current I2 |
| mtun | sg13_hv_pmos | 0.5/0.6 | vtun fg vtun vtun | tunnelling junction, in its own n-well |
| ccg | cap_cmim | 10 x 10 | top fg, bottom vcg | control-gate capacitor |

The device table in `blocks/fgcell.py` is the one source of both views. mfg, mi1 and m1 share the VDD well inside an n-tap ring, mi2 sits in a p-tap ring, and mtun has a well of its own at VTUN with its own n-tap ring. FG touches only the gates of mfg and mtun and the top plate of ccg, as `rules/floating.toml` declares. The Metal5 bottom plate of ccg lies under the whole top plate and shields it.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| couple.cg_ratio | 0.943 | 0.948 | 0.937 | at least 0.90 |
| couple.drain_ratio | 0.0017 | 0.0016 | 0.0019 | at most 0.005 |

These come from `benches/couple.sp` on the extracted cell, in the signoff run of `make test`. The bench solves the FG charge at which the cell's own loop holds VCG at 2.0 V, releases FG, steps VCG by 100 mV and then VD by 0.5 V. By hand from the same extracted netlist (`python -m calm.checks.divider build/extracted/fgcell.spice`), Ccg is 150.0 fF and the total on FG is 164.6 fF, which gives 0.918 and 0.0017. The hand total counts the full gate capacitance of mfg, which runs in weak inversion and has less, so the bench ratio comes out a little higher.

## fgtrim

fgtrim places the programmer and fgcell side by side and joins their shared nets (VDD, VSS, VCG, VS, VB1 and IREF, which is also the VB2 bias of mi2) with Metal4 risers between them. The floating gate `fg` and the source `vs` are labelled in the top cell, so the benches reach them as `xdut.fg` and `xdut.vs`.

| port | run mode | program mode |
|---|---|---|
| VDD | vdd | vddfg |
| VSS | 0 V | 0 V |
| VX | vdd | 4.8 V |
| VD | 1.0 V | 0 V |
| VTUN | vdd | vdd |
| VTARG | any | the target, settled before PROG rises |
| VCG | stored voltage | ramps to VTARG |
| IREF | 50 nA in | 50 nA in |
| PROG | 0 | vddfg |
| START | 0 | a pulse restarts a latched cell |

### Specification

The table below comes from the signoff run of `make` (`signoff run signoff/fgtrim.toml`) on the extracted cells, at the three corners and, for the `_mc` twins, on ten mismatch samples at tt. `make` rewrites it after each run. read_lo, fg_stress and start_shift are the project's design rows.

<!-- table written by calm/datasheet.py from a signoff run; do not edit -->
| row | limit | tt | ss_hot | ff_cold | worst of the samples | worst | margin |
|---|---|---|---|---|---|---|---|
| cg_coupling | at least 0.9 | 0.9429 | 0.9478 | 0.9368 |  | 0.9368 | 0.0368 |
| drain_coupling | at most 0.005 | 0.001706 | 0.001552 | 0.001888 |  | 0.001888 | 0.00311 |
| converge_error | at most 25 mV | 5.638 | 0.3573 | 6.938 | 7.009 | 7.009 | 18 mV |
| program_time | at most 10 ms | 2.908 | 1.503 | 3.594 | 3.044 | 3.594 | 6.41 ms |
| cal_residual | at most 2 mV | 0.25 | 0.2 | 0.39 | 0.3625 | 0.39 | 1.61 mV |
| run_current | at most 40 nA | 21.08 | 24.28 | 18.72 | 24.63 | 24.63 | 15.4 nA |
| resolution (stretch) | at least 13 | 12.64 | 12.97 | 12 | 12.11 | 12 | -0.998 |
| read_lo (stretch) | at least 0.3 V | 1.231 | 1.021 | 1.519 |  | 1.021 | 0.721 V |
| fg_stress (stretch) | at most 3.6 V | 3.017 | 3.102 | 2.95 |  | 3.102 | 0.498 V |
| start_shift (stretch) | at most 5 mV |  |  | 1.722 |  | 1.722 | 3.28 mV |
<!-- end of table -->

The programming bench (`benches/program.sp`) solves the erased charge once, then programs the five targets from it in one run, each in a 40 ms window followed by the exit order below and a run-mode read-back. `calm.checks.programming` turns its per-target lines into the figures. The design rows are stretch rows of the configuration, so signoff prints them at every corner; `calm.checks.design` holds them to their limits against the open-item list.

### Monte Carlo

The ten mismatch samples of CI are a gate. The spread below comes from 100 samples at tt on the extracted cells, run outside CI with `signoff sim signoff/fgtrim-study.toml program --corner tt --samples 100` and the same for `run`, and summed up by `python study/montecarlo.py` over the run folders. Every sample meets every locked row.

| figure | limit | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| converge_mv | at most 25 mV | 5.85 | 1.92 | 0.68 | 10.3 |
| time_ms | at most 10 ms | 2.91 | 0.157 | 2.56 | 3.34 |
| residual_mv | at most 2.0 mV | 0.275 | 0.051 | 0.135 | 0.388 |
| resolution_bits (stretch) | at least 13.0 | 12.53 | 0.27 | 12.01 | 13.53 |
| current_na | at most 40 nA | 21.5 | 2.28 | 16.6 | 28.5 |
| read_lo_v | at least 0.3 V | 1.230 | 0.029 | 1.165 | 1.294 |
| fg_stress_v | at most 3.6 V | 3.016 | 0.021 | 2.967 | 3.065 |

The stretch row for resolution asks for a calibrated residual of 0.2 mV; the read-backs carry 0.1 to 0.4 mV of bow, so 97 of the 100 samples fall short of 13 bits. It gates nothing.

### Crossings

The crossings are corners that the ranges allow but the specification does not name. They are run outside CI from `signoff/fgtrim-study.toml`, each bench once, with `signoff sim signoff/fgtrim-study.toml BENCH --corner CORNER --samples 0`. Every locked row is met at every crossing.

| crossing | process, vdd, temp, passives, vddfg | cg_coupling | converge | program time | residual | run current | read_lo | fg_stress | START shift |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 3.0 V, -40 C, typical, 4.9 V | 0.943 | 7.2 mV | 4.65 ms | 0.11 mV | 19.0 nA | 0.71 V | 2.92 V | 1.50 mV |
| ff_hot_low | ff, 3.0 V, 125 C, typical, 4.9 V | 0.942 | 7.5 mV | 0.82 ms | 0.15 mV | 25.0 nA | 0.98 V | 3.30 V | 5.69 mV |
| ff_cap_wcs | ff, 3.6 V, -40 C, cap wcs, 5.1 V | 0.948 | 7.3 mV | 4.38 ms | 0.40 mV | 18.7 nA | 1.51 V | 2.96 V | 1.42 mV |
| ss_cap_bcs | ss, 3.0 V, 125 C, cap bcs, 4.9 V | 0.937 | 1.7 mV | 1.24 ms | 0.29 mV | 24.3 nA | 1.03 V | 3.09 V | 4.29 mV |

The slow cold crossing is the slowest, as the design review expected, and still programs the 3.2 V target in under half the 10 ms limit. The START shift passes its 5 mV bound at ff_cold, where the plan sets it, but reads 5.7 mV at ff, 125 C and 3.0 V, where injection is fastest. No row applies there, and we note it as a caveat.

### Plots

![Programming transient](img/program_tt.png)

![Target to read-back](img/transfer_tt.png)

Both plots come from `signoff sim signoff/fgtrim.toml program --corner tt --samples 0` followed by `python study/plots.py build/signoff/fgtrim.sim.program/spec/program/tt doc/img`. The first shows VCG rising linearly at Iinj/Ccg from the erased 1.0 V until each target, where the cell latches and the clamp holds VCG about a threshold above it. The second shows the run-mode read-back of each target and its residual after a straight line through the outer two.

## Injection model

The kit's models have no hot-electron injection, so every programming bench adds the subcircuit `fginj` (`models/fg_injection.spice`) between the VD port and the bench's drain line. It senses the drain current of mfg through a zero-volt source and drives

Iinj = inj_iref (Is/inj_isref)^inj_alpha exp((Vsd - inj_vref)/inj_vinj)

from FG into the drain line, the subthreshold form of "Continuous-Time Programming of Floating-Gate Transistors", Equation (1). The constants are locked in the specification and are the same at every corner: 50 pA at 1 uA and 4.2 V, alpha 0.9 and 0.2 V. The magnitude of Is is smoothed with a 1 pA floor, which keeps ngspice's step finite when the current snaps off at the latch, and Is and Vsd are bounded far outside any real bias so that an operating-point search cannot overflow.

## Caveats

- Program mode runs the hv devices at up to vddfg (5.1 V) across some terminals, and Vsd of mfg near 4.2 V. The kit's models are fitted up to 3.3 V, so every program-mode figure relies on them beyond that range.
- Erase by tunnelling is not simulated. The benches set the erased charge directly, solved so that the cell holds VCG at 1.0 V with the full programming current.
- The injection constants are a fit for program-mode bias. They extrapolate poorly to run mode, so we give no retention figure.
- On the schematics (before extraction) one of the ten mismatch samples reads a calibrated residual of 2.16 mV, above the 2.0 mV limit; the same sample reads well under 1 mV after extraction. The miss stands in the open-item list.
- In run mode VX and VTUN follow vdd as the port table has them, so the read-out follows the supply at about 1 V/V (see the operating rules). Holding VX at a fixed voltage is a change to the block that is not made yet.

## Design changes and the attempts behind them

Each change below was made because a run missed a row or left too little margin. The figures name the run that showed the miss.

| run | what it showed | change |
|---|---|---|
| `signoff sim signoff/fgtrim-study.toml program_try --corner tt --schematic`, with the OTA output loading m2 directly | VCGq 129 mV below the 3.2 V target: the cell latched as soon as I1 began to fall, because a narrow, long mfg raises FG steeply as its current drops | a steering pair between the OTA and m2, so I1 goes from full to zero within a few millivolts of VTARG |
| `signoff run signoff/fgtrim.toml`, clamp pMOS in the VDD well | cal_residual 5.41 mV at ss_hot: with its body at VDD, the clamp conducted near VCG = VTARG for the 3.2 V target only, which moved that end point by 7 mV | the clamp in a well of its own at VCG, gated by VTARG, and cut off in run mode |
| `signoff sim signoff/fgtrim.toml start` at the three corners | a START pulse stored 0.72 fC at ff_cold and 1.77 fC at tt, above Ccg x 5 mV: the latched VCG came down at the 10 nA of mi2 while VS, and so Vsd, stayed high | a sink of about 0.2 uA on VCG while START is high |
| `signoff run signoff/fgtrim.toml`, OTA pair 2 x 2/1 um | converge_error_mc 20.7 mV on one of ten samples, 4.3 mV from the limit | the pair at 4 x 4/2 um a side and the loads at 8/4 um, after which the worst sample read 7.7 mV |

## The proof on the schematics

`calm.checks.schematic` runs the coupling, programming and run benches on the schematics. Every corner and every sample meets every row but one: sample 10 of the programming bench reads a calibrated residual of 2.16 mV against the 2.0 mV limit, because one of its five end points sits 2.2 mV off the line of the others. The same sample reads 0.31 mV on the extracted netlist.

We read this as numerical. The schematic has no wiring capacitance, so its latch is faster than the extracted one, and on the schematic a read-back moves by millivolts when only the step or the integrator changes, where the extracted ones move by less than 0.1 mV (the numerics test). Three attempts, each `signoff sim signoff/fgtrim.toml program --corner tt --schematic --at ...`, moved the miss from one sample to another rather than removing it:

| attempt | worst calibrated residual on the schematic |
|---|---|
| largest step halved to 5 us | 3.34 mV at tt, 3.01 mV on sample 7 (sample 10: 1.29 mV) |
| trapezoidal integrator | 2.16 mV on sample 10 |
| largest step quartered to 2.5 us | 2.03 mV on sample 3 |

The row `schematic:fgtrim:cal_residual_mc*` stays open with 2.16 mV, its figure in the gate.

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

## Operating rules

These rules come from the second review of the plan (see `doc/design_review.rst`). The benches keep the second and the fourth. The first and the third are not met yet: in run mode VX and VTUN still follow vdd, as the port table above has them, and the programming bench starts from the erased state solved in program mode, without START, as the specification defines it.

- In run mode VX, VTUN and the well of m1 and mfg are held at one fixed voltage of at most 3.0 V, not at the supply. VCG follows VX at about Ct/Ccg volts per volt (1.02 V/V measured on fgcell at tt), so a read-out tied to the supply would move with it.
- VTARG is settled before PROG rises and held until PROG falls. Injection starts as soon as the cell is released below VTARG, whether or not START is pulsed.
- A cell enters program mode from run mode, where I1 is only the run-mode trickle and VCG sits near 2 V for an erased cell, so every programming pulses START. START never drives more than the full programming current into mfg.
- Program mode is left in this order: VD to its run value, PROG low, VX down, then VDD down. VX above VDD forward-biases the source junction of m1, and I1 at full Vsd keeps injecting (10 nA injects 0.79 pA, 5.3 mV per millisecond on 150 fF).
