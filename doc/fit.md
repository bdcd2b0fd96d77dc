# Device tables

The sizing equations read the kit's devices from tables, not from ngspice. `sevit fit` sweeps every size of a menu at every corner of the limits file and writes one table per corner under build/fit/. sevit/model.py reads a table and gives the drain current and the gate and drain capacitances of a menu size at any bias inside it.

```
sevit fit --corners tt,ss,ff,sf,fs --vdd 1.2     # or: make fit
```

`--corners` takes processes or corner names of signoff/sram8t.limits.toml. A process gives every corner that uses it, so fs gives fs (85 C) and fs_cold (-40 C). `--vdd` is the nominal supply that the tables are labelled with. The sweep itself always runs to 1.45 V.

## The size menu

Sizing chooses every W and L from spec/sizes.toml, and the fit sweeps each size as an instance of its own. We do not interpolate in W or L. At tt the current of a 0.42 um nfet_01v8 is not monotonic in L (20.5, 24.6 and 21.3 uA at L 0.18, 0.25 and 0.30 um, VGS 1.0 V, VDS 0.6 V), and interpolating between widths 15 % apart misses by up to 12 % at VGS 0.3 V (design review, R-2).

| device | widths (um) | lengths (um) |
|---|---|---|
| nfet_01v8, pfet_01v8, nfet_01v8_lvt | 0.42 0.47 0.53 0.59 0.67 0.75 0.84 0.94 1.06 1.18 1.34 1.50 1.68 1.88 2.00 | 0.15 0.18 0.25 0.35 0.50 |

Neighbouring widths are at most 14 % apart. Every value lies on the 10 nm grid, because the layout generator centres each gate and a 5 nm value of the wrong parity is drawn at another size (R-1). The menu loader refuses a value off that grid and a value below the least W or L of the kit's model bins, which it reads from the kit's model file (0.42 um and 0.15 um for all three types). The menu holds every size of xschem/cell8t.sch.

## What is swept

Each corner is one ngspice process that loads the corner's section of the combined models once and sets its temperature with `.temp`. No `reset` and no `option temp` is used, because `reset` restores the netlist temperature (R-4). The processes run side by side, one thread each and one run folder each under build/fit/run/.

All 225 instances share one gate, drain and source node, and each drain has its own zero-volt source. The p-channel devices sit in a mirror of the n-channel frame below their n-well, so the same three sources drive both types and the p-channel tables are in magnitudes (VSG, VSD, VBS). The body is on its rail.

| axis | range | step |
|---|---|---|
| gate above the body rail | 0 to 1.45 V | 25 mV |
| VDS | 0 to 1.45 V less the source raise | 10 mV up to 50 mV, then 50 mV |
| source raise | 0 to 1.45 V | 25 mV up to 0.6 V, then 50 mV |

The fit runs with gmin lowered from ngspice's default of 1 pS to 1e-15 S, and the direct operating points that the tests compare against run the same way. With the default, ngspice places 1 pS across every junction, and the drain junction of a device that is off added 1.2 pA at 1.2 V to currents that are smaller than that at 27 C. At tt the off current of a pfet_01v8 0.42/0.25 at 1.2 V was 1.29 pA with the default and is 0.095 pA now, and that of an nfet_01v8 0.42/0.15 fell from 1.22 to 0.021 pA. At ff, 1.32 V and 85 C the pfet fell from 32.2 to 30.9 pA. tests/test_cell_currents.py holds the sum of these off currents against the leakage of a whole cell.

A bias point that would put a terminal above 1.45 V is left out. Because the gate axis is the gate voltage above the rail, VGS runs from minus the source raise to 1.45 V less it, so a gate at 0 over a raised source is in the table. A first version took the logarithm along VDS as well, on 50 mV steps, and missed by up to 99 % at a VDS of 15 mV (a pfet_01v8 0.59/0.18 at tt, VSG 0.76 V). The finer steps near zero came with the change to the current itself along VDS.

Besides the current, each table holds the gate capacitance over gate voltage and VDS with the source on the rail, and the drain junction capacitance over VDS (capbd). The gate capacitance is the sum of ngspice's cgg, cgso, cgdo and cgbo. In the linear region and below threshold that sum equals the gate capacitance from an ac analysis to 0.01 %. In saturation it ran above it, by 2.6 % for an nfet_01v8 0.84/0.15 at VGS = VDS = 1.0 V and by 4.1 % for a pfet_01v8 0.42/0.25 at VSG 1.2 V and VSD 1.0 V. The cause was not traced.

The drain junction capacitance is checked against an operating point of PG1 as xschem writes it into build/netlist/cell8t.spice, because a reference built with the fit's own instance line would share any error in its diffusion geometry. For the nfet_01v8 0.84/0.15 at tt and a drain at 0.625 V both give 0.436 fF (the steps of tests/test_fit.py, run at commit bc6562c). With the drain and source areas of the fit's instance line doubled and the tt table fitted again, the table gave 0.686 fF and the test failed.

## Interpolation

sevit/model.py interpolates in bias only, with monotone cubic (Fritsch-Carlson) steps along VDS, then the source raise, then the gate. Along the gate and the source raise it works on the logarithm of the current wherever the four points of a step are positive. Along VDS it works on the current itself, because the current falls to zero at VDS = 0. The plan asked for the logarithm below threshold only. On the 18 off-grid points of tests/test_fit.py at fs_cold, switching to the current above 100 nA per square left a 6.1 % error on an nfet_01v8_lvt 0.42/0.15 at VGS 0.81 V on a 0.625 V source raise, and the logarithm everywhere left 1.8 %. The model never extrapolates. A size off the menu, a corner that the limits file does not name, a temperature other than the corner's, a table fitted for another process, temperature or corner supply than the limits file gives, and a bias outside the table each raise an error that names it. A query needs the whole grid cell around it, so at the top of the table the drain must stay one grid step below 1.45 V. Every bias of a cell at 1.32 V is inside.

## Accuracy

doc/fit_accuracy.md compares the interpolated current with direct ngspice operating points at 120 random biases per region and corner, with the p-channel devices biased under a real n-well instead of the fit's mirrored frame. In the table written at commit 0f85abe the largest errors were 1.4 % at VGS of 0.8 V and above and 1.2 % between 0.28 and 0.32 V. The worst point overall, 2.7 %, is a pfet_01v8 1.68/0.50 at sf below threshold with a VDS of 15 mV. Before gmin was lowered, at commit 02d2461, the same point was 5.1 % off. tests/test_fit.py holds fixed off-grid points of each type at tt and fs_cold to 3 % above VGS 0.8 V and to 10 % near 0.3 V.

## Size and time

| item | figure |
|---|---|
| one table | 77.7 MB, float32, 225 sizes by 42 raise by 59 gate by 34 VDS points |
| all six tables | 466 MB |
| one corner | 144 to 148 s of one core, with the model load |
| `make fit`, 6 corners on 8 cores | 147 s |

These times come from `make fit` on 2026-12-25 on the 8-core machine of this session, at the code of commit 02d2461. On 2 cores in CI the six corners took 508 s (doc/budget.md). Two fits of the same corner write the same bytes, because each entry of the npz file has a fixed date and the header names only the table's own corner, process, temperature, supply, model file, menu, simulator and simulator options (R-6).
