# shold

shold holds one programming target for each column of the parallel programmer. It samples VIN, the DAC's output, while SAMPLE is high and holds it on VOUT, which drives the programmer's VTARG, for the 100 ms of a parallel programming run. It follows "Continuous-Time Programming of Floating-Gate Transistors", section 6.2 (Figure 16), which builds on Lim and Wooley's Miller hold, and it runs on sg13_hv devices from the programming supply (4.9 to 5.1 V). The device table in `blocks/shold.py` is the one source of the schematic and the layout, and the block passes drc, lvs and pex.

## How it works

An OTA, Gm1, has its inverting input on the hold node `hold` and its other input on a reference `vref`. The capacitor C2 joins `hold` to the node `sampled`, and C1 joins `sampled` to Gm1's output `ota`. A follower, Gm2, copies `sampled` to VOUT.

In sample mode S2 closes Gm1 as a unity-gain buffer, so `hold` and `ota` sit at `vref`, and S1 connects `sampled` to VIN, so C1 and C2 both charge to VIN - vref. When SAMPLE falls, S2 opens first and S1 about 28 ns later (27.5 ns from edge to edge at tt on the extracted netlist, with S2 below 0.5 V of its gate swing 17 ns before S1 starts to move). From then on C1 and C2 sit in Gm1's feedback, the loop holds `hold` at `vref`, and the charge on C2 keeps `sampled` at the sampled input. Two properties follow. The hold node stays at a fixed voltage whatever the target, so the charge that S2 leaves on it is the same for every target. Gm1 sits at the same output level in both modes, so its offset cancels and only Gm2's error reaches VOUT.

Miller feedback makes `sampled` look like C1 times Gm1's gain, so a leak into `sampled` hardly moves it. It does nothing for a leak into the hold node. That charge lands on C2 and moves VOUT by Ileak x t / C2, so about 10 fA per pF of C2 is all that a droop of 1 mV in 100 ms allows. Most of the design follows from this.

- S2 is a pMOS with its dummies in their own well at `vref`, so its junctions on `hold` carry only Gm1's offset, 27 uV at tt. An nMOS junction there leaked 0.3 pA at ss_hot, and a pMOS in a VDD well 5 pA. At the hold node's level, about 1.1 V below VDD, an nMOS with its body at VSS has no drive anyway. S2 is therefore the one switch that is not a transmission gate.
- `vref` is a replica of Gm1's load diode at the same current, so in sample mode Gm1's output sits at its diode's level and the pair sees no systematic offset.
- S1 is two transmission gates in series. The inner one, next to `sampled`, has its pMOS and dummy in a well at VOUT, which follows `sampled` within Gm2's error. With a VDD well there `sampled` took 8 pA at ss_hot, which Gm1's output had to absorb, 0.35 V over a hold. The outer gate, in a VDD well, keeps VIN off the VOUT well while the DAC moves on to other columns. The node between the two is left open in hold and rises until it meets the VOUT well's diode.
- Both capacitors have their top plates on `sampled`. The kit's cap_cmim puts 55 mohm in series with its top plate, and on a node near 4 V the rounding across it is worth about 10 fA. With C2's top plate on `hold`, the simulated droop reached 1.3 mV and moved with the time step. On `sampled` the error is divided by Gm1's gain.

Every switch has half-size dummies on each of its nodes but VIN, clocked against it. The delayed phase is made inside: SAMPLE drives two inverters (`sb`, `s`) that clock S2, and `s` goes through a slow inverter with a gate load and two more inverters (`d`, `db`) that clock S1.

| port | direction | use |
|---|---|---|
| vdd, vss | supply | programming supply, 4.9 to 5.1 V |
| vin | in | target from the DAC or bench, 1.6 to 3.2 V |
| sample | in | 1 (vdd) samples, 0 holds, with edges of at most 50 ns (see "Specification") |
| vout | out | held target, to the programmer's VTARG |
| iref | bias current in | 50 nA reference |

| part | devices | sizes (um) | bias |
|---|---|---|---|
| Gm1 | nMOS pair min1a/min1b, pMOS mirror mload1a/b | pair 16/8, load 4/16 | 1 uA tail |
| vref | pMOS diode mvref | 4/16 | 0.5 uA |
| Gm2 | nMOS pair min2a/min2b, pMOS mirror mload2a/b | pair 64/16, load 4/8 | 2 uA tail |
| C1 | cap_cmim c1, top `sampled`, bottom `ota` | 52 x 52 (4.1 pF) | |
| C2 | cap_cmim c2, top `sampled`, bottom `hold` | 36 x 36 (1.95 pF) | |
| Gm2 load | cap_cmim cout, top `vout`, bottom vss | 44 x 44 (2.9 pF) | |
| S2 | pMOS ms2p in the `vref` well, dummies mdhp, mdop | 0.6/0.6, dummies 0.3/0.6 | |
| S1 | gates ms1a (VDD well) and ms1b (VOUT well), dummies mdm, mds | 0.6/0.6, dummies 0.3/0.6 | |

The long Gm2 pair keeps the follower's error, which adds straight to hold_error, at 0.4 to 1.6 mV over the input range on the schematic at tt. Gm2's own load of 2.9 pF lifts its phase margin from 24 to 37 degrees with 1 pF outside alone to 69 degrees or more.

## Layout

The layout is 63417 um2 (shold.area_um2 of the signoff run given below). It is one row of device regions with a routing channel above and the three capacitors above the channel. The pMOS sit in three wells by net (VDD, `vref` and VOUT), each inside its own n-tap ring, and every nMOS sits in one p-tap ring. Gm1's and Gm2's pairs are common-centroid pairs with end dummies (`calm.primitives.ccpair`), and their loads are interdigitated mirrors (`calm.primitives.mirror`).

Wiring capacitance on the hold node turns into pedestal, because the clock edges swing 5 V. Two choices keep it down. `hold` and `sampled` take the channel tracks nearest the devices and the phases the far end. The gate drops of S2 and of its dummy on `hold` are moved 1.2 um off the drops of the hold node, one to each side, so that `s` and `sb` couple to it by nearly the same amount (1.01 fF and 0.94 fF in the extraction) and their opposite edges cancel. Before that, the drops ran 18 um side by side and put 7.2 fF of `s` and 3.6 fF of `sb` on the hold node, a pedestal of 9 to 12 mV.

`python -m calm.checks.guard build/gds/shold.gds` passes, and so does the kit's antenna deck (the Makefile's antenna command on this GDS, 3.5 s). Every node on a gate also reaches a diffusion.

## One sample and hold

![Sample and hold of 1.6 V at tt](img/shold_hold_tt.png)

The plot is the first hold of the tt hold run in the signoff run below, drawn by `python study/hold_plot.py build/signoff/shold/spec/hold/tt doc/img/shold_hold_tt.png`. VOUT rings for about 5 us after SAMPLE falls, while Gm1 recovers from the 28 ns between the two switches, in which its loop is open. It then sits 0.44 mV above its level before the edge and stays there for the 100 ms hold.

## Specification

The table comes from `taskset -c 7 signoff run signoff/shold.toml -j 1` on commit e8eccfc, on the extracted netlist, at the three corners and on ten mismatch samples at tt. The run took 1 min 40 s of one core. The open-item rows of shold were then dropped, and `signoff run signoff/shold.toml` on commit d0d1145 ended in SIGNOFF PASS.

<!-- table written by calm/datasheet.py from a signoff run; do not edit -->
| row | limit | tt | ss_hot | ff_cold | worst of the samples | worst | margin |
|---|---|---|---|---|---|---|---|
| pedestal | at most 1 mV | 0.4378 | 0.3145 | 0.6723 | 0.4678 | 0.6723 | 0.328 mV |
| droop | at most 1 mV | 0.00374 | 0.08003 | 0.00395 |  | 0.08003 | 0.92 mV |
| hold_error | at most 5 mV | 2.061 | 1.76 | 2.551 | 2.452 | 2.551 | 2.45 mV |
| acquire_time | at most 50 us | 7.874 | 9.846 | 6.295 |  | 9.846 | 40.2 us |
<!-- end of table -->

`benches/hold.sp` samples 1.6 V, 2.4 V and 3.2 V in turn, for 100 us each, and holds each for hold_ms. It reads VOUT less VIN 1 us before SAMPLE falls, 20 us after it and 2 us before the next sample, and `calm.checks.hold` takes the pedestal, droop and error of each input and prints the worst of the three. `benches/sample.sp` holds 1.6 V, steps VIN to 3.2 V during the hold and raises SAMPLE. The acquisition time runs from that edge to the last point at which VOUT is more than 0.5 mV from its value 200 us later.

Both benches switch SAMPLE with 50 ns edges, and the pedestal holds only for edges that fast. It grows with the edge time and goes past its limit with 200 ns edges at ff_cold (failing). With the bench's 1 pF on VOUT (`signoff sim signoff/shold.toml hold --samples 0 --at t_edge=...` at 53bb6e6, which also sets the edges of VIN's steps):

| SAMPLE edge | pedestal tt / ss_hot / ff_cold (mV) |
|---|---|
| 50 ns, the bench | 0.44 / 0.31 / 0.67 |
| 100 ns | 0.63 / 0.44 / 0.97 |
| 200 ns | 0.90 / 0.62 / 1.37 (failing at ff_cold) |
| 500 ns | 1.39 / 0.98 / 2.08 (failing at tt and ff_cold) |

Droop and hold_error stay within their limits at every edge time. The runs at 100 ns, 200 ns and 500 ns also completed at largest steps of 0.5 ms and 0.25 ms, with the same pedestal to within 0.001 mV.

On the extracted netlist the hold run takes 3.4 to 3.8 s of one core and the sample run 9 to 10 s. The hold figures do not follow the largest step (`signoff sim signoff/shold.toml hold --samples 0 --at max_step=...`):

| largest step | pedestal tt / ss_hot / ff_cold (mV) | droop tt / ss_hot / ff_cold (mV) | error tt / ss_hot / ff_cold (mV) |
|---|---|---|---|
| 1 ms | 0.438 / 0.315 / 0.672 | 0.0037 / 0.0800 / 0.0040 | 2.061 / 1.760 / 2.551 |
| 0.5 ms | 0.438 / 0.315 / 0.672 | 0.0033 / 0.0835 / 0.0064 | 2.058 / 1.758 / 2.547 |
| 0.25 ms | 0.438 / 0.315 / 0.672 | 0.0031 / 0.0839 / 0.0042 | 2.059 / 1.757 / 2.551 |

### Monte Carlo

The study ran 100 mismatch samples of the hold bench at tt on the extracted netlist, with `signoff sim signoff/shold.toml hold --samples 100 -j 1` at commit 324fe3a (the block of 8eab0fc), summed up by `python study/montecarlo.py BUILD/spec/hold pedestal_mv droop_mv error_mv`. Every sample completed and met every row.

| figure | limit | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|
| pedestal_mv | at most 1.0 mV | 100 | 0.439 | 0.0167 | 0.388 | 0.472 |
| droop_mv | at most 1.0 mV | 100 | 0.0022 | 0.0011 | 0.0004 | 0.0053 |
| error_mv | at most 10.0 mV (hold_error_mc) | 100 | 2.06 | 0.475 | 0.79 | 3.09 |

Across the samples the error spreads about thirty times as much as the pedestal. We did not split that spread between the offsets of Gm1 and Gm2.

### Phase margins

`study/shold_margins.sp` runs on `shold_open`, a copy of the schematic in which the gate of each OTA's inverting input is a port of its own (`blocks.shold.open_loop`). The whole block is solved first, each cut gate is then driven at its node's level with an AC source, and the loop gain is -v(node)/v(gate). In hold mode `hold` and `sampled` keep their levels through 1e15 ohm. VOUT has the bench's 1 pF outside. These figures are from the schematic (`signoff sim signoff/shold-study.toml margins --schematic --corner CORNER`), not the extracted netlist.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Gm1 in sample mode, phase margin | 82.4 deg | 85.0 deg | 79.8 deg |
| Gm1 in sample mode, unity-gain frequency | 258 kHz | 185 kHz | 344 kHz |
| Gm1 in hold mode, phase margin | 59.5 deg | 61.5 deg | 57.7 deg |
| Gm1 in hold mode, unity-gain frequency | 889 kHz | 688 kHz | 1076 kHz |
| Gm2, phase margin | 72.4 deg | 75.0 deg | 69.1 deg |
| Gm2, unity-gain frequency | 782 kHz | 570 kHz | 1013 kHz |

### Droop against the leak

The hold node's own leak is too small to check the droop against. `study/hold_leak.sp` biases copies of the switches and dummies on `hold` and on `sampled` at the node voltages of the block in sample mode, with each node on a source (`signoff sim signoff/shold-study.toml hold_leak --schematic --corner CORNER`). The leak into `hold` is -0.28 fA at ss_hot and -0.02 aA at tt, which over 100 ms on C2 (1.950 pF) is 14 uV and nothing. The schematic's hold run shows droops of -6 to +5 uV at ss_hot, the same order, and at that size the comparison cannot catch a factor of 2. So the bench was also given a known leak. `study/hold_probe.sp` is the hold bench with a current source into `hold`:

| current into `hold` | droop by hand, -I x 99.978 ms / 1.950 pF | hold run on the schematic at tt, lo / mid / hi |
|---|---|---|
| +10 fA | -0.513 mV | -0.508 / -0.508 / -0.509 mV |
| -10 fA | +0.513 mV | +0.509 / +0.511 / +0.509 mV |

The bench reads the droop of a known leak to 1%, with the right sign.

The extracted netlist droops more at ss_hot (up to 0.084 mV, growing with VIN) than the schematic. Magic gives the whole junction area of a net to one device, and on `sampled` that is the nMOS dummy, with 1.2 um2 of n+ junction to the substrate reverse-biased by VIN, in place of pMOS junctions in the VOUT well at almost no bias. That leak reaches VOUT through Gm1's finite gain.

### Pedestal against the switch charge

With the dummies left out (the no_hold_dummies fault), S2's channel charge lands on C2 unanswered. By hand, taking the hv gate capacitance as about 4.9 fF/um2, that is half of 0.36 um2 x 4.9 fF/um2 x 3.2 V of overdrive, some 2.8 fC, or -1.4 mV at VOUT. The schematic's hold run reads -1.5 mV at tt. In the signoff run above the fault was caught by spec:pedestal with -2.92 mV at ss_hot, -3.27 mV at tt and -3.71 mV at ff_cold. The extracted step is larger because the dummy's gate drop also balanced the wiring capacitance of `sb` on the hold node.

With the dummies in place, what is left at tt is 0.11 mV on the schematic, and the extraction adds the wiring of the two phases on the hold node, 1.01 fF of `s` falling 5 V and 0.94 fF of `sb` rising 5 V, a net -0.35 fC or +0.18 mV. By hand that is about 0.29 mV, against 0.44 mV in the signoff run at tt.

### Crossings and the schematic

The proof before extraction, `python -m calm.checks.schematic signoff/shold.toml signoff/shold.limits.toml signoff/pending hold=tt sample=tt`, met every row at tt and on the ten samples (pedestal 0.109 mV, pedestal_mc 0.128 mV, droop 0.0018 mV, hold_error 1.73 mV, hold_error_mc 2.51 mV, acquire_time 7.85 us) in 27 s of one core. Its verdict was FAIL only because `schematic:shold:*` still stood on the open-item list with nothing under it.

The study runs both benches on the schematic at the other corners and at the crossings of the trim block, with vdd at the programming supply (`signoff sim signoff/shold-study.toml hold --schematic --samples 0`, and the same for sample):

| corner | process, vdd, temperature, passives | pedestal | droop | hold_error | acquire_time |
|---|---|---|---|---|---|
| ss_hot | ss, 4.9 V, 125 C, wcs | 0.085 mV | 0.0060 mV | 1.54 mV | 9.84 us |
| ff_cold | ff, 5.1 V, -40 C, bcs | 0.143 mV | 0.0021 mV | 2.02 mV | 6.19 us |
| ss_cold | ss, 4.9 V, -40 C | 0.090 mV | 0.0012 mV | 1.52 mV | 7.82 us |
| ff_hot_low | ff, 4.9 V, 125 C | 0.121 mV | 0.0077 mV | 1.65 mV | 8.07 us |
| ff_cap_wcs | ff, 5.1 V, -40 C, bcs wiring, wcs capacitors | 0.114 mV | 0.0006 mV | 2.00 mV | 7.65 us |
| ss_cap_bcs | ss, 4.9 V, 125 C, wcs wiring, bcs capacitors | 0.106 mV | 0.0108 mV | 1.56 mV | 7.94 us |

The crossings ran on the schematic only.

## Limits of these figures

Program mode runs the hv devices at 5 V, beyond the 3.3 V to which the kit's models are fitted, as for the trim block. The mismatch samples vary the transistors and the MIM capacitance, not junction leakage. The droop therefore shows no spread of the leak, and a hold node that leaks more than the models say would droop by Ileak x t / C2. The phase margins come from the schematic. The whole CI on two cores was not timed here.
