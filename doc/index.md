# CALM blocks

CALM's blocks are drawn on the IHP SG13G2 kit with our own layout primitives, and each block family is signed off by its own `signoff run` configuration. The table gives the state of each family at the commit of this page, from the CI run that `doc/ci.md` names. Only a last line of SIGNOFF PASS is signed off.

| block | devices | what it is | datasheet | signoff verdict |
|---|---|---|---|---|
| fgcell, programmer, fgtrim | sg13_hv | continuous-time floating-gate trim cell with its programmer | `fgtrim.md`, `programmer.md` | SIGNOFF PASS (`signoff/fgtrim.toml`) |
| sram6t, sram | sg13_lv | 8 x 16 SRAM of our own 6T cell that holds the trim codes | `sram.md` | SIGNOFF PASS (`signoff/sram.toml`) |
| fgarray, fgserial | sg13_hv | 2 x 4 array of trim cells with row and column select, programmed serially by one programmer | `fgarray.md` | SIGNOFF OPEN (`signoff/fgarray.toml`): the serial rows pass, the parallel rows are not built |
| shold | sg13_hv | sample-and-hold with Miller hold capacitance, for one column's target | `shold.md` | SIGNOFF PASS (`signoff/shold.toml`) |
| fgparallel | sg13_hv | the array with one programmer and one shold for each column | none yet | not built |

## Open items

`signoff/pending` is the one list of unmet figures, and CI prints it at the end of every run. At this commit it holds these groups.

| rows | what is open |
|---|---|
| `fgarray:spec:parallel_*`, `schematic:fgarray:parallel_*`, `unbuilt:fgarray:parallel` | fgparallel and its bench are not built, so the parallel rows of `signoff/fgarray.limits.toml` have no figure |
| `unbuilt:fgarray:fault_open_select` | the open_select fault is built as a patch but is not a `[[fault]]`: at tt and ff_cold the faulty bench's operating point fails, because two cells of one column are preset together, and signoff counts a run without a figure as an error, not a catch (`fgarray.md`, Faults) |
| `unbuilt:fgarray:crossings` | the serial bench has not run at the trim block's crossings |
| `study:fgtrim:mirror_one_finger` | the programmer's mirror with one finger of six stays inside the 10 ms limit at every corner (`fgtrim.md`, The mirror with one finger of six) |
| `study:fgtrim:start_shift_crossings` | for a cell 100 mV above its target, the START shift is over its 5 mV bound at two crossings, and a cell closer above its target takes more, past 5 mV at tt and ss_hot (failing). A shorter START was studied and is not in the programmer (`fgtrim.md`, START into a latched cell) |

## Weaknesses found in the study

These are not rows of the locked tables, so no check fails on them, but a designer using the blocks should know them.

- At fs_hot the bitcell's read margin has 3.74 sigma over its 150 mV limit, in 300 mismatch samples, under the 3.78 sigma that 99% of 128-bit arrays need, and the hold margin has 3.91 sigma over 350 mV, under the 4.32 sigma for 99.9% (`sram.md`, Long Monte Carlo).
- At 125 C a latched trim cell that is held in program mode keeps injecting from the leakage on VS, 0.010 mV/ms at ss_hot and 0.053 mV/ms at the ff 125 C 3.0 V crossing, which is why the programming window could not be cut below 40 ms (`fgtrim.md`, The window and its tail).
- One run of the serial bench on the extracted array takes 223 to 407 s of one core, over the 2.5 minutes that the plan allows a run (`fgarray.md`, Simulating the serial bench).
- shold's droop at ss_hot is 0.080 mV on the extracted netlist against 0.006 mV on the schematic, from the junction area that the extraction puts on one dummy switch (`shold.md`).
