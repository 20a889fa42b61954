# gadrive: method and figures

## 1. Fixture

Every simulation of the pad uses one fixture deck, `decks/fixture.sp`. The cell's hierarchy is
included as gadrive simulates it (section 2), with the corner's models. VDDIO, VDDIO_Q, VDDA and
VSWITCH are tied to the corner's VDDIO, VCCD and VCCHIB to its VCCD, and every ground pin to 0 V.
The mode's vector sets the control pins, OUT is a pulse source, and PAD is forced through a 0 V
sense source.

PAD is forced in two ways. A plain source, `Vpad`, is swept for evenly spaced levels. In series
with it, a behavioural source reads an indexed table of 128 knot voltages, so that a DC sweep of
the index visits any path of levels in one run. A fractional index step divides every knot
interval into the same number of steps, so long intervals give coarse steps and short ones fine
steps in the same run. Every knot is a term that ngspice evaluates at each iteration: with 512
knots an iteration of the pad took 10.7 ms against 8.1 ms with a plain source, and a 73-point
sweep needed 993 iterations against 619 (tt, batch runs of 2026-12-20).

The analog buses AMUXBUS_A and AMUXBUS_B are tied to ground through 1 Mohm each. Left floating,
they are held only by junction leakage; under KLU (see below) at tt a sweep of PAD then took hundreds of Newton
iterations a point and, at 1.2 V and 2.4 V with OUT low, settled on a second solution carrying
-32 mA and -21 mA instead of +65 mA and +74 mA. With the ties the same sweep is monotonic and the
current at 0.6 V moves by 1 ppm.

Every DC level is reached from an operating point at 0 V along a continuous path, never from an
operating point of its own. An operating point away from 0 V can land in another state of the pad:
at ss with the driver off, PAD at -0.2625 V gave -1.51 uA from its own operating point and
-1.30 uA when reached from 0 V, in steps of 37.5 mV and of 2.3 mV alike (runs of 2026-12-20). A
level that two sweeps both reach must give the same current within a tenth of the interpolation
bound, or the job fails.

Simulator settings are set by the session itself: `ngbehavior=spe`, one thread, the Sparse 1.3
solver, `reltol=1e-4`, `abstol=1e-10`, ngspice's default gmin of 1e-12 S, iteration limits by
count (`itl1=200`, `itl2=500`, `itl4=50`) and `optran 1 0 0 10n 1u 0` (one Newton attempt, then a
transient operating point instead of gmin and source stepping). The unit test suite `Settings`
checks the DC settings against a run at `reltol=1e-7` and under `hsa`, the 50 ps transient step
against a 5 ps step, and the growing step of section 3 against a 5 ps step.

The plan asks for KLU in transients. On this pad under ngspice 45 KLU does not serve, DC or
transient, so every analysis uses Sparse. The runs of 2026-12-20 that decided it used batch
ngspice on a deck of the same hierarchy with PAD on a voltage source:

| run | KLU | Sparse |
|---|---|---|
| 30 ns edge into 50 ohm (`tran 100p 30n 0 50p`), tt | no result in 500 s | 11.4 s |
| the same at ff | stopped after 337 s and 151,977 iterations, no waveform | 13.6 s |
| DC operating point, OUT high, tt process at -40 C | not found in 400 s | 0.6 s, 50 iterations |
| DC operating point and a 145-point sweep of PAD, ff, each drive state | not found in 4 minutes (OUT high, OUT low) | 2.0 to 2.2 s and 11 to 13 s |

Two more causes were found in the fixture itself, both on 2026-12-20 under Sparse:

- OE_N held high by a source of its own at exactly VCCD left the ff driver-off sweep unfinished
  after minutes; driven from the VCCD node it took 15 s. Every pin at a rail's level is now
  driven from that rail's node, and OUT and OE_N sit on the VCCD node at their level less VCCD.
- The playback reference at ss and ff settled with the driver in the wrong state (ratios 117 and
  229): with OUT high and PAD loaded to 0 V, PAD stayed at 0 V. The data source carried the edge's
  pulse, and when the Newton attempt failed the transient operating point read the pulse's first
  value (OUT low) instead of the DC value that `alter` had set. The edge now comes from a separate
  source, `Vedge`, which is 0 V at every operating point.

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

The tables are made from the currents of three drive states at every corner: OUT low with the
driver enabled, OUT high enabled, and the driver off. They are defined as follows.

| table | definition |
|---|---|
| [Pulldown] | current into PAD with OUT low less the driver-off current |
| [Pullup] | current into PAD with OUT high less the driver-off current, against VDDIO - V |
| [GND Clamp] | driver-off current up to VDDIO, held at its VDDIO value above |
| [POWER Clamp] | driver-off current above VDDIO less its value at VDDIO, against VDDIO - V |
| C_comp | imaginary part of PAD's admittance at 10 MHz over 2πf, driver off, PAD at VDDIO/2 |
| [Ramp] | 20 to 80% of the swing into 50 ohm to GND (rising) and to VDDIO (falling), from the OUT edge |
| Vinh, Vinl | PAD level where IN crosses half of VCCD on a DC path up from 0 V to VDDIO (Vinh) and on its way back down (Vinl), driver off, in steps of 10 mV or less; written as the typical value in the model and per column in [Model Spec] |

Every state is first swept from 0 V up and down over the whole range of the tables that read it,
in 37.5 mV steps, a lattice that holds 0 V and every corner's VDDIO. The ranges cover -VDDIO to
2·VDDIO at the highest VDDIO (3.6 V) for every table, as [Pullup] reaches PAD levels VDDIO - 7.2 V
to VDDIO + 3.6 V.

One voltage grid is then chosen for all three corners together, because an IBIS table has one
voltage column. From the low end of the range, each row is the farthest simulated level within
0.6 V whose interval passes the interpolation bound at every corner at every simulated level
inside it, the mid-point among them where it is one. The bound is 1% of the current or 2 uA,
whichever is larger. An interval needs one simulated level inside it or more. Where no interval
passes, the shortest is taken and its stretch is simulated again, finer: in steps of 37.5 mV over a
power of two, at least as fine as its measured error asks if the error falls with the square of
the step (with a factor of 2 of margin), and no finer than 1.17 mV. Each state and side is then walked once from 0 V
out through all its finer stretches, and the grid is chosen again. A grid that still falls short
after four passes, or at the finest step, or that needs more than 100 rows, fails. Each corner's
result file keeps the worst mid-point ratio, the worst ratio over every level checked and their
count.

`gadrive characterise --corner C` checks the kept grid at corner C: its rows, and levels inside
every interval on the coarsest lattice that holds both ends, are simulated by the same sweeps and
walks, and every interval must pass at every simulated level inside it. With `--only tables` it
writes only the tables into the corner's result and keeps its other figures; the planted finger
fault rebuilds this way.

The thresholds are the input buffer's own switching points, with no noise margin added. A half
of the path on which IN crosses half of VCCD more than once fails: with 27.5 mV steps the tt path
jumped between the buffer's two states inside its hysteresis, while 10 mV steps gave one crossing
each way (runs of 2026-12-20 on the characterisation fixture in batch ngspice). The falling half
starts where the rising half ends, at VDDIO. From an operating point of its own at VDDIO the same
falling path at ff took 19,356 iterations and 113 s; as one walk up and down it took 3,640
iterations and 22 s, with the same Vinh and Vinl, 2.015 V and 1.385 V (runs of 2026-12-20).

A 50-ohm edge is simulated once, in windows of 32, 64, 128, 256 and 512 ns after the OUT edge.
The run is paused at the end of each window and resumed into the next while the last PAD sample
lies more than 1% of the DC level away from the level that the tables predict for the fixture;
after the last window the job fails. The step is at most 50 ps until PAD has passed 80% of its
predicted swing and may then grow to 200 ps. The limit is set through libngspice's step callback,
and it is left off while ngspice finds the transient's operating point by stepping through time:
held to 50 ps there, the operating point of a 50-ohm edge took 40,000 iterations instead of about
1,000. On the inverter edge of the unit tests, a 1 ns tail step ended 2.5 mV from the 5 ps
reference and 200 ps within a tenth of the settling bound. The pad's rising edge at tt was run
once against a 5 ps maximum step (batch ngspice on the fixture of commit de96785, 282 s and
13,013 points against 475): the 20, 50 and 80% crossings of the swing to the window's end came
within 0.5, 0.06 and 20 ps of the reference (at most 0.10 of the 5% crossing bound), and the
level at the window's end within 0.19 mV.

## 4. Playback and agreement

`gadrive playback` reads the written file with gadrive's own IBIS reader and builds an ngspice
subcircuit of table-driven current sources for the corner's column. On each of the I/O strong DC
loads (25, 100, 330 ohm and 1 kohm to GND, VDDIO/2 and VDDIO, with OUT low and high: 24 points,
the stated minimum), the model's current is compared with the transistor pad's. The figure is the
worst ratio of error to the larger of 5% and 0.2 mA; above 1 fails.

`gadrive agreement` re-simulates the grid points of the written [Pulldown] and [Pullup] of the
corner's column on the netlist that signoff hands the bench. The figure is the worst ratio of
error to the larger of 0.5% and 2 uA.

`gadrive thresholds` measures Vinh and Vinl again, by the same path, on the netlist that signoff
hands the bench, and compares the written column with them. The figure is the worst distance in
path steps (10 mV or less); above 1 fails. The step is the measurement's resolution, not a limit
of the plan, which sets none for thresholds.

Every transistor result of these three benches is kept in `build/cache/`, one file a request,
named by the SHA-256 of the contents of the header and netlist files, the rest of the deck text
with those two paths replaced by fixed tokens, the ngspice version and the request. A hit still
reads both files to hash them, and an entry that cannot be read fails with its path. The cache
does not hash the files that the header itself includes, nor gadrive's own request handling. The
writer faults of `signoff/gpiov2.toml` therefore rerun only the model side, and the finger fault,
which changes the characterised netlist and not the reference, reuses the reference's results.

`gadrive release` writes `build/release/gpiov2.ibs` with only the models and columns whose DC
playback passed; a failed column is written as NA, and a model whose typical column failed is left
out.

## 5. Measured figures

The figures below come from the characterisation of commit d767afc with GADRIVE_TRACE set
(`gadrive characterise --jobs 6` on six cores of this machine, 2026-12-20) and, for the spec rows,
from the clean-clone CI run of README section 5.

| figure | tt | ss | ff |
|---|---|---|---|
| [Pulldown], [Pullup], [GND Clamp], [POWER Clamp] rows (shared grid) | 34, 36, 71, 63 | same grid | same grid |
| simulated passes | 2 | same | same |
| C_comp at 10 MHz | 0.606 pF | 0.603 pF | 0.613 pF |
| [Ramp] rising dV/dt into 50 ohm to GND | 0.557 V/ns | 0.193 V/ns | 0.226 V/ns |
| [Ramp] falling dV/dt into 50 ohm to VDDIO | 0.277 V/ns | 0.0607 V/ns | 0.530 V/ns |
| settled window, rising / falling | 64 / 128 ns | 128 / 256 ns | 64 / 128 ns |
| Vinh / Vinl | 1.915 / 1.315 V | 1.775 / 1.235 V | 2.015 / 1.385 V |

The tables of that run were compared with those of the committed sample of commit 8efad9f, at the
voltages that both grids hold. Every table at every corner agreed within 0.074 of the
interpolation bound but one point: [Pulldown] at 0 V at ss gave 0.57 uA against 0.42 nA, 0.28 of
the bound. That point is the operating point at 0 V, which both fixture decks give as 0.57 uA in
batch ngspice (OUT low 0.851 uA less driver off 0.282 uA); the earlier method simulated the level
again after the operating point, and ngspice's convergence tolerances allow both answers. C_comp,
Vinh and Vinl came out equal, and [Ramp] within 0.14% at every corner and edge but the rising edge
at tt. That edge settled at 64 ns instead of 128 ns, because the new grid predicts a DC level of
1.5110 V instead of 1.5182 V and the end level at 64 ns, 1.5016 V, is then within 1% of it. The
80% point moves with the end level, and the rising [Ramp] at tt is 12.8% steeper. Both misses
stand in `signoff/pending`.

The rising edge into 50 ohm to ground has a fast part and a slow tail: at tt PAD reaches 1.23 V
6 ns after OUT and 1.46 V at 40 ns. [Ramp] takes 20% and 80% of the swing to the window's end,
so at ff, where the 80% level falls in the tail, the rising dV/dt is lower than at tt. The
waveform tables of the plan carry the whole edge; they are not built yet (`gadrive:plan:waveforms`).

The thresholds bench re-measures on the netlist that signoff hands it, which is the same kit
netlist with the same substitutions, so its distance is near zero by construction; it guards the
written file (a swapped or mis-scaled threshold is tens of steps away) rather than the method.

Substituting the ESD nfet and the rejected nvt widths moves the tt pull tables by at most 7.1 uA
([Pulldown], at -0.825 V) and 17.6 uA ([Pullup], at -1.0 V, 0.087 of the interpolation bound
there), as measured on the grid of commit 8efad9f.

## 6. Cost

Every characterisation writes `build/char/cost.json` and prints a table with, for every worker
and kind of request, the count, the simulated points, ngspice's Newton iterations, the transient
operating points taken where the Newton attempt failed, and the worker process's CPU seconds.
A corner has a group of workers, each with its own run folder and libngspice instance, loaded
once; `--jobs N` shares N in-flight requests among the corners, and the requests of a corner run
on any idle worker of its group.

The table below gives the cost of the last run before this method (commit 8efad9f, `--jobs 8`,
where only three workers existed) and of the run of section 5, both on this machine on
2026-12-20.

| item | commit 8efad9f | commit d767afc |
|---|---|---|
| characterisation, CPU summed over workers | 47.9 min | 10.6 min |
| wall time | 24.2 min (3 busy cores) | 3.0 min (6 jobs) |
| Newton iterations, all workers | not counted | 102,512 |
| DC sweeps and walks, the thresholds' walk among them | not reported | 7.2 min |
| 50-ohm edges, six | not reported | 2.1 min |
| C_comp, substitution effect, deck loads | not reported | 1.2 min |

The iteration counts repeat from run to run; the CPU seconds do not. The same 110,454 iterations
took 699 s in the clean-clone CI run of commit fdf59e0 and 770 s in that of commit 06d8bf1, whose
characterisation is the same, and the run of commit d767afc on six cores and its clean-clone CI
run gave the same 102,512 iterations in 637 s and 682 s. A CPU figure is good to about 10%.

The ss worker's cost came from operating points. At ss a DC operating point from scratch fails
its Newton attempt and falls back to a transient operating point, about 950 iterations and 7 to
10 s against 1.5 s at tt. The earlier method refined each table in rounds, and every round of
every table sent two sweeps a state and corner, each starting from an operating point and walking
from 0 V through the whole range in 0.1 V steps, so ss paid a transient operating point for every
sweep. One knot path also took two times the iterations of a plain sweep (section 1). The new
method sweeps each state once from 0 V both ways, chooses all four grids from those samples, and
walks each state and side once more for the stretches that fall short, which is 6 to 9 operating
points a corner for the tables. The edges no longer start again for each window, and the
thresholds' falling half no longer starts from its own operating point.

The CI budget once the staged waveforms, the transient playback and the tracer land is counted
below in CPU minutes at the rates of the run of section 5: a whole-pad transient of 64 to 256 ns
costs 0.27 to 0.51 CPU minutes (average 0.36), a DC state with its walks 0.5 (tt) to 1.2 (ss) CPU
minutes, 2.4 for the three corners together, and an operating point 0.03 (tt) to 0.15 (ss).

| item | CPU min |
|---|---|
| set-up, build, unit and peer tests (the CI run of README section 5 less its characterisation, spec rows and faults, on two cores) | 6 |
| trace and confirm (a switch-level evaluation, 4 operating points a corner) | 2 |
| characterise push-pull fast, three corners, as now | 11 |
| segment tables: three segments, pull-up and pull-down each, six DC states more | 15 |
| 22 whole-pad transients a corner, ten with the slow tails, three corners | 24 |
| characterise the input group, three corners | 1 |
| sign-off spec rows (179 s on two cores in the CI run of commit 06d8bf1) | 6 |
| transient playback, model side | 2 |
| faults: the four of today (108 s on two cores in that run) and the schedule and OE_N faults | 6 |
| total | 73 |

The total is 73 CPU minutes against the 120 of 60 minutes on two cores, so the budget closes if
the two cores stay busy, with room for the 10% that CPU figures vary by. The transients and the
segment tables are the largest new items: each segment table is a DC state of its own, with its
own operating points, and the six cost more than the whole characterisation of today.
