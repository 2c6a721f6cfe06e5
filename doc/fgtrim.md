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
| row | limit | tt | ss_hot | ff_cold | worst of the samples |
|---|---|---|---|---|---|
| cg_coupling | at least 0.9 | 0.9429 | 0.9478 | 0.9368 |  |
| drain_coupling | at most 0.005 | 0.001706 | 0.001552 | 0.001888 |  |
| converge_error | at most 25 mV | 5.638 | 0.3573 | 6.938 | 7.009 |
| program_time | at most 10 ms | 2.908 | 1.503 | 3.594 | 3.044 |
| cal_residual | at most 2 mV | 0.25 | 0.21 | 0.375 | 0.3625 |
| run_current | at most 40 nA | 21.08 | 24.28 | 18.72 | 24.63 |
| resolution (stretch) | at least 13 | 12.64 | 12.9 | 12.06 | 12.11 |
| read_lo (stretch) | at least 0.3 V | 1.231 | 1.021 | 1.519 |  |
| fg_stress (stretch) | at most 3.6 V | 3.017 | 3.102 | 2.95 |  |
| start_shift (stretch) | at most 5 mV |  |  | 1.722 |  |
<!-- end of table -->

The programming bench (`benches/program.sp`) solves the erased charge once, then programs the five targets from it in one run, each in a 40 ms window followed by the exit order below and a run-mode read-back. `calm.checks.programming` turns its per-target lines into the figures. The design rows are stretch rows of the configuration, so signoff prints them at every corner; `calm.checks.design` holds them to their limits against the open-item list.

## Design changes and the attempts behind them

Each change below was made because a run missed a row or left too little margin. The figures name the run that showed the miss.

| run | what it showed | change |
|---|---|---|
| `signoff sim signoff/fgtrim-study.toml program_try --corner tt --schematic`, with the OTA output loading m2 directly | VCGq 129 mV below the 3.2 V target: the cell latched as soon as I1 began to fall, because a narrow, long mfg raises FG steeply as its current drops | a steering pair between the OTA and m2, so I1 goes from full to zero within a few millivolts of VTARG |
| `signoff run signoff/fgtrim.toml`, clamp pMOS in the VDD well | cal_residual 5.41 mV at ss_hot: with its body at VDD, the clamp conducted near VCG = VTARG for the 3.2 V target only, which moved that end point by 7 mV | the clamp in a well of its own at VCG, gated by VTARG, and cut off in run mode |
| `signoff sim signoff/fgtrim.toml start` at the three corners | a START pulse stored 0.72 fC at ff_cold and 1.77 fC at tt, above Ccg x 5 mV: the latched VCG came down at the 10 nA of mi2 while VS, and so Vsd, stayed high | a sink of about 0.25 uA on VCG while START is high |
| `signoff run signoff/fgtrim.toml`, OTA pair 2 x 2/1 um | converge_error_mc 20.7 mV on one of ten samples, 4.3 mV from the limit | the pair at 4 x 4/2 um a side and the loads at 8/4 um, after which the worst sample read 7.7 mV |

## Operating rules

These rules come from the second review of the plan (see `doc/design_review.rst`) and bind the programmer and the block when they are built.

- In run mode VX, VTUN and the well of m1 and mfg are held at one fixed voltage of at most 3.0 V, not at the supply. VCG follows VX at about Ct/Ccg volts per volt (1.02 V/V measured on fgcell at tt), so a read-out tied to the supply would move with it.
- VTARG is settled before PROG rises and held until PROG falls. Injection starts as soon as the cell is released below VTARG, whether or not START is pulsed.
- A cell enters program mode from run mode, where I1 is only the run-mode trickle and VCG sits near 2 V for an erased cell, so every programming pulses START. START never drives more than the full programming current into mfg.
- Program mode is left in this order: VD to its run value, PROG low, VX down, then VDD down. VX above VDD forward-biases the source junction of m1, and I1 at full Vsd keeps injecting (10 nA injects 0.79 pA, 5.3 mV per millisecond on 150 fF).
