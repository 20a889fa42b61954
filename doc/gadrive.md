# gadrive: method and figures

## 1. Fixture

Every simulation of the pad uses one fixture deck, `decks/fixture.sp`. The cell's hierarchy is
included as gadrive simulates it (section 2), with the corner's models. VDDIO, VDDIO_Q, VDDA and
VSWITCH are tied to the corner's VDDIO, VCCD and VCCHIB to its VCCD, and every ground pin to 0 V.
The mode's vector sets the control pins, OUT is a pulse source, and PAD is forced through a 0 V
sense source from a behavioural source that reads an indexed table of 128 knot voltages. A DC
sweep of the index therefore visits any list of PAD voltages in one run, each point starting from
the solution of the one before.

The analog buses AMUXBUS_A and AMUXBUS_B are tied to ground through 1 Mohm each. Left floating,
they are held only by junction leakage; under KLU (see below) at tt a sweep of PAD then took hundreds of Newton
iterations a point and, at 1.2 V and 2.4 V with OUT low, settled on a second solution carrying
-32 mA and -21 mA instead of +65 mA and +74 mA. With the ties the same sweep is monotonic and the
current at 0.6 V moves by 1 ppm.

A sweep leaves 0 V twice, once rising and once falling. Under KLU, reached from -0.6 V, the point at 0 V
settled on a solution carrying -36.6 mA, against 0.12 uA from its own operating point, so no point
is approached across the clamps. Between two requested points the path steps at most 0.1 V.
Under KLU a jump of a few tenths of a volt took hundreds of Newton iterations, so the path then
stepped 20 mV; under Sparse the three corners' tables from 0.1 V steps differ from those of
20 mV steps by at most 0.074 of the interpolation bound, and the characterisation took 18
minutes on two cores instead of 22 (runs of 2026-12-20).

Simulator settings are set by the session itself: `ngbehavior=spe`, one thread, the Sparse 1.3
solver, `reltol=1e-4`, `abstol=1e-10`, ngspice's default gmin of 1e-12 S, iteration limits by
count (`itl1=200`, `itl2=500`, `itl4=50`) and `optran 1 0 0 10n 1u 0` (one Newton attempt, then a
transient operating point instead of gmin and source stepping). The unit test suite `Settings`
checks the DC settings against a run at `reltol=1e-7` and under `hsa`, and the 50 ps transient
step against a 5 ps step.

The plan asks for KLU in transients. On this pad under ngspice 45 KLU does not serve, DC or
transient, so every analysis uses Sparse. The runs of 2026-12-20 that decided it used batch
ngspice on a deck of the same hierarchy with PAD on a voltage source:

| run | KLU | Sparse |
|---|---|---|
| 30 ns edge into 50 ohm (`tran 100p 30n 0 50p`), tt | no result in 500 s | 11.4 s |
| the same at ff | stopped after 337 s and 151,977 iterations, no waveform | 13.6 s |
| DC operating point, OUT high, tt process at -40 C | not found in 400 s | 0.6 s, 50 iterations |
| DC operating point and a 145-point sweep of PAD, ff, each drive state | not found in 4 minutes (OUT high, OUT low) | 2.0 to 2.2 s and 11 to 13 s |

With Sparse, every corner and drive state (OUT high, OUT low, driver off) found its operating
point in 0.5 to 2.2 s and swept PAD over -VDDIO to 2·VDDIO in 50 mV steps in 5 to 13 s, at
ngspice's default gmin; a gmin of 1e-10 S moved no current of those sweeps by more than 0.025 of
the 1%/2 uA bound, and steps of 0.6 V gave the same currents as steps of 0.1 V within 0.004 of
it. The earlier runs of this project, all under KLU, had shown sweeps that stalled at tt unless
gmin was raised to 1e-10 S, ff sweeps that never finished, and second solutions on the floating
analog buses and across the clamps. The analog-bus ties and the sweep paths above stay, as
harmless, but the second solutions they answered were seen only under KLU.

Two more causes were found in the fixture itself, both on 2026-12-20 under Sparse:

- OE_N held high by a source of its own at exactly VCCD left the ff driver-off sweep unfinished
  after minutes; driven from the VCCD node it took 15 s. Every pin at a rail's level is now
  driven from that rail's node, and OUT and OE_N sit on the VCCD node at their level less VCCD.
- The playback reference at ss and ff settled with the driver in the wrong state (ratios 117 and
  229): with OUT high and PAD loaded to 0 V, PAD stayed at 0 V. The data source carried the edge's
  pulse, and when the Newton attempt failed the transient operating point read the pulse's first
  value (OUT low) instead of the DC value that `alter` had set. The edge now comes from a separate
  source, `Vedge`, which is 0 V at every operating point; the same ss operating points then drive
  high (PAD at 0.587 V on 25 ohm to ground, as a deck with OUT written as a DC source gives) and
  the playback ratios are those of section 5.

## 2. Netlist as simulated

`gadrive netlist` copies the cell's hierarchy verbatim from the kit file. Two kinds of device are
simulated at another size, each keeping W·m, and both are listed in `build/netlist/report.md`.

| rule | instances | reason |
|---|---|---|
| outside every bin of its model | the input path's ESD nfet, w = 5.4 um | ngspice finds no model (smallest bin 17.495 um) |
| rejected by the model's parameter check | `sky130_fd_pr__nfet_05v0_nvt` at w = 1.0 um, l = 0.9 um (eight instances in the level shifters) | at ss, BSIM4 pdits is negative (-1.15e-5) and ngspice stops with a fatal error |

The second rule is found by probe decks, one distinct MOS size an instance, loaded at every
corner, each in a fresh process because ngspice checks a model's parameters only for the first
circuit of a process. The nearest width in 0.01 um steps that every corner accepts is used.
The playback reference that signoff hands a bench gets the same two rules.

## 3. Tables

One voltage grid is refined for all three corners together, because an IBIS table has one voltage
column. The grid starts at 0.6 V steps over -3.6 V to 7.2 V (pull tables), -3.6 V to 3.6 V
([GND Clamp]) or -3.6 V to 0 V ([POWER Clamp], against VDDIO - V), which covers -VDDIO to
2·VDDIO at the highest VDDIO. At every interval's mid-point the simulated current is compared with
the straight line between its ends. An interval whose error exceeds 1% of the current or 2 uA at
any corner is cut into pieces, as many as the square root of its error ratio asks, and the new grid
is checked again. A table that needs more than 100 rows fails. The mid-point ratios are kept in
each corner's result file.

| table | definition |
|---|---|
| [Pulldown] | current into PAD with OUT low less the driver-off current |
| [Pullup] | current into PAD with OUT high less the driver-off current, against VDDIO - V |
| [GND Clamp] | driver-off current up to VDDIO, held at its VDDIO value above |
| [POWER Clamp] | driver-off current above VDDIO less its value at VDDIO, against VDDIO - V |
| C_comp | imaginary part of PAD's admittance at 10 MHz over 2πf, driver off, PAD at VDDIO/2 |
| [Ramp] | 20 to 80% of the swing into 50 ohm to GND (rising) and to VDDIO (falling), from the OUT edge |
| Vinh, Vinl | PAD level where IN crosses half of VCCD on a DC path up from 0 V (Vinh) and one down from VDDIO (Vinl), driver off, in steps of 10 mV or less; written as the typical value in the model and per column in [Model Spec] |

The thresholds are the input buffer's own switching points, with no noise margin added. A path
on which IN crosses half of VCCD more than once fails: with 27.5 mV steps the tt path jumped
between the buffer's two states inside its hysteresis (IN crossed three times on the falling
path, and the first crossings gave 1.58 V rising against 1.72 V falling), while 10 mV steps
gave one crossing each way, 1.92 V and 1.31 V (runs of 2026-12-20 on the characterisation
fixture in batch ngspice).

A transient window starts at 32 ns and is doubled, at most four times, until the last PAD sample
lies within 1% of the DC level that the tables predict for the fixture; otherwise the job fails.

## 4. Playback and agreement

`gadrive playback` reads the written file with gadrive's own IBIS reader and builds an ngspice
subcircuit of table-driven current sources for the corner's column. On each of the I/O strong DC
loads (25, 100, 330 ohm and 1 kohm to GND, VDDIO/2 and VDDIO, with OUT low and high: 24 points,
the stated minimum), the model's current is compared with the transistor pad's. The figure is the
worst ratio of error to the larger of 5% and 0.2 mA; above 1 fails.

`gadrive agreement` re-simulates the grid points of the written [Pulldown] and [Pullup] of the
corner's column on the netlist that signoff hands the bench. The figure is the worst ratio of
error to the larger of 0.5% and 2 uA.

`gadrive thresholds` measures Vinh and Vinl again, by the same paths, on the netlist that signoff
hands the bench, and compares the written column with them. The figure is the worst distance in
path steps (10 mV or less); above 1 fails. The step is the measurement's resolution, not a limit
of the plan, which sets none for thresholds.

`gadrive release` writes `build/release/gpiov2.ibs` with only the models and columns whose DC
playback passed; a failed column is written as NA, and a model whose typical column failed is left
out.

## 5. Measured figures

The figures below come from two runs on 2026-12-20 at the commit that added the thresholds bench:
`gadrive netlist`, `gadrive characterise --jobs 6` (tt, ss and ff together, 20 minutes), `gadrive
write`, then `signoff run signoff/gpiov2.toml --only spec`, which ended with every spec row met
(the faults were not part of that run; `make check` runs them). The CI run of README section 5,
on a clean clone, gave the same file byte for byte and the same spec figures.

| figure | tt | ss | ff |
|---|---|---|---|
| [Pulldown], [Pullup], [GND Clamp], [POWER Clamp] rows (shared grid) | 43, 48, 90, 83 | same grid | same grid |
| worst mid-point error over the 1%/2 uA bound, per table (over all corners) | 0.942, 0.966, 0.995, 0.987 | same | same |
| C_comp at 10 MHz | 0.606 pF | 0.603 pF | 0.613 pF |
| [Ramp] rising, dV/dt into 50 ohm to GND | 0.911 V / 1.85 ns | 0.647 V / 3.34 ns | 1.204 V / 5.32 ns |
| [Ramp] falling, dV/dt into 50 ohm to VDDIO | 1.540 V / 5.55 ns | 1.187 V / 19.5 ns | 1.816 V / 3.42 ns |
| settled window, rising / falling | 128 / 128 ns | 128 / 256 ns | 64 / 128 ns |
| DC level into 50 ohm, rising / falling | 1.518 / 0.731 V | 1.085 / 1.021 V | 2.006 / 0.574 V |
| Vinh / Vinl | 1.915 / 1.315 V | 1.775 / 1.235 V | 2.015 / 1.385 V |
| DC playback, worst ratio over 5%/0.2 mA (24 points) | 0.092 | 0.094 | 0.082 |
| table agreement, worst ratio over 0.5%/2 uA (typical tables only) | 0.093 | not a row | not a row |
| thresholds against the reference's IN, worst distance in 10 mV steps | 0.000 | 0.000 | 0.000 |
| peer parsers | both parse; no value differs or is missing | same file | same file |

The rising edge into 50 ohm to ground has a fast part and a slow tail: at tt PAD reaches 1.23 V
6 ns after OUT and 1.46 V at 40 ns, and settles at 1.518 V. [Ramp] takes 20% and 80% of the
settled swing, so at ff, where the 80% level (1.60 V) falls in the tail, the rising dV/dt
(0.226 V/ns) is lower than at tt (0.489 V/ns). The waveform tables of the plan carry the
whole edge; they are not built yet (`gadrive:plan:waveforms`).

The thresholds bench re-measures on the netlist that signoff hands it, which is the same kit
netlist with the same substitutions, so its distance is near zero by construction; it guards the
written file (a swapped or mis-scaled threshold is tens of steps away) rather than the method.

Substituting the ESD nfet and the rejected nvt widths moves the tt pull tables by at most 7.1 uA
([Pulldown], at -0.825 V) and 17.6 uA ([Pullup], at -1.0 V, 0.087 of the interpolation bound
there). The runs of 2026-12-20 under KLU had given 85 nA and 2.6 uA; the KLU figures are not kept.
