# Run-mode supply rejection by hand, ss_hot

`benches/run.sp` reads the stored VCG with VDD at 3.0 V, 3.6 V and 3.0 V again, VX and VTUN held at 3.0 V, and prints `supply_mv`. This note works out that figure by hand at ss_hot from leakage currents and small-signal values read on the extracted netlist, and checks it path by path against rewired copies of the bench. We did not run the other corners.

## What we ran

```
signoff sim signoff/fgtrim.toml run --corner ss_hot --samples 0
cp -r build/signoff/fgtrim.sim.run/spec/run/ss_hot /tmp/supply_work
python study/supply_hand.py /tmp/supply_work
```

The script makes six ngspice runs in a temporary folder, three at a time, one thread each, in about 25 s: the bench as it is; the bench with the kit's MIM capacitor replaced by the same `cmim_core` capacitor without its 55 mOhm series resistor (the "bare MIM", see below); three runs on the bare MIM in which only one group of VDD-side devices sees the step and the others stay at 3.0 V; and an operating point at VDD 3.0 V and 3.6 V with FG and VCG held by the bench's preset switches, which gives the currents, gm and capacitances. The m3 gates move with their group, since moff holds them at VDD; the script checks that they sit at VDD in both operating points.

## Mechanism

The loop does not hold FG at a potential. It holds the currents of m1 and mfg: VS = VX - Vsg(m1) at the current that m1 must supply to vcg, and FG = VS - Vsg(mfg) at the current that mfg must take from vs. Nothing conducts to FG, so VCG has to move by Ct/Ccg times any move of FG that the loop asks for. In run mode two VDD-side paths reach the cell nodes, and in both the part that follows VDD is a reverse-biased junction in the VDD n-well:

- The six m3 fingers, off with gate, source and well at VDD, have their drains on vs. Extra current into vs has to go through mfg, whose Vsg grows by dI/gm(mfg). VS stays where m1 puts it, so FG falls and VCG falls.
- mpassp, the pMOS of the START pass gate, sits in the VDD well with its drain on vcg and its source on the OTA input, which the closed pass gate ties to vcg. Extra current into vcg relieves m1, so VS rises by dI/gm(m1). The well of mfg is at VX, not at VS, so mfg keeps its current only if FG rises by (1 + gmb/gm) times the rise of VS. VCG rises.

With n*UT = I/gm of each device, Ct the whole capacitance on FG and C(fg, vs) the part of it that moves with VS:

dVCG = (Ct/Ccg) [ (1 + gmb/gm)_mfg (n*UT)_m1 dI_vcg / I_m1 - (n*UT)_mfg dI_vs / I_mfg ] - (C(fg, vs)/Ccg) dVS

The signs agree with the short form (Ct/Ccg) n*UT (dI_vcg / I2 - dI_vs / I1). That form misses the factor 1 + gmb/gm = 1.48 on the vcg term, and leaving it out gives -47.4 uV in place of -41.0 uV. The script also carries the output conductances of mfg and mi1 in the follower, which change the result by less than 0.1 %, and leaves out those of m1 and mi2, which see only the few microvolts that VCG moves.

## Numbers read

Operating point at ss_hot, VDD 3.0 V, 125 C (UT = 34.3 mV):

| quantity | value |
|---|---|
| I1 (mi1) / I(mfg) | 8.935 nA / 8.973 nA |
| I2 (mi2) / I(m1) | 9.948 nA / 9.952 nA |
| gm(mfg), n*UT = I/gm | 144.1 nS, 62.3 mV (1.81 UT; mfg runs near threshold, Vgs - Vth = -71 mV) |
| gm(m1), n*UT = I/gm | 175.3 nS, 56.8 mV (1.65 UT) |
| gmb/gm of mfg | 0.477 |
| gds of mfg / mi1 | 66 pS / 119 pS |
| Ccg | 167.8 fF (MIM 166.7 fF at cap_wcs, wiring 1.1 fF) |
| Ct | 177.7 fF (Ccg, 7.1 fF of wiring to other nets, gate of mfg 1.9 fF, gate of mtun 1.0 fF) |
| C(fg, vs) | 1.4 fF |
| Ct/Ccg | 1.060 |

Leakage from each path, from the current of its own supply:

| path | at 3.0 V | at 3.6 V | change | of which junction | of which channel |
|---|---|---|---|---|---|
| into vs: m3, six pMOS 1/1 um | 35.57 pA | 43.81 pA | +8.25 pA | +7.86 pA | +0.38 pA |
| into vcg: mpassp well | 5.22 pA | 7.43 pA | +2.20 pA | +2.20 pA | none |
| rest of the programmer (its own supply current) | 25.40 pA | 28.53 pA | +3.13 pA | does not reach vs or vcg | |

The m3 channel current at Vgs = 0 is large, 4.6 pA a finger, but DIBL adds only 1.4 % over 0.6 V. The change comes from the drain junctions, which go from 1.31 pA to 2.62 pA a finger as their reverse bias goes from 0.41 V to 1.01 V; more than 90 % of it is the gate-edge part of the kit's junction model. The two junctions of mpassp go from 2.61 pA to 3.71 pA each at 1.0 V and 1.6 V. GIDL is below 1e-19 A in all of them.

## Hand estimate against the bench

Moves of VS, FG and VCG from 3.0 V to 3.6 V, in uV. The simulated values are the bench's three-point figure, x(3.6 V) - mean(x(3.0 V) before, after), applied to each node.

| VDD steps on | hand dVS | hand dFG | hand dVCG | sim dVS | sim dFG | sim dVCG |
|---|---|---|---|---|---|---|
| m3 only (bare MIM) | 0 | -57.2 | -60.6 | +0.1 | -57.0 | -60.4 |
| mpassp only (bare MIM) | +12.6 | +18.6 | +19.6 | +12.5 | +18.5 | +19.5 |
| rest only (bare MIM) | | | | -0.2 | -0.2 | -0.2 |
| all (bare MIM) | +12.6 | -38.7 | -41.0 | +12.5 | -38.7 | -41.1 |
| all (bench as is) | | | | +12.4 | -38.8 | -28.7 |

| supply_mv at ss_hot | mV |
|---|---|
| bench, as printed in run.log (and as rerun) | 0.029 |
| bench with the bare MIM | 0.041 |
| hand | 0.041 |
| hand / bench | 1.42 |
| hand / bench with the bare MIM | 1.00 |

The hand figure is within a factor of 2 of the printed one, with the right sign, and each path agrees with its own run to 1 %. VCG goes down at 3.6 V: the m3 junctions win over mpassp by about three to one. The rest of the programmer moves VCG by 0.2 uV, so the move of the run bias switches into the VX domain leaves nothing else that follows VDD.

## Why the bench reads 0.029 mV

In the bench as it is, FG and VS move exactly as they do on the bare MIM, but VCG does not. From the 3.0 V read before the step to the one after it, VCG falls by 108.6 uV while FG stays within 0.4 uV. Since nothing conducts to FG, this is a change of the charge on FG in the transient, about 18 aC in 2 ms, or 9 fA. The three-point figure would take out a constant drift, but the drift runs at a different rate while VDD is at 3.6 V, and the printed figure comes out 12 uV short.

We looked into this with runs by hand that are not in the script. With VDD held at 3.0 V, VCG still falls at a steady 72 uV/ms while FG and VS hold within 1 uV. In a copy with 0 V sources on the FG terminals of mfg, mtun and the MIM, those sources carried about 1 aC in all over the 5 ms, while the VCG drift in the same run implies about 10 aC. A linear 166.7 fF capacitor in place of cap_cmim holds VCG within 1 uV over the 5 ms, and so does the kit's `cmim_core` capacitor by itself, while the same linear capacitor with 55 mOhm in series drifts at 48 uV/ms. Tightening reltol, abstol and vntol by 100 to 1000 times does not change the drift, but the time step does (33 uV/ms with a 1 us limit), and so do 0 V sense sources added to the netlist (15 uV/ms). Our best explanation is rounding: one rounding step of a 2 V node voltage is 4.4e-16 V, and across 55 mOhm that is 8 fA, the size of the charge leak we see. The bench as it is printed 0.029 mV, and 0.030, 0.041, 0.042 and 0.047 mV with the tighter tolerances, with 0 V sense sources added, with a 1 us step limit and with method=trap.

At ss_hot this error is about 12 uV against a 2 mV limit and does not matter. The tt and ff_cold figures, 1.5 uV and 0.5 uV, are smaller than this error, so they may be set by it rather than by leakage. We have not run those corners.

## Not done

We did not run tt or ff_cold, the schematic netlist, or the pre-fix case of 0.575 mV at tt. We did not change the bench or the kit models; the bare MIM exists only inside the script's temporary folder.
