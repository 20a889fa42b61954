# gadrive: method and figures

## 1. Fixture

Every simulation of the pad uses one fixture deck, `decks/fixture.sp`. The cell's hierarchy is
included as gadrive simulates it (section 2), with the corner's models. VDDIO, VDDIO_Q, VDDA and
VSWITCH are tied to the corner's VDDIO, VCCD and VCCHIB to its VCCD, and every ground pin to 0 V.
The mode's vector sets the control pins, and PAD is forced through a 0 V sense source. OUT is
driven by an ideal source whose edges are linear over 100 ps, and time 0 of every V-t table and of
every crossing figure is OUT's VCCD/2 crossing. The pad's delay follows OUT's edge, so with a
faster or a slower OUT edge the pad no longer matches the tables, and the crossing bound is missed.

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
operating point of its own. The operating point itself is not kept: a sweep starts one step before
its first level, and a walk's first level is dropped. At ss an operating point that falls back to a
transient operating point can end off the solution that Newton's method finds at the same level:
[Pulldown] at 0 V came out 0.57 uA from the operating point and 0.42 nA when reached by a step
(runs of 2026-12-20). An operating point away from 0 V can land in another state of the pad:
at ss with the driver off, PAD at -0.2625 V gave -1.51 uA from its own operating point and
-1.30 uA when reached from 0 V, in steps of 37.5 mV and of 2.3 mV alike (runs of 2026-12-20). A
level that two sweeps both reach must give the same current within a tenth of the interpolation
bound, or the job fails.

Simulator settings are set by the session itself: `ngbehavior=spe`, one thread, the Sparse 1.3
solver, `reltol=1e-4`, `abstol=1e-10`, ngspice's default gmin of 1e-12 S, iteration limits by
count (`itl1=200`, `itl2=200`, `itl4=50`) and `optran 1 0 0 10n 1u 0` (one Newton attempt, then a
transient operating point instead of gmin and source stepping). A DC sweep's first point is solved
by Newton's method from ngspice's junction guesses within `itl2` iterations and only then falls
back to an operating point; at ss and ff that attempt never converges, so each sweep spent all of
`itl2` first (section 6.2). With `itl2=100`, 18 sweeps of the three drive states at the three
corners in batch ngspice gave the same currents as with 500 at every level, 400 iterations fewer
each at ss and ff, where the only transient operating point of each sweep was its first point's
(runs of 2026-12-21); 200 keeps a margin over that. The unit test suite `Settings`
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
| [Ramp] | 20 to 80% of the swing into 50 ohm to GND (rising) and to VDDIO (falling), from the OUT edge, the swing running between the fixture's DC levels before and after the edge (section 5) |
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

Four 50-ohm edges are simulated at every corner: rising and falling, each into 50 ohm to GND and
into 50 ohm to VDDIO. An edge is simulated once, in windows of 32, 64, 128, 256 and 512 ns after
the OUT edge. The run is paused at the end of each window and resumed into the next while the last
PAD sample lies further from the pad's DC level in that fixture than 1% of the edge's own swing
(that level less the DC level before the edge) or 1 mV, whichever is larger; after the last window
the job fails. Both DC levels are the transistor pad's own, from operating points of each data
level in the fixture. The tables' prediction, used before, lay 8 mV low at tt on the rising edge
into 50 ohm to GND (1.5110 V against 1.5189 V), and that edge stopped at 64 ns, 17 mV short of its
level. A bound on 1% of the level itself would be
picovolts for an edge that ends at 0 V and tens of millivolts for one that ends near a rail. The step is at most 50 ps until PAD has passed 80% of its
predicted swing and may then grow to 200 ps. The limit is set through libngspice's step callback,
and it is left off while ngspice finds the transient's operating point by stepping through time:
held to 50 ps there, the operating point of a 50-ohm edge took 40,000 iterations instead of about
1,000. On the inverter edge of the unit tests, a 1 ns tail step ended 2.5 mV from the 5 ps
reference and 200 ps within a tenth of the settling bound. The pad's rising edge at tt was run
once against a 5 ps maximum step (batch ngspice on the fixture of commit de96785, 282 s and
13,013 points against 475): the 20, 50 and 80% crossings of the swing to the window's end came
within 0.5, 0.06 and 20 ps of the reference (at most 0.10 of the 5% crossing bound), and the
level at the window's end within 0.19 mV.

Every transient is bounded by a count of time points, never by seconds. ngspice's step callback
counts the accepted points of each window, the transient operating point that the first window
starts from among them, and a window that accepts more than 20 times its length over its smallest
planned step (the 50 ps limit) is stopped and fails, naming its deck, corner, window and simulated
time. The model playback of section 7.3 is bounded the same way, with the PWL breakpoints of its
switching sources counted into its plan, because ngspice lands on each. An operating point that
falls back to a transient is bounded by 20 times the `optran` plan (1 us over 10 ns) when no run
has set a bound. The unit tests of the bound run a small RC deck just under and just past it.

## 4. Playback and agreement

`gadrive playback` reads the written file with gadrive's own IBIS reader and builds ngspice
subcircuits of table-driven current sources for the corner's column. On each of the I/O strong DC
loads (25, 100, 330 ohm and 1 kohm to GND, VDDIO/2 and VDDIO, with OUT low and high: 24 points,
the stated minimum), the model's current is compared with the transistor pad's. The figure is the
worst ratio of error to the larger of 5% and 0.2 mA; above 1 fails. A model with [Driver
Schedule] has two DC readings, and both are gates with their own counts.

| reading | tables played | figures |
|---|---|---|
| top | the top model's [Pulldown] (OUT low) or [Pullup] (OUT high), its clamps | `dc_worst_ratio`, `dc_points` |
| scheduled | every scheduled model's [Pulldown] (OUT low) or [Pullup] (OUT high), summed, with the top model's clamps | `dc_scheduled_worst_ratio`, `dc_scheduled_points` |

The scheduled reading is what a simulator that reads [Driver Schedule] holds at DC, where every
scheduled model has ended its edge with its table fully on. A scheduled model's clamps and C_comp
are not read.

`gadrive agreement` re-simulates the grid points of the top model's written [Pulldown] and
[Pullup] of the corner's column on the netlist that signoff hands the bench. The figure is the
worst ratio of error to the larger of 0.5% and 2 uA. The scheduled models' tables are not
re-simulated by this figure; they are held to the pad by the scheduled DC reading above and to
their own waveforms by the end check of section 7.3.

`gadrive thresholds` measures Vinh and Vinl again, by the same path, on the netlist that signoff
hands the bench, and compares the written column with them. The figure is the worst distance in
path steps (10 mV or less); above 1 fails. The step is the measurement's resolution, not a limit
of the plan, which sets none for thresholds.

Every transistor result of these benches is kept in `build/cache/`, one file a request, named
by the SHA-256 (OpenSSL's libcrypto) of the netlist file's contents, of the header's contents
with every file and library section that it reaches through `.include` and `.lib` (each call
replaced by the digest of what it reaches, so that no path enters the key), of the rest of the
deck text with the two paths replaced by fixed tokens, of the ngspice version and of the request.
A section of a library that the header does not call leaves the key unchanged, as it leaves the
circuit. Every file is read once for a cache, at its first key (about 16 ms for the 118 files
that the tt section of the kit's combined library reaches). A file that cannot be read, a missing
section and an entry that cannot be read fail with their paths. The cache does not hash gadrive's
own request handling. The writer faults of `signoff/gpiov2.toml` therefore rerun only the model
side, and the finger fault, which changes the characterised netlist and not the reference,
reuses the reference's results.

`gadrive release` writes `build/release/gpiov2.ibs` with only the models and columns whose DC
playback (both readings) and edges (section 7.3: the staged model on its own fixtures and on the
held-out loads, the single-stage reading on its own fixtures, and the end check) passed. A model
whose typical column failed is left out, and a scheduled model goes with the model whose [Driver
Schedule] names it. A failed column is written as NA in every keyword that holds it: the I-V
tables, C_comp, [Ramp], the V-t tables and their V_fixture, [Temperature Range], [Voltage Range]
and the [Model Spec] thresholds. A simulator uses the typical data in place of an NA column, and
the file's notes say so and name the corners that each model leaves out. [Model Spec] allows NA
in its min and max columns (IBIS 5.0, [Model Spec] usage rules). No text of the specification on
NA in [Voltage Range] and [Temperature Range] was found in the documents at hand; both peer
parsers read it there, pyibis-ami as the typical value. The notes also carry the staged models'
two crossing bounds and the single-stage reading's held-out figures of section 7.3, one line a
load, from the edges bench of the same run.

## 5. Measured figures

The figures below come from the clean-clone CI run of README section 5, whose released file is
the committed sample `doc/samples/gpiov2.ibs`. That file leaves the ss column out (section 7.3),
so the ss figures are those of the file that `gadrive write` made in the same run. A local
characterisation of commit 44580a1 (`make sample`, 2026-12-26) gave the same figures, as did the
earlier code in a local characterisation of 2026-12-21 (`gadrive characterise --jobs 8`) and in
the CI run of commit 8de8390, whose [Ramp] takes the swing between the fixture's DC levels.

| figure | tt | ss | ff |
|---|---|---|---|
| [Pulldown], [Pullup], [GND Clamp], [POWER Clamp] rows (shared grid) | 34, 36, 71, 63 | same grid | same grid |
| simulated passes | 2 | same | same |
| C_comp at 10 MHz | 0.606 pF | 0.603 pF | 0.613 pF |
| [Ramp] rising dV/dt into 50 ohm to GND | 0.4895 V/ns | 0.1524 V/ns | 0.2220 V/ns |
| [Ramp] falling dV/dt into 50 ohm to VDDIO | 0.2763 V/ns | 0.0600 V/ns | 0.5302 V/ns |
| settled window, rising / falling | 128 / 128 ns | 128 / 256 ns | 64 / 64 ns |
| Vinh / Vinl | 1.915 / 1.315 V | 1.775 / 1.235 V | 2.015 / 1.385 V |

The paragraphs below compare earlier runs, each named, and their figures are those runs' own.

The tables of that run were compared with those of the committed sample of commit 8efad9f, at the
voltages that both grids hold. Every table at every corner agreed within 0.074 of the
interpolation bound but one point: [Pulldown] at 0 V at ss gave 0.57 uA against 0.42 nA, 0.28 of
the bound. That point is the operating point at 0 V, which both fixture decks give as 0.57 uA in
batch ngspice (OUT low 0.851 uA less driver off 0.282 uA); the earlier method simulated the level
again after the operating point, and ngspice's convergence tolerances allow both answers. C_comp,
Vinh and Vinl came out equal, and [Ramp] within 0.14% at every corner and edge but the rising edge
at tt. That edge settled at 64 ns instead of 128 ns, because the new grid predicts a DC level of
1.5110 V instead of 1.5182 V and the end level at 64 ns, 1.5016 V, is then within 1% of it. The
80% point moves with the end level, and the rising [Ramp] at tt is 12.8% steeper.

The sweeps now drop their operating point (section 1), and the settling test now reads the pad's
own DC levels (section 3). In the characterisation of commit 861ff9e (section 7.3) [Pulldown] at
0 V at ss came out 0.42 nA, as in the sample of commit 8efad9f, and every table at every corner
agreed with that sample within 0.074 of the interpolation bound. The rising edge at tt settled at
128 ns again, and every [Ramp] came within 0.47% of that sample's; the largest difference is the
falling edge at ff, which now settles at 64 ns instead of 128 ns because the bound is 1% of the
swing.

The rising edge into 50 ohm to ground has a fast part and a slow tail: at tt PAD reaches 1.23 V
6 ns after OUT and 1.46 V at 40 ns. [Ramp] takes 20% and 80% of the swing between the fixture's DC
operating points before and after the edge, the levels that the settling test reads (section 3),
and not of the swing to the window's end. A window ends up to 1% of the swing short of its DC
level, and where the 80% level falls in the tail that shortfall moves its crossing far: at ss the
rising edge ended 10.2 mV short at 128 ns (1.0778 V against 1.0881 V), and the swing to that end
gave a dV/dt 27% higher. At ff too the 80% level falls in the tail, so the rising dV/dt is lower
than at tt. The waveform tables carry the whole edge (section 7). The two methods gave the figures
below on the same waveforms (the characterisation of commit f89ad3f named above).

| [Ramp] dV/dt | tt | ss | ff |
|---|---|---|---|
| rising, swing to the window's end | 0.4935 V/ns | 0.1937 V/ns | 0.2263 V/ns |
| rising, swing between the DC levels | 0.4895 V/ns | 0.1524 V/ns | 0.2220 V/ns |
| falling, swing to the window's end | 0.2774 V/ns | 0.0607 V/ns | 0.5328 V/ns |
| falling, swing between the DC levels | 0.2763 V/ns | 0.0600 V/ns | 0.5302 V/ns |

The flow test `test_ramp_matches_a_settled_run` holds the written rising [Ramp] of every written
column against a second simulation of the characterised deck in batch ngspice, with the
characterisation's sources. The edge is run once at the characterisation's 50 ps step to 12 ns
after OUT, for the crossings, and once at 2 ns steps to 1 us, for the settled end, whose last
64 ns must move less than 0.01 mV. One run of 256 ns at 50 ps steps took about 190 s a corner,
and the ss edge had not settled by its end (it moved 0.45 mV in the last 32 ns). In the run
above the written figures agreed with the second simulation within 0.013% (tt), 0.079% (ss) and
0.001% (ff). The test allows 0.5%, which the swing to the window's end misses at every corner
(0.79%, 27.1% and 1.92%). Its six runs go two at a time and took 114 s on two cores
(`taskset -c 2,3`, 2026-12-21), which `make flow-test` adds.

Note that the 50 ps step leaves the rising 80% crossing early. The written rising [Ramp] is 1.8%
(tt), 1.2% (ss) and 0.7% (ff) higher than that of a run with a 5 ps maximum step and the same DC
levels (batch ngspice on the characterised decks, 2026-12-21). The flow test keeps the
characterisation's step and does not see this.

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
Below the table it prints the total Newton iterations, the CPU milliseconds an iteration, the
deck loads of every corner and the run's peak resident memory.

### 6.1 Workers, decks and memory

A worker is a process with its own run folder and libngspice instance, which loads one deck and
then reaches every state of that deck with `alter`. At most `--jobs` workers are alive at once,
because a loaded worker holds about 550 MB. A deck is loaded into a free worker when its requests
come, the deck with the most queued requests first. When every place is taken, an idle worker
whose deck has no queued request is stopped to make room, and its deck is loaded again if a later
batch needs it. A worker that dies mid-request fails that request with its deck named, and the
pool collects the other replies before it returns. A worker holds no other worker's socket, so
closing a socket always ends its worker. The peak memory is the parent's peak resident set and
the live workers' peaks, summed each time a reply comes in, which bounds the true peak from above.

A corner loads the decks below. A deck of its own stands only where the netlist differs or where
a run showed that a state cannot be reached on a shared one.

| deck | netlist | states | why a deck of its own |
|---|---|---|---|
| driven | with drain sources (section 7) | OUT low and high, read at PAD and at every segment's drains; the four 50-ohm edges | |
| driver off | with drain sources | the driver-off sweeps, the thresholds, C_comp | a driver-off sweep that followed driven states on one worker gave 3.8 uA at 0.136 V at ss where one from its own operating point gave 4 nA (runs of 2026-12-20); see section 6.2 for a fresh sweep that reaches the same level |
| removed device, driven and off (tt only) | the ESD nfet removed | the substitution effect of section 2 | the netlist differs |

A mode that nodesets latch nodes (section 10.1) keeps separate OUT-low and OUT-high decks, since a
deck keeps the nodesets it was loaded with; the pad's modes nodeset none. The 0 V drain sources
leave the circuit as it was, so every DC state runs on the deck of the transients. Until commit
e2af799 the segments' DC states ran on two more decks a corner with every segment gate cut
(section 7), and before commit 33b83af a corner loaded nine decks and tt twelve (OUT low, OUT high
and the driver off, each on the whole pad, the segments' deck and the transient deck), and every
deck kept a live worker for the whole run: 30 workers in the clean-clone CI run of commit 7a64bca.

This is a change of method. Against the characterisation of commit 7a64bca, the tables of the CI
sample moved by at most 0.107 of the interpolation bound ([Pullup] at -2.4 V at ss, 19.521 mA
against 19.542 mA), two rows of [Pullup] moved within their stretch (0.1125 V and 0.2719 V became
0.1172 V and 0.2813 V), and C_comp, [Ramp] and every playback figure of section 7.3 stayed the
same to the digits given there. Runs with `--jobs 8` and `--jobs 3` of commit 33b83af, in which
workers were stopped and decks loaded again in different orders, wrote byte-identical results.
A run of the same code with the whole pad's DC states moved back to the netlist without drain
sources (a local build, `--jobs 2` on two cores beside another characterisation, 2026-12-21)
gave the tables of commit 7a64bca exactly, with its 227,943 iterations, and 14.5 ms of CPU an
iteration against 14.6 ms for the code as committed beside it. The move of the tables therefore
comes from the drain sources' netlist, not from the shared driven deck or the pool, and that
netlist costs no more CPU an iteration.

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

The latch nodesets of section 10.1 made every iteration dearer in their first form, in which every
latch node was nodeset: the clean-clone CI run of commit e00c33d used 46.2 CPU minutes for the
characterisation of the three corners, against 24.1 minutes in that of commit 38baa3b before the
nodesets and 24.7 minutes in that of commit 4166c7a, which nodesets the undriven latch nodes only.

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

The characterisation with the staged driver, commit 861ff9e (`gadrive characterise --jobs 6` on
six cores of this machine while a CI run used two others, 2026-12-20), used 24.8 CPU minutes and
237,485 Newton iterations, as follows. An earlier run of the same work on all eight cores, while
other builds ran, took 36.8 CPU minutes.

| item | CPU min |
|---|---|
| the whole pad's DC states and walks, the thresholds' walk among them | 7.7 |
| the segments' DC states and walks: six driven states and the driver off, three corners | 11.3 |
| twelve 50-ohm edges, four a corner, and the operating points of their DC levels | 3.9 |
| C_comp, the substitution effect and deck loads | 1.9 |
| total | 24.8 |

The segment tables came to 11.3 CPU minutes against the 15 counted above, and the twelve edges to
3.9 against 24: the twenty-two transients a corner of that count were for drain-split waveforms,
which the segments' own drain currents in the four whole-pad edges replace (section 7.1).

### 6.2 DC cost per group

Every DC state is swept with ngspice's `dc` command: a lattice sweep from 0 V each way, then a
walk from 0 V through the stretches that need finer steps (section 3). A `dc` command solves its
first point from ngspice's junction guesses by Newton's method within `itl2` iterations and falls
back to an operating point when that fails; every later point starts from the one before. In batch
ngspice on the characterisation's decks (OUT low, 2026-12-21), the first two points of a sweep
took 219 iterations at tt, 962 at ff and 1,549 at ss, and an `op` alone 55, 456 and 1,020: at ff
and ss the first Newton attempt always ran out, then the operating point's own Newton attempt, then
the transient operating point. The rest of a 193-point sweep in 37.5 mV steps took about 5
iterations a point at every corner.

The characterisation of commit e2af799 (run again on 2026-12-21 with `--jobs 4`, with a dump of
every simulated level added for the comparisons below) swept ten states a corner: the whole pad's
three, and OUT low and OUT high for each of the three segments with the other segments' gates cut
and held off, and the driver off on the cut netlist. Its 102 `dc` commands, 34 a corner, spent about
93,000 of their 184,464 iterations on their first points at the counts above. The candidates were measured as follows; the
iteration counts are the DC tables' lattices and walks, the thresholds' walk among them.

| method | `dc` commands | points | iterations | tables |
|---|---|---|---|---|
| commit e2af799 | 102 | 18,434 | 184,464 | as released |
| first lattice at 150 mV instead of 37.5 mV, refined as before | 114 | 14,650 | 189,635 | [Pullup] 1.067 of the bound off its samples (below) |
| every table read from the whole pad's three states (section 7) | 36 | 9,032 | 74,334 | whole pad identical; segments moved by at most 0.39 of the bound |
| the same with `itl2=200` (section 1) | 36 | 9,032 | 66,086 | identical to the row above |

The coarser first lattice swept a quarter of the levels, but its lattice still took 77,159
iterations, since the first points stayed and each 150 mV step took about 12 iterations, and its
walks took 112,476. Its grids, held against the samples of commit e2af799's run at every level that
run simulated, reached 1.067 of the interpolation bound at levels the coarser run had not simulated
([Pullup] at -9.4 mV at ss), and 1.043 of it at a level simulated at ss only, which the joint
selection does not check because it reads only levels that every corner has. It was not adopted.

Reading every table from the whole pad's three states is a change of method for the segment tables
(section 7); the whole pad's tables, C_comp, the thresholds and the edges stayed the same to every
digit. `itl2=200` changed no table. Two more settings were measured and left out: gmin and source
stepping before the transient operating point (`optran 1 1 1`) gave the same currents, 550 to 750
iterations fewer a sweep at ss and 4,400 to 6,200 more at ff, where gmin stepping fails slowly; a
1e10 ohm shunt on every node (`rshunt`) moved the ss OUT-low current at PAD 1.46 V by 0.11% and
saved 165 of 2,485 iterations.

The characterisation of the new method took 108,901 Newton iterations in all, against 228,805 for
the run of commit e2af799, in a local run with `--jobs 8` (23.4 CPU minutes against 58.8) and in
the clean-clone CI run of commit 022e4e8 on two cores (README section 5), whose cost report gives:

| item | iterations | CPU min |
|---|---|---|
| DC lattices, 18 `dc` commands, 2,634 points | 25,771 | 5.8 |
| DC walks, 18 `dc` commands, 6,398 points, the thresholds' walk among them | 40,315 | 8.8 |
| the 50-ohm fixtures' DC levels, 12 operating points | 5,030 | 1.2 |
| the substitution effect at tt, 4 sweeps | 5,380 | 1.1 |
| twelve 50-ohm edges | 30,269 | 7.0 |
| C_comp, the segments' gate levels and 18 deck loads | 2,136 | 1.6 |
| total | 108,901 | 25.5 |

The falling edge into 100 ohm to VDDIO/2 that the switching functions join (section 7.1), with its
two DC levels a corner, added 11,937 iterations: the clean-clone CI run of commit 2dc7aca (README
section 5) took 120,838. The rising edge into [Pullup]'s matched load, with its two DC levels a
corner, added 12,635 more: the clean-clone CI runs of commits dc61ef3 and 99825cc took 133,473.

The clean-clone CI run of commit 022e4e8 took 48.6 minutes of wall time, counted from its log and
its files' times below.

| item | wall time |
|---|---|
| set-up, build, unit and peer tests | 9.3 min |
| trace | 0.4 min |
| characterisation, `--jobs 2` | 13.6 min |
| write and flow tests | 1.1 min |
| sign-off spec rows | 16.9 min |
| sign-off planted faults | 7.0 min |
| release and report, and the sign-off's own steps between | 0.3 min |
| total | 48.6 min |

One weakness was found on the way and stands in `signoff/pending`. At ss with the driver off, a
walk in 4.6875 mV steps lands on a second solution at PAD 0.1359 and 0.1406 V: the input buffer's
first stage (`xipath_q0.xi106.xi88`) sits between its states, its node `in_b` at 1.65 V against
0.11 V, and PAD draws -0.43 uA on the drain-source netlist and -3.8 uA on the cut netlist, against
4.2 nA on a sweep in 0.5 mV steps (cut netlist) and 4.4 nA on one in 9.375 mV steps (drain-source
netlist; batch ngspice, 2026-12-21).
On the cut netlist a sweep from its own operating point at 0 V in 4.6875 mV steps reached the same
-3.8 uA, so the step, not a worker's history, leads there. The two levels fall inside a [GND Clamp]
interval whose check passes under the 2 uA floor, and no row carries them; no check detects a
second solution that no other sweep revisits.

## 7. Staged driver

The pad's driver turns on in segments, and each segment is modelled as its own stage under
[Driver Schedule]. The segments are found from the netlist. The final-stage fingers are the MOS
devices with one channel terminal on PAD's net through resistors and metal options and the other
on a rail, and they are grouped by the net of their gates. A group named with a bus index pairs
with the other side's group of the same index (pd_h<k> with pu_h_n<k>), and a group without a
partner joins the pair of the nearest lower index. The groups of the pad are listed below; the
metal options `tk_em*s` and `tk_em*o` are read as the resistors they are.

| segment | pull-down gate nets and units | pull-up gate nets and units | in DM 110 |
|---|---|---|---|
| s0 | pd_h<0>, weak (m = 6) | pu_h_n<0>, weak (two devices) | off |
| s1 | pd_h<1>, strong-slow (m = 4) | pu_h_n<1>, strong-slow (m = 8) | on |
| s2 | pd_h<2>, 4 units | pu_h_n<2>, 10 units | on |
| s3 | pd_h<3>, 19 units, and pd_h<4>, 1 unit | pu_h_n<3>, 13 units | on |
| tied off | 4 units on TIE_LO_ESD | 5 units on TIE_HI_ESD | never |

A segment belongs to the mode when its gates are at their on level in an operating point at the
first corner, for OUT low (pull-down) and OUT high (pull-up). The pull-down and pull-up of the
analog mux, which also reach PAD, have no bus index and form no segment.

Every DC state and transient of a corner runs on one netlist, with 0 V sources in series with
every segment's drains; section 6.1 lists the decks. A segment's [Pulldown] is the current into its
drains, pull-down and pull-up together, with OUT low and every segment following OUT, less the same
current with the driver off; its [Pullup] is the same with OUT high. The segments' tables therefore
read the whole pad's three DC states, each segment at its own drain sources, and every table of the
mode comes from the same sweeps. Taken at the segment's own drains, the table is not the small
difference of two clamp currents. At PAD 6.9 V at tt the pull-up drains of s2 and s3 carried 0.69 A
and 0.90 A through their drain diodes with their gates off. Both sides count because s1's pull-down
and pull-up share a series resistor: with OUT low its pull-up drains carried 0.50 mA at 6.9 V
against 6.17 mA with the driver off. Each segment table has its own grid, chosen as in section 3.

Until commit e2af799 a segment's tables came from states of their own, with the segment alone
following OUT and every other segment's gates cut behind a VCVS and held off, as plan section 7
describes. With PAD forced, s2 and s3 reach PAD directly and s1 through its own resistor and the
resistor `res250only_small`, which only the weak s0, off in DM 110, shares with it, so the two readings differ
only where the simulator's solution does: against the characterisation of commit e2af799 the
segment tables moved by at most 0.39 of the interpolation bound (s2's [Pulldown] at PAD 4.99 V at
ss; 0.14 at ff and 0.03 at tt), and the rows of s1's, s2's and s3's [Pullup] fell from 28, 39 and
39 to 27, 38 and 38. The flow test `test_segment_pulldown_matches_a_direct_run` holds s3's
[Pulldown] at PAD 1.65 V at tt against a direct run of s3 alone on the cut netlist, to 1%. In a
group where two segments that are on share a series resistor (s0 and s1 in the weak and mixed
groups) the two readings differ, and the sum of the segments' own drains is the one that adds up to
the whole pad's drive.

The segment tables were compared with the whole pad's at the whole pad's rows, as the ratio of
their sum's error to the whole table's interpolation bound. Away from the row at 0 V, the sum
agreed within 0.94 of the bound at every corner. The worst point of [Pulldown] is its 0 V row,
where the whole table's current is near zero and its bound is the 2 uA floor: there the whole pad's
current less the driver-off current holds the currents of devices other than the segments' drains,
and the three interpolated segment tables each carry an interpolation error of up to their own
floor. This is a miss, listed in `signoff/pending`. The run of commit e2af799, whose segment states
were their own, is given beside it.

| table | tt | ss | ff | commit e2af799: tt, ss, ff |
|---|---|---|---|---|
| [Pulldown], worst at 0 V | 1.25 | 2.33 | 0.80 (at 28 mV) | 0.95, 2.10, 0.87 |
| [Pullup], worst at -4.7 mV | 0.89 | 0.78 | 0.74 (at 6.75 V) | 1.38, 1.46, 1.26 |

### 7.1 Switching functions

The four 50-ohm edges are run on the transient deck, and each segment's drain currents are saved.
Each edge uses both of its runs, into 50 ohm to GND and to VDDIO, on the union of their time points
from the OUT edge. Every segment but one shares its own measured drain current between its
[Pullup] and [Pulldown] in the two runs, which gives its Ku(t) and Kd(t) by a 2x2 solve. The
remaining segment takes what the fixture current leaves after the other segments, the clamps and
C_comp dV/dt. It is the segment whose drain current reaches half of its change last: s2 on the
rising edge and s3 on the falling edge, at every corner of the run of section 7.3. A solve whose two rows
lie closer than a sine of 0.001 fails with the segment, the edge and the time. Each segment's
delay stays inside its functions, and every schedule delay is zero.

The falling edge is also run into 100 ohm to VDDIO/2, between the pad's own DC levels in that load
by operating points, and that run joins the two 50-ohm runs in every segment's falling functions.
On the 50-ohm runs PAD lies near 0 V or near 2 V while s3's bias-limited pull-down turns on, and
s3 then carries a share of its [Pulldown] that depends on PAD (the figures of section 7.3). Up to
the joined run's last time point, each segment's three rows are met by least squares, each row
weighted by its run's load over 50 ohm, so that every row counts by the PAD error its current
error makes; past it the two 50-ohm rows are met exactly. The two 50-ohm rows must still pass the
sine test. Unit tests `Switching.Joined*` hold the fit to its normal equations on a case whose rows
disagree.

The rising edge is also run into [Pullup]'s matched load to VDDIO/2, the resistance in which the
typical [Pullup] of the corner settles PAD a quarter of VDDIO below VDDIO: a quarter of VDDIO over
the table's current there, 42.4 ohm (tt), 59.2 ohm (ss) and 31.5 ohm (ff) in the run of section
7.3. On the 50-ohm runs PAD starts near 0 V or, at tt, near 1.9 V while the pull-down that the
rising edge turns off still conducts, and the partly-off device carries a share of its table that depends on
PAD; in the matched load PAD passes mid-rail at that time. That run joins the rising functions by
least squares as the falling run does, but each row is weighted by the time by which its current
error moves PAD: its run's load over its PAD slope there, the slope taken no less than 0.02 of the
run's steepest, so that a row on a slow tail counts as one and not without bound. A run whose PAD
never moves fails. Unit tests `Switching.CrossingTime*` hold the fit to its normal equations and
the slope floor just under and over its value, and `MatchedLoad.*` the load to a hand calculation.
The falling rows keep the load weights, because the crossing-time weights moved the falling
misses from heavy resistors to VDDIO/2 onto 100 ohm to VDDIO (section 7.3).

The plan takes the earlier segments' functions from drain-split runs instead, in which the tested
segment's drains sit on PAD and the other segments' drains on a VCVS copy of their PAD-side node.
Both routes were run once at tt and ss on 2026-12-20, each with s3 solved from the whole pad after
s1 and s2. The drain-split runs were batch ngspice decks made from the transient deck of commit
6a2d09c (50 ps step, the characterisation's windows), 16 runs in all, and the held-out fixture was
played back by a Python integration of the model (backward Euler, 1.25 ps steps). Neither script is
committed. The ratios of the 20, 50 and 80% crossings on 50 ohm to VDDIO/2 are listed below.

| route | tt rising | tt falling | ss rising | ss falling |
|---|---|---|---|---|
| the segments' own drain currents in the whole-pad runs | 0.23, 0.58, 0.25 | 0.32, 0.07, 0.85 | 0.38, 0.13, 0.34 | 0.25, 0.08, 1.08 |
| drain split for s1 and s2 | 0.22, 0.62, 0.25 | 0.31, 0.07, 0.85 | 0.38, 0.14, 0.33 | 0.22, 0.08, 1.09 |

The two routes agree within 0.04 of the bound, so the drain currents, which need no runs beyond
the four whole-pad edges, replace the drain split. On the same fixture at ss, the choice of the
remaining segment was also varied with the same integration: 1.08 (s3), 1.09 (s1) and 1.10 (none,
every segment from its own drains) of the bound on the falling 80% crossing.

### 7.2 Written form

The top model carries C_comp, the clamps, the whole pad's pull tables, its four 50-ohm waveforms
and [Driver Schedule]. Each scheduled model carries its segment's pull tables, C_comp of zero, no
clamp tables, [Ramp] and four waveforms of the segment alone, driven by its own Ku(t) and Kd(t),
into 50 ohm to GND and to VDDIO with no fixture capacitance. A fixture of 100 ohm to 1 kohm is used
instead where the two fixture rows of a segment's extraction would lie closer than a sine of 0.01.
In the run below every segment kept 50 ohm, with least sines of 0.99 (s1), 0.80 (s2) and 0.30
(s3). Every schedule row is `0 NA 0 NA`: on a rising edge the segment makes its rising transition
at once and no other, and on a falling edge its falling one.

The extraction reads these keywords and nothing else. From each scheduled model it reads [Pullup],
[Pulldown], [Voltage Range] (the pull-up reference) and, of its [Rising Waveform] and [Falling
Waveform] tables, the two with the lowest and highest V_fixture, each with R_fixture, V_fixture and
C_fixture. From the top model it reads [GND Clamp], [POWER Clamp], C_comp, [Voltage Range] and the
rows of [Driver Schedule]. A scheduled model's C_comp, clamps and [Ramp] are not read, so a tool
that reads them and one that ignores them extract the same functions. The top model's own reading,
which a tool without [Driver Schedule] uses, takes its [Pullup], [Pulldown] and waveforms with its
clamps and C_comp. No note or comment is read. The search tool holds no text of the IBIS
specification's [Driver Schedule] section, so its section number is not cited here; the reading
above follows the keyword's definition as the plan states it.

The waveform tables of an edge share one time column over the three corners. From the union of
every corner's time points, the kept points are chosen so that every waveform of every corner,
whole pad and segments, stays within 1 mV of its own samples between them. A corner whose run
ended earlier holds its last level, which lay within its settling bound. In the run below the
rising tables kept 198 of 2,122 points and the falling ones 199 of 3,162.

### 7.3 Figures

`gadrive edges` plays the staged model back in ngspice (5 ps steps) on the top model's own four
fixture waveforms as written, and on the ten held-out loads of `decks/loads_io_strong.txt`
(section 8), which no table used, against the transistor pad from the netlist that signoff hands
it. Each held-out load runs on a reference deck of its own, and its settling levels are the pad's
own DC levels in that load by operating points. The crossings are at 20, 50 and 80% of the swing
that the reference reaches at the load's probe (the far end of the line, PAD otherwise), and each
passes within 5% of its time from the OUT edge or 2 ps, whichever is larger. A crossing that the
model never makes counts at the end of its run, a lower bound of its error, and is left out of the
count. The top model's single-stage reading is played back on the same fourteen loads.

The pad's edge on each held-out load runs at a 20 ps step limit and again at 10 ps, the second run
only until just past its probe's 80% crossing. The limit lifts when the probe, not PAD, has passed
80% of its swing, and the tail may then take steps of up to 200 ps. When a crossing of the second
run, at the first run's levels, lies more than 0.02 of its bound from the first run's, the step is
halved and both runs are made again, three times at most, after which the bench fails. The first
run at the kept step is the reference. In the run of the figures below every edge kept 20 ps but
tt's falling edge into 70 ohm to VDDIO/2, which kept 10 ps, and the largest move at half the kept
step was 0.019 of the bound (tt), 0.018 (ss) and 0.016 (ff). Unit tests `StepMove.*` hold the move
to its definition.

Falling edges into one resistor from PAD to a rail (GND, VDDIO/2 or VDDIO) form a class of arcs
that is held to twice the crossing bound, 10% of the crossing's time from the OUT edge or 4 ps. On
such a load the pad's pull-down segment s3 carries a current that depends on how far PAD has fallen
since the edge began, while a [Driver Schedule] model gives each segment one current at one time
and one PAD voltage. `tools/segment_currents.py` measures it. It runs the characterisation's
falling edge into two loads in batch ngspice (5 ps step limit, every segment's drain currents
saved), finds the time at which PAD stands at the same voltage in both, and sets beside the drain
currents there the current of the characterisation's switching functions and segment tables. On
the characterisation of the figures below it gave the currents listed in the table.

| corner, time from the OUT edge, PAD | load | s1 | s2 | s3 | model's s3 |
|---|---|---|---|---|---|
| tt, 5.857 ns, 1.103 V | 20 ohm to VDDIO/2 | 1.96 mA | 10.24 mA | 15.27 mA | 13.91 mA |
| tt, 5.857 ns, 1.103 V | 100 ohm to VDDIO | 1.96 mA | 10.14 mA | 10.09 mA | 13.91 mA |
| ff, 3.796 ns, 1.165 V | 20 ohm to VDDIO/2 | 2.36 mA | 14.31 mA | 15.44 mA | 13.39 mA |
| ff, 3.796 ns, 1.165 V | 100 ohm to VDDIO | 2.36 mA | 14.14 mA | 8.24 mA | 13.39 mA |

s1 and s2 agree within 0.2 mA between the loads, and s3 differs by 5.2 mA (tt) and 7.2 mA (ff), far
beyond the 5% current bound. Any choice of s3's falling functions therefore leaves at least one of
the two loads half that difference from the pad. The model is late on heavy resistors to VDDIO/2
and early on 100 ohm to VDDIO. With the falling rows weighted by their crossing times (section 7.1;
a characterisation of commit 44580a1 with that one change, not committed, 2026-12-26) the misses
turned over: 0.50 of the bound on 20 ohm to VDDIO/2 at tt, but 2.11 on 100 ohm to VDDIO and 1.12 on
the own falling fixture into 50 ohm to VDDIO. The class bound covers
every held-out resistor of the class at every kept column. The flow test
`test_run_matches_the_characterised_edge` holds the tool's run to the characterisation's own edge
into 50 ohm to VDDIO (s3's pull-down current 6 ns after the OUT edge, within 2%).

Each figure reads one reading of the file, as listed below. A model with [Driver Schedule] is
defined by its scheduled models, so the held-out gates read the staged model. The single-stage
reading is gated only on the four fixtures that it was extracted from, and its held-out figures
are a compatibility figure for simulators without [Driver Schedule].

| figure | reading | loads | limit |
|---|---|---|---|
| `edges_self` | staged | the top model's four fixture waveforms | 1 (tt and ff), at least 12 crossings |
| `edges_held_out` | staged | both edges of the four held-out loads outside the class and the rising edges of the six resistors | 1 (tt and ff), at least 42 crossings |
| `edges_held_out_resistor_fall` | staged | the falling edges of the six resistors to a rail | 2 (tt and ff), at least 18 crossings |
| `edges_single_stage_self` | single stage | the top model's four fixture waveforms | 1, at least 12 crossings |
| `edges_single_stage_held_out` | single stage | the ten held-out loads | none, printed and kept |
| `edges_end` | each model's own extraction | the end of each fixture waveform | 1, at least 32 points |

The end check holds the file's I-V tables to its V-t tables, as IBIS checkers test a waveform's
end against the tables. Every Ku and Kd that playback extracts, each scheduled model's from its own
waveforms and the top model's with its clamps and C_comp, is taken at the last point of its edge
after the OUT edge. On each fixture, the side that the edge turns on should end at 1 and the other
at 0; the error is the difference times the side's table current at the pad level there, over the
DC current bound (5% of the on side's table current or 0.2 mA). A table written at a wrong scale,
which the extraction absorbs into its Ku and Kd and which the edges then cannot see, fails it: a
[Pulldown] at twice its value ends its Kd at 0.5, ten times the bound on a 50-ohm fixture (unit
test `StagedEnd.TableAtTwiceItsValueFailsByTen`). A function with no point after the OUT edge
fails the bench.

Every crossing figure is for one edge that starts from the pad's settled DC levels. An edge that
starts before the previous one has settled comes earlier at the pad than the V-t tables give, and
on 50 ohm to VDDIO/2 such edges miss the crossing bound.

The figures below come from `gadrive edges` at every corner (`--jobs 2`, 2026-12-26) on a local
characterisation of commit 44580a1 (`make sample`), played back by the code of commit dc61ef3. The
clean-clone CI runs of commits dc61ef3 and 99825cc (README section 5) gave the same figures.

| figure, worst ratio (crossings or points) | tt | ss | ff |
|---|---|---|---|
| staged, own fixtures | 0.45 (12) | 2.03 (12) | 0.39 (12) |
| staged, held-out loads outside the class | 0.57 (42) | 0.97 (42) | 0.48 (42) |
| staged, falling edges into the six resistors | 1.51 (18) | 1.31 (18) | 1.74 (18) |
| single stage, own fixtures | 0.005 (12) | 0.018 (12) | 0.012 (12) |
| single stage, ten held-out loads | 4.93 (60) | 4.90 (60) | 4.78 (60) |
| end of every Ku and Kd | 0.13 (32) | 0.36 (32) | 0.49 (32) |

The worst end ratio is the top model's rising pull-up into 50 ohm to GND at tt (Ku 1.006), s3's
rising pull-up into 50 ohm to GND at ss (Ku 0.982) and s3's falling pull-down into 50 ohm to VDDIO
at ff (Kd 0.975).

The worst ratio on each held-out load is listed below as the staged model's rising and falling
edge, then the single stage's worst.

| load | tt | ss | ff |
|---|---|---|---|
| 50 ohm to VDDIO/2 | 0.21, 0.19 / 3.38 | 0.16, 0.22 / 0.70 | 0.36, 0.19 / 4.78 |
| 20 ohm to VDDIO/2 | 0.28, 1.26 / 1.68 | 0.33, 0.85 / 3.52 | 0.19, 1.44 / 1.80 |
| 25 ohm to VDDIO/2 | 0.19, 1.002 / 1.49 | 0.24, 0.71 / 1.21 | 0.15, 1.07 / 1.54 |
| 70 ohm to VDDIO/2 | 0.44, 0.11 / 4.93 | 0.17, 0.12 / 4.37 | 0.48, 0.22 / 4.09 |
| 85 ohm to VDDIO/2 | 0.52, 0.24 / 2.41 | 0.39, 0.10 / 4.90 | 0.40, 0.15 / 2.09 |
| 100 ohm to VDDIO | 0.06, 1.51 / 3.61 | 0.13, 1.31 / 1.21 | 0.12, 1.74 / 1.61 |
| 10 pF to GND | 0.30, 0.22 / 0.65 | 0.33, 0.18 / 0.71 | 0.28, 0.39 / 0.67 |
| 33 ohm into 5 pF | 0.27, 0.10 / 0.68 | 0.27, 0.10 / 0.67 | 0.29, 0.11 / 0.67 |
| 75 ohm to VDDIO/2 with 3 pF | 0.10, 0.21 / 2.88 | 0.17, 0.04 / 3.28 | 0.12, 0.47 / 3.99 |
| 50-ohm 1 ns line into 5 pF, far end | 0.57, 0.46 / 0.50 | 0.25, 0.97 / 1.15 | 0.39, 0.29 / 0.21 |

At tt the staged model meets its own fixtures and every held-out crossing outside the class within
the crossing bound, and the falling edges into the six resistors within the class bound. Against
the crossing bound itself, the typ column misses the falling 80% crossing into three of them: 20
ohm to VDDIO/2 (7.238 ns against the pad's 6.808 ns, 1.26), 25 ohm to VDDIO/2 (6.738 ns against
6.416 ns, 1.002) and 100 ohm to VDDIO, where it is early (5.735 ns against 6.205 ns, 1.51). At ff
it meets the same bounds, and misses the crossing bound itself on the same three falling edges
(1.44, 1.07 and 1.74). At ss it meets the held-out loads and misses the 80% crossing of its own
falling fixture into 50 ohm to VDDIO (20.99 ns against the waveform's 23.37 ns, 2.03), which the
falling joined run moves. `gadrive release` therefore keeps the typ and max columns, the edges rows
of `signoff/gpiov2.toml` judge tt and ff, and each miss of the crossing bound stands in
`signoff/pending` by load, corner and crossing. The single-stage reading meets its own fixtures at
every corner and gets errors of up to 4.9 times the bound on the mid-rail loads, because one Ku(t)
and Kd(t) cannot follow a staged turn-on. Those figures are given by load and corner in the README
and, for the kept columns, in the released file's notes, which also state both bounds of the
staged models.

The falling edge joins a third run because of s3's share of its own [Pulldown]. The table below
gives s3's drain current over its [Pulldown] at the same PAD voltage at ss, an equivalent Kd, from
batch ngspice runs of the characterisation's ss transient deck (commit 796426c, 20 ps and 5 ps step
limits) on 50 ohm to VDDIO and on the held-out 50 ohm to VDDIO/2.

| time | 50 ohm to VDDIO | 50 ohm to VDDIO/2 |
|---|---|---|
| 7.00 ns | 0.085 at 2.32 V | 0.093 at 0.98 V |
| 8.67 ns | 0.243 at 2.04 V | 0.290 at 0.78 V |
| 10.0 ns | 0.377 at 1.82 V | 0.459 at 0.65 V |
| 12.0 ns | 0.545 at 1.56 V | 0.637 at 0.55 V |
| 30.0 ns | 0.686 at 1.36 V | 0.764 at 0.50 V |

s3's gates, `pd_h<3>` and `pd_h<4>`, rise on the pull-down pre-driver's bias-limited ramp, and at
8.67 ns they differ by 12 mV between the two loads. On the 50-ohm fixture to GND PAD is at 0 V after
2 ns, where s3's [Pulldown] carries no current, so the 50-ohm runs alone set s3's falling Kd3(t)
from the fixture to VDDIO, with PAD near 2 V, while the partly-on s3 carries a larger share of its
table at mid-rail levels. The share does not follow PAD alone: at 8.67 ns a run into 100 ohm to
VDDIO carried 0.202 at 1.41 V (commit 0349951 with a temporary change, not committed). One function
of time a segment therefore cannot hold every load, and the least-squares fit of section 7.1 is a
compromise between its three runs.

The planted writer faults of `signoff/gpiov2.toml` are run against the rows that they must fail.
The swapped [Pulldown] and [Pullup] fail the DC ratio and both held-out crossing rows. The currents
written in mA leave the edges unchanged but for the clamps, because the extraction scales every Ku
and Kd by 1/1000 to meet the written waveforms; they fail the DC ratio and the end row, whose Ku
and Kd end near 1/1000. Segment s3's [Pulldown] written at twice its value fails the scheduled DC
ratio and the end row, while the top model's DC reading and every crossing are unchanged.

`make report` (after the benches) plots every load at every corner, the transistor pad against
both readings, under `build/report/<corner>/<model>/`, and writes the table of worst ratios with
the reference netlist of each run to `build/report/edges.md`. Neither is committed.

[Ramp] takes the swing between the fixture's DC levels (section 5), and at ss and ff the rising
edge's 80% point falls in the pull-up's slow tail. In the characterisation of commit f89ad3f
[Ramp] gave 20 to 80% times of 1.86, 4.29 and 5.43 ns rising and 5.59, 19.81 and 3.43 ns falling
(tt, ss, ff). The written waveform tables, read between their own first and last rows as a
simulator without [Ramp] reads them, gave 1.85, 3.35 and 5.33 ns and 5.55, 19.56 and 3.39 ns, as
in the run of README section 5; the difference is the end's distance from the DC level.

### 7.4 Edges over temperature

The corner temperatures are chosen on DC currents, and the weakest DC current need not give the
slowest edge. `gadrive temperature-edges` therefore runs push-pull fast's four 50-ohm edges at tt
(25 C) and at ss and ff at -40, 0, 25, 85 and 125 C and at the corner's configured temperature,
the chosen one. Every run uses the kit's netlist with gadrive's own models header at the corner's
process and voltages, and each temperature is set by `option temp` on the loaded deck. At each
temperature the pad's DC levels into 50 ohm to GND and to VDDIO are taken by operating points at
both OUT levels, and each edge runs between those levels with the characterisation's windows and
settling test. The 20, 50 and 80% crossings are times from the OUT edge. [Ramp] is 0.6 times the
swing between the two DC levels over the time from the 20% to the 80% crossing, on the rising edge
into 50 ohm to GND and the falling edge into 50 ohm to VDDIO.

A crossing is listed when it is slower at ss, or faster at ff, at another temperature than at the
chosen one by more than the crossing bound of section 7.3. A crossing of ff at its chosen
temperature that is later than tt's is listed whatever its margin. The findings are figures for
`signoff/pending`, not failures of the command, which fails only when a run fails or does not
settle, naming the edge, corner and temperature.

The table below gives the run of commit 5e1c3b8 (`gadrive netlist`, `gadrive trace` and
`gadrive temperature-edges --corner all --jobs 3`, 2026-12-21, on this machine's eight cores,
Intel Xeon at 2.00 GHz, beside other work). Its 22 operating points and 44 transients took 21.3
minutes of worker CPU (97,897 Newton iterations, 13.05 ms of CPU an iteration) and 10.0 minutes of
wall time, with one deck load a corner and a peak resident memory of 1928 MB. Each edge's cell
holds its 20, 50 and 80% crossings in ns.

| corner | temperature | rise_gnd | fall_vddio | rise_vddio | fall_gnd | [Ramp] rising, falling (V/ns) |
|---|---|---|---|---|---|---|
| tt | 25 C (chosen) | 2.258, 2.730, 4.136 | 2.541, 5.536, 8.128 | 0.910, 1.010, 1.096 | 0.852, 0.926, 1.011 | 0.4851, 0.2763 |
| ss | -40 C | 2.356, 2.770, 3.387 | 2.700, 6.039, 8.293 | 0.996, 1.092, 1.172 | 0.939, 1.006, 1.083 | 0.7854, 0.2581 |
| ss | 0 C | 2.580, 3.070, 3.813 | 2.972, 6.728, 9.427 | 1.057, 1.166, 1.257 | 1.000, 1.073, 1.160 | 0.6162, 0.2147 |
| ss | 25 C | 2.720, 3.262, 4.112 | 3.141, 7.147, 10.159 | 1.093, 1.211, 1.310 | 1.038, 1.115, 1.207 | 0.5264, 0.1922 |
| ss | 85 C | 3.058, 3.733, 4.971 | 3.541, 8.132, 12.277 | 1.179, 1.315, 1.434 | 1.125, 1.213, 1.318 | 0.3557, 0.1435 |
| ss | 125 C (chosen) | 3.281, 4.056, 7.566 | 3.810, 8.863, 23.623 | 1.234, 1.382, 1.514 | 1.181, 1.277, 1.390 | 0.1523, 0.0600 |
| ff | -40 C (chosen) | 1.686, 2.021, 7.120 | 1.823, 3.692, 5.250 | 0.720, 0.792, 0.856 | 0.660, 0.720, 0.790 | 0.2220, 0.5302 |
| ff | 0 C | 1.866, 2.278, 12.030 | 2.021, 4.207, 7.875 | 0.769, 0.850, 0.923 | 0.709, 0.776, 0.852 | 0.1115, 0.3016 |
| ff | 25 C | 1.985, 2.454, 15.471 | 2.152, 4.572, 10.876 | 0.799, 0.886, 0.965 | 0.740, 0.811, 0.892 | 0.0812, 0.1985 |
| ff | 85 C | 2.299, 2.948, 24.964 | 2.512, 5.879, 18.803 | 0.871, 0.972, 1.066 | 0.815, 0.894, 0.987 | 0.0448, 0.1009 |
| ff | 125 C | 2.530, 3.398, 32.144 | 2.840, 7.524, 24.911 | 0.920, 1.029, 1.134 | 0.864, 0.949, 1.050 | 0.0328, 0.0717 |

On every crossing the chosen temperature is the slowest of the five at ss and the fastest at ff,
so no crossing is listed against it. One crossing is listed against typ. At ff the rising edge
into 50 ohm to GND reaches 80% of its swing at 7.120 ns, later than tt's 4.136 ns by 14.4 times the
crossing bound, and its [Ramp] of 0.2220 V/ns is below tt's 0.4851 V/ns. That 80% point lies in the
pull-up's bias-limited tail, which lengthens with temperature at both corners (at ff from 7.12 ns
at -40 C to 32.1 ns at 125 C). The finding is a miss of the max column for `signoff/pending`.

The crossings and [Ramp] here are taken against the DC levels, as the characterisation's [Ramp]
now is (section 5). At the chosen temperatures they agree with the characterisation of commit
f89ad3f: rising [Ramp] 0.4851 against 0.4895 V/ns at tt, 0.1523 against 0.1524 V/ns at ss and
0.2220 against 0.2220 V/ns at ff. The tt difference, 0.9%, was not looked into; the two runs
differ in their netlist (the kit's against the characterisation's drain-source copy) and in their
step limits.

## 8. Playback loads

A playback load is the network that a driver's PAD sees in a transient playback. It is built of
resistors and capacitors to a rail or a source and of lossless transmission lines, and its
crossings are measured at its probe node. Loads are written in a text list, one element a line, in
the manner of a SPICE deck. The built-in list of the I/O strong modes is `decks/loads_io_strong.txt`.
Its first entry is the held-out fixture of section 7.3, so that one list holds every held-out load.
None of them is an extraction input: the runs that the switching functions join (section 7.1),
into 100 ohm to VDDIO/2 falling and into [Pullup]'s matched load to VDDIO/2 rising (42.4, 59.2 and
31.5 ohm at tt, ss and ff), are not on the list, and no table reads them. The six loads of one
resistor from PAD to a rail form the class whose falling edges are held to twice the crossing
bound (section 7.3).

`gadrive edges` plays every built-in load back at every corner (section 7.3). A user's own list
is played back the same way by `gadrive playback --loads FILE`, after the DC playback: each load
against the transistor pad that signoff (or `--header` and `--netlist`) names, with the staged and
the single-stage reading. It prints `user_loads_worst_ratio`, `user_loads_crossings` and the same
two figures of the single stage, and keeps every crossing in
`build/user_loads/<corner>/<model>.json`. A list that does not read fails with the file and line.

The built-in loads are listed below.

| load | elements | probe |
|---|---|---|
| 50ohm_to_half_vddio | 50 ohm from PAD to VDDIO/2 | PAD |
| 20ohm_to_half_vddio | 20 ohm from PAD to VDDIO/2 | PAD |
| 25ohm_to_half_vddio | 25 ohm from PAD to VDDIO/2 | PAD |
| 70ohm_to_half_vddio | 70 ohm from PAD to VDDIO/2 | PAD |
| 85ohm_to_half_vddio | 85 ohm from PAD to VDDIO/2 | PAD |
| 100ohm_to_vddio | 100 ohm from PAD to VDDIO | PAD |
| 10pf_to_gnd | 10 pF from PAD to GND | PAD |
| 33ohm_into_5pf | 33 ohm from PAD to a series node, 5 pF from that node to GND | PAD |
| 75ohm_to_half_vddio_3pf | 75 ohm from PAD to VDDIO/2, 3 pF from PAD to GND | PAD |
| line_50ohm_1ns_into_5pf | 50-ohm lossless line of 1 ns from PAD to a far node, 5 pF from the far node to GND | far node |

### 8.1 List format

A `load` line starts a load, and every element line below it belongs to that load until the next
`load` line. The line forms are listed below.

| line | meaning |
|---|---|
| `load NAME` | starts a load probed at PAD |
| `load NAME probe NODE` | starts a load probed at NODE |
| `R N1 N2 VALUE` | resistor of VALUE ohm between N1 and N2 |
| `C N1 N2 VALUE` | capacitor of VALUE farad between N1 and N2 |
| `T N1 N2 Z0 DELAY` | lossless line of impedance Z0 and delay DELAY from N1 to N2, with ground as the return of both ports |

A value is a SPICE number with an optional scale suffix (f, p, n, u, m, k, meg) and unit letters
after it, as in `2.2pF` or `1kohm`. Every value must be positive. Keywords, element letters and node
names can be written in either case. `#` starts a comment that runs to the end of the line, and
blank lines are skipped.

The node names are listed below.

| node | meaning |
|---|---|
| `pad` | the driver's PAD |
| `gnd` or `0` | ground |
| `vddio` | the corner's VDDIO rail |
| `half` | a source at half of the corner's VDDIO |
| local name | a node of the load's own, of letters, digits and underscores, beginning with a letter or an underscore so that it never reads as a number |

A load name is made of letters, digits and underscores, and no two loads of a list may share a
name in any case. Every load must have at least one element and an element at PAD. Its probe must
be PAD or a local node that one of its elements touches. The two nodes of an element must differ.
A list without a load is refused. An error names the file and line as `<file>:<line>: <message>`,
and an error of a whole load (no element, none at PAD, an untouched probe) names its `load` line.

### 8.2 SPICE lines

A load is written into a deck with the deck's own nodes for PAD, VDDIO and VDDIO/2, and ground as
node 0. Its local nodes and element names carry a prefix given for the load, so that two loads in
one deck share no node. An element is named by its letter, the prefix and its count among the
load's elements of that letter. With the prefix `line_`, the line load is written as follows.

```
Tline_1  pad_n     0  line_far  0  z0=50 td=1e-09 rel=10 abs=10
Cline_1  line_far  0  5e-12
```

The line's breakpoint control is set to `rel=10 abs=10`. With ngspice's default of 1, the pad's
rising edge at tt into this load stopped with "Timestep too small" at 28.6 ns, once the line's
ringing had died away; with 10 it ran, and its far-end crossings at 20, 50 and 80% came within 3 ps
of the same line written as an LTRA line with no loss (batch runs of 2026-12-20).

The unit suite `Loads` runs this load in ngspice behind a 1 V step through 50 ohm. PAD holds 0.5 V
while the wave travels, and the far node reaches 5% of the step 1.013 ns after the source's half
level (1 ns of delay and 13 ps for the 5 pF to charge through 50 ohm). The test accepts 1 ns within
50 ps.

## 9. Tracer

`gadrive trace` finds the pad's drive modes from the netlist alone. It reads the cell's hierarchy
copy of `gadrive netlist`, works out which pins steer PAD, evaluates every combination of them at
switch level, and groups the vectors that give the same driver. It writes `build/trace/modes.json`,
the report `build/trace/report.md`, and one drive mode file a group in `build/trace/modes/`, in the
format that every later step reads. The push-pull fast mode of the CI sample is the group
`gpiov2_dm6_fast`, read from `build/trace/modes/gpiov2_dm6_fast.json`.

### 9.1 Switch-level model

A node is a net together with every net joined to it through a resistor (R elements, the
`sky130_fd_pr__res_*` devices and the `tk_em*s`/`tk_em*o` metal options). Rails are found by
name: VDDIO, VDDIO_Q, VDDA and VSWITCH at the vddio level, VCCD and VCCHIB at vccd, and VSSIO,
VSSIO_Q, VSSD and VSSA at 0. Rails and the input and bidirectional ports of `*.PININFO` are sources.
Every other node belongs to exactly one channel-connected component, the nodes joined through MOS
channels without crossing a source.

A node holds a supply level (0, vccd or vddio) or X. The rules of the evaluator are listed below.

| rule | value |
|---|---|
| nfet conducts | gate above 0 V |
| pfet conducts | gate at 0 V |
| pfet off | gate at or above its bulk's level |
| pfet with its gate between 0 V and its bulk's level | unknown |
| strength | W·m/L, halved for a pfet, because a unit pMOS has twice the resistance of a unit nMOS (High Speed CMOS VLSI Design, lecture 1, section 2) |
| node reached by one level only | that level |
| node reached by several levels (a fight) | the node voltages of the component's conductance network are solved; a node takes the nearest level present if it lies within a third of the span of those levels, that is if the winning side conducts at least twice as well, and X otherwise |
| unknown switches in a component | up to 10 are tried in both states and a node keeps a level only if every assignment gives it; with more, the component is X |
| node joined to no source | keeps its stored level; joined nodes with different levels become X |
| evaluation count | at most 64 evaluations a component in one settling, after which the nodes still changing are X |

With these rules the pad's level shifters (`com_ctl_ls`, `gpio_dat_ls`), the output latch
`com_cclat` and the hold path resolve from their sizes, and their state carries from one step of a
vector to the next.

### 9.2 Sequence

Every input starts at X. The pad is powered up with ENABLE_H low and settled, then ENABLE_H is
taken high. For each combination, the steering pins are applied one at a time in port order with
ENABLE_H and HLD_H_N held high, then ENABLE_H and HLD_H_N take their own levels, and finally the
data pin is toggled. Each combination is run from both data levels, so that the fingers are read
at OUT = 0 and at OUT = 1 each after a toggle. Applying the pins one at a time gave the same fingers
as applying them all at once for every one of the 7,424 drive and input vectors (a batch check of
2026-12-20 that was not kept as a test).

A steering pin is an input in the transitive fan-in of a final-stage gate. The data pin is the pin
whose own change turns the pull-down fingers on and the pull-up fingers off, or the reverse, in the
most combinations; a tie fails. The receiver's own steering pins are the inputs in the fan-in of
IN. A pin in neither fan-in is held at 0.

### 9.3 Vectors and groups

Each vector, the levels of the steering pins other than the data pin, is classified as listed
below.

| kind | fingers | listed as |
|---|---|---|
| drive | follow the data pin, the same from either prior level | a drive group |
| off | none on at either level | the input group |
| held | do not follow, and keep the level the data pin had before the hold | held |
| disabled | do not follow, with ENABLE_H low | disabled |
| fixed | on, but not following the data pin | fixed |
| undecided | a final-stage gate at X, or the count limit reached | undecided |
| history | follow from one prior level only | history |

A drive vector's signature holds, at each data level, the fingers on, the level of every node and
the state of every switch in the pre-driver of each finger group that is on (the component holding
its gate and the components that gate that one), and the state of every other device on PAD (the
analog mux's switches). An off group's pre-driver is left out, because it moves nothing on PAD.
Vectors with equal signatures form a group. The canonical vector is the first in a fixed order:
by the number of pins that differ from the rest vector (ENABLE_H and HLD_H_N high, every other pin
low), then by the digits in port order. The receiver's own pins take the first of their
combinations under which IN follows a forced PAD (0, VDDIO, 0) at the canonical vector.

A group is named from the pins' roles: the drive-mode bus by its value (`dm6` for DM[2:0] = 110),
the slew select as `fast` or `slow` where the group holds one level of it, the output enable by its
name where it sits away from its active level, and every other pin high in the canonical vector by
its name.

The signature holds the state of every pre-driver device and of the analog mux's switches on PAD,
so it splits drivers that may be the same. Groups with the same fingers on at each data level are
candidates for a merge: the pad's 105 drive groups fall into 23 such sets, and 82 of them are
members other than their set's first. A set whose members differ in model type is refused with
their names.

`gadrive merge` checks a member against its set's first member (in canonical order), never
against another member, on the whole pad at the member's canonical vector, on the figures of the
model type (plan section 9), corner by corner with tt first:

| figure | bound | runs |
|---|---|---|
| the 24 DC playback points of the I/O model type (25, 100, 330 ohm and 1 kohm to GND, VDDIO/2 and VDDIO, both data levels) | 5% of the first member's current or 0.2 mA (2 uA on a weak side) | one run with C_comp and the 50-ohm fixtures' DC levels |
| C_comp, driver off, PAD at VDDIO/2, 10 MHz | 5% | |
| the 20, 50 and 80% crossings of the four 50-ohm fixtures, from the OUT edge, between the pad's own DC levels | 5% of the first member's time or 2 ps | a second run, only when the DC points and C_comp agree |

A member stops at its first miss, and its fixtures run one at a time, so a fixture after a missed
one never runs. The first member's figures are read from its own characterisation (section 3),
never simulated again: its C_comp, its four fixture waveforms with their start and DC levels, and
the 24 DC points, which `gadrive characterise` solves at every corner on the driven states'
simulated PAD currents (`dc_points` in the result: where the load line meets the currents at the
simulated levels, linear between them) instead of simulating 24 loads more a corner, which cost
19,651 Newton iterations in a run of 2026-12-21. The flow test
`test_dc_point_matches_an_operating_point` holds the point of 25 ohm to VDDIO/2 with OUT low at tt
against an operating point of the deck with that load. `build/trace/merges.json` holds every decision with its ratios by corner, where it split,
its run count, the member's figures and deck folder and the first member's figures, and section 6
of `build/trace/report.md` lists the decisions' ratios by corner, a dash where a figure was not
reached. A member
joins its first member's group only when its decision agrees at every corner at which the group
is written; a decision at fewer corners is a figure, not a merge.

The set of push-pull fast, whose first member is the only characterised group, was checked at
the three corners on 2026-12-21 (one `gadrive merge --corner all --jobs 1` a member, each on a core
of its own, the code of commit 336f9b0):

| member | tt: DC, C_comp, crossings | ss | ff | decision | runs | CPU |
|---|---|---|---|---|---|---|
| gpiov2_dm6_slow | 0.002, 0.000, 253 | | | split by the rising 80% crossing into 50 ohm to GND at tt | 2 | 1.96 min |
| gpiov2_dm6_analog_en_fast | 0.44, 0.0002, 0.29 | 0.31, 0.0004, 0.06 | 0.53, 0.0001, 0.31 | agrees | 15 | 16.2 min |
| gpiov2_dm6_analog_en_slow | 0.44, 0.0002, 251 | | | split as dm6_slow | 2 | 2.12 min |
| gpiov2_dm6_analog_en_analog_sel_fast | 0.44, 0.0002, 0.28 | 0.31, 0.0004, 0.06 | 0.53, 0.0001, 0.32 | agrees | 15 | 16.7 min |
| gpiov2_dm6_analog_en_analog_sel_slow | 0.44, 0.0002, 251 | | | split as dm6_slow | 2 | 2.02 min |

SLOW splits its members by about 250 times the crossing bound at tt, after their DC points and
C_comp agree, and the analog mux's switches on PAD (ANALOG_EN, ANALOG_SEL) do not split: their
worst DC point is 25 ohm to VDDIO with OUT high (88 uA against 0.4 nA at tt, under the 0.2 mA
floor). The six groups of the set would become four, at 39.0 CPU minutes for its five members,
7.8 a member.

A member whose decision agrees at every written corner is written into `build/trace/modes.json`:
its group names its first member under `merged_into`, and the first member's group lists it under
`members` with its canonical vector and vector count. The first member's mode file lists each
member's name and canonical vector, so that the IBIS notes and the [Model Selector] description
can name them. A run clears the marks of the members it decides before writing its own, so a
rerun that splits a member takes it out, and a decision at fewer corners than are written leaves
the files as they were (unit tests `MergeModes.*`). `gadrive merge --pairs
gpiov2_dm6_analog_en_fast:gpiov2_dm6_fast --corner all --jobs 2` on 2026-12-21, with the code of
the commit that brought this paragraph, agreed at the three corners in 15 runs (10.1 minutes wall,
10.5 CPU minutes) and wrote that member into gpiov2_dm6_fast's group and mode file. No written model claims a member's vectors
yet: the playback of a member's canonical vector is not built, and until it is, the IBIS file
and the release read only the first member's vector.

CI runs two fixed pairs at tt as the sign-off bench `merge`: gpiov2_dm6_analog_en_fast, expected
to merge, printed with its figures, and gpiov2_dm6_slow, which must not (spec row
`merge_slow_pair_splits`, 1 if the pair agrees). `make merge-test`, after the sign-off, holds the
first pair's 50% falling crossing into 50 ohm to VDDIO against a transient of the same deck in
batch ngspice. Not built yet, and standing in `signoff/pending` as `gadrive:plan:grouping`: the
check over every candidate at every corner, which needs the first members characterised; the
playback of every member's canonical vector; and reading the confirm step's result for the
members.

### 9.4 Results on the pad

The run below is `gadrive trace` on the hierarchy copy of `sky130_fd_io__top_gpiov2` (commit of
this section, 2026-12-20). The switch-level evaluation found the pins listed below.

| pin | high level | steers PAD | steers IN | effects seen |
|---|---|---|---|---|
| DM[2], DM[1] | vccd | yes | yes | drive mode, output enable |
| DM[0] | vccd | yes | yes | drive mode |
| SLOW | vccd | yes | no | drive mode (DM 100), slew select |
| OE_N | vccd | yes | no | output enable, drive mode (through the analog mux) |
| OUT | vccd | yes | no | data |
| ENABLE_H | vddio | yes | yes | enable |
| HLD_H_N | vddio | yes | yes | hold |
| HLD_OVR | vccd | yes | no | hold override |
| ANALOG_EN, ANALOG_POL | vccd | yes | no | drive mode, output enable, pad switches |
| ANALOG_SEL | vccd | yes | no | pad switches |
| ENABLE_VSWITCH_H | vddio | yes | no | drive mode, output enable, pad switches |
| ENABLE_INP_H, ENABLE_VDDA_H | vddio | yes | ENABLE_INP_H only | none |
| ENABLE_VDDIO, INP_DIS, IB_MODE_SEL, VTRIP_SEL | vccd | no | yes | receiver only |

The 14 steering pins besides OUT give 16,384 vectors. Their kinds are listed below.

| kind | vectors | groups |
|---|---|---|
| drive | 3,264 | 105 |
| off (input group) | 4,160 | 1 |
| held (HLD_H_N and HLD_OVR low, DM not 000 or 001) | 768 | none |
| disabled (ENABLE_H low) | 8,192 | none |
| fixed, undecided, history | 0 | none |

Of the 105 drive groups, 11 have the analog mux off: DM 010, 011, 100, 101 and 110 each fast and
slow (DM 100 slow with pd_h<2> off), and DM 111 (the weak fingers pd_h<0> and pu_h_n<0>, with no
SLOW split). The group gpiov2_dm6_fast holds the vector of the first issue's case file, and its
canonical vector differs from it only in ENABLE_INP_H, which the group holds at both levels. The
other 94 groups have ANALOG_EN high, where the analog mux's switches on PAD and its pull fingers
pd_csd_vswitch_h and pu_csd_vddioq_h_n (which OUT drives through ANALOG_POL) change the driver.
Every finger group is on in some vector. The unreachable fingers are those tied off: 4 pull-down
fingers with their gates on VSSIO and 5 pull-up fingers with their gates on VDDIO. In the
canonical vectors of the six groups with DM = 000 IN does not follow PAD. The evaluation found
106 latch nodes.

A node reached only through a diode-connected device is X, and so is a predicted node whose
level comes only through a switch that passes it a threshold short (an nfet passing a level no
lower than its gate's, a pfet passing 0 V). The first rule takes the bias nodes n<1> of the strong
pre-drivers out of the comparison of section 10, the second the four nodes of the analog mux's
level shifters, all six of which ngspice put between the rails in the run of section 10.2.

The tracer took 14.4 to 15.7 s for the whole pad in three runs on one core (`taskset -c 7`,
2026-12-20, while other runs used four cores), about 5 million component evaluations. This is a
benchmark, not a timed test.

## 10. Confirmation of the tracer's levels

`gadrive confirm` holds the switch-level levels of `gadrive trace` against ngspice. For every
group it runs one DC operating point of the whole pad at each level of OUT, in the fixture deck
at the group's canonical vector. PAD is not forced: the levels request opens Rforce and Rload to
1e12 ohm each, so PAD is left at its own level as the tracer evaluated it, and the two resistors
draw under 8 pA from it at the highest VDDIO. Every latch node that the tracer gives a level at
that OUT level is nodeset to it.

The nodes compared at each level are every final-stage gate, every pre-driver node of the
group's observation and every latch node. A node passes when its simulated level lies within 10%
of its rail's voltage at the corner of the predicted level's voltage; the rail of each node is
the one that `node_rails` in `build/trace/modes.json` gives it. A node predicted X, and a
final-stage gate to which the observation gives no level, is unpredicted, and is neither compared
nor passed. A node that ngspice does not know, a failed operating point, a missing mode file and
an unreadable `modes.json` stop the run with an error.

The command takes `--corner` (tt, ss, ff or all, by default all), `--groups` (names separated by
commas, or all, by default all) and `--jobs`. Each operating point has a deck and a worker of its
own, and the workers run in batches of `--jobs`, because a worker holding the pad takes about
560 MB. Under signoff the bench runs at signoff's corner on the reference netlist, with the same
substitutions as gadrive's copy. The results go to `build/trace/confirm.json`, every compared
node with its predicted level, simulated volts, limit and verdict. A file from the same
`modes.json` keeps its other corners, so a sign-off run at three corners leaves all three. The
figures printed are listed below.

| figure | meaning |
|---|---|
| `confirm_mismatches` | compared nodes outside their limit |
| `confirm_nodes` | compared nodes, summed over groups, OUT levels and corners |
| `confirm_unpredicted` | nodes at X or given no level |
| `confirm_groups` | groups run |

### 10.1 Nodesets

Each mode file that `gadrive trace` writes carries under `nodeset` (`low` and `high`, X left out)
the levels, at each OUT level, of the latch nodes that the group's canonical vector does not
drive, and every deck built from a mode is nodeset to those of the OUT level it starts at. A latch
node is undriven when, with every node of its loop set to X and the pad settled again at switch
level, it does not come back to its level. Such a node has two DC solutions, and its level comes
from the sequence alone (unit test `TracerTristate.OnlyUndrivenLatchesAreNodeset`, a keeper latch
set only while ENABLE_H is low). In every canonical vector of the pad each latch node is driven,
so the mode files of the pad carry no nodeset, and `gadrive confirm` runs without one. A mode file without the key, such as
`tests/cases/modes/gpiov2_dm6_fast.json`, still reads, with no nodeset. ngspice only warns of a
nodeset on a node that it does not know and leaves that node to its starting guess, so the
session treats that warning as an error.

A deck keeps the nodesets that it was loaded with, so every deck at a vector starts in one of
three states and each state has a deck of its own: OUT low and OUT high, each nodeset to the
latch levels at its level, and the driver off, whose vector the tracer gives no latch levels for,
with none. A request goes to the deck at which its operating point starts. This holds for the
characterisation, the benches' reference decks and the benchmark's batch decks. With one deck
nodeset at OUT low for every state, three runs failed:

- `gadrive characterise --corner tt --only tables`: the OUT-high state gave -36.43 mA at PAD
  37.5 mV on a sweep and -36.47 mA on a walk from 0 V.
- `gadrive characterise` at ss: the driver-off state gave 12.7 uA at PAD 0.136 V on a sweep and
  4.2 nA on a walk, the pad's second solution near 0 V (section 3).
- The edges bench at tt: the transistor pad did not settle on the rising edge into the 1 ns line.

With the three decks all three passed. The characterisation's tables came within 2.7e-5 of
max(|I|, 2 uA) of the run of section 6 (commit 861ff9e) at every point and corner, and their
first points agreed to seven digits. C_comp, Vinh and Vinl agreed within 1e-5, and the rising
50-ohm edge at tt took 1.864 ns from 20% to 80% against 1.846 ns, the largest change of any edge.
On the file written from them the benches gave playback ratios of 0.066, 0.091 and 0.087 (tt,
ss, ff), a table agreement of 0.108 at tt and held-out edge ratios of 0.841 (tt) and 0.940 (ff).

Nodesets make each Newton iteration dearer. In batch ngspice at tt, the OUT-low deck's
operating point at PAD 0 V and an 89-point sweep to 3.3 V took 1,133 iterations in 15.6 CPU s
without nodesets and 823 iterations in 29.9 CPU s with them. In the characterisation at three
corners (`--jobs 3`) the decks with nodesets took 12 to 26 ms an iteration and the driver-off
decks 5.6 to 8 ms, and the run used 39.6 CPU minutes for 183,621 iterations against the 24.8
minutes and 237,485 iterations of section 6. A second batch run of the tt OUT-low deck, the
operating point and a sweep of PAD from 0 to 3.3 V in 37.5 mV steps, took 19.0 s for 1,618
iterations with its 97 nodesets and 8.7 s for 1,356 without them (2026-12-20).

Those figures are of the first form of the nodesets, in which every latch node of the mode was
nodeset. The likely cause was read in ngspice's source and not profiled. In every load of an operating
point's first iterations, CKTload clears the row of each nodeset node but for its diagonal, and
finds that row's elements by searching the matrix once for every node of the circuit. With 97
nodesets and about 5,800 equations that is over half a million searches a load. The nodesets are
therefore set on the undriven latch nodes alone, as described above. With them, the CI sample's
confirm at three corners (12 operating points) took 40.9 CPU s in its operating points against
116.8 s with every latch node nodeset, and found no mismatch either way (2026-12-20).

### 10.2 Figures

The runs below were made on this machine on 2026-12-20. The last four rows are the tracer of
commit 2b2a8d3, with the two rules of section 9.4 and every latch node nodeset, while a CI run
used two other cores; the first four are the tracer before those rules.

| run | groups | operating points | compared | unpredicted | mismatches | wall |
|---|---|---|---|---|---|---|
| tt, every group, `--jobs 3`, before the rules | 106 | 212 | 25,074 | 2,692 | 239 | 740 s |
| tt, CI sample under `signoff sim`, before the rules | 2 | 4 | 462 | 50 | 1 | 38 s |
| ss, the same | 2 | 4 | 462 | 50 | 2 | 47 s |
| ff, the same | 2 | 4 | 462 | 50 | 0 | 110 s |
| tt, ss and ff, CI sample, `--jobs 6` | 2 | 12 | 1,380 | 156 | 0 | 40 s |
| tt, every group, `--jobs 6` | 106 | 212 | 24,822 | 2,944 | 0 | 516 s |
| ss, every group, `--jobs 6` | 106 | 212 | 24,822 | 2,944 | 0 | 212 s |
| ff, every group, `--jobs 6` | 106 | 212 | 24,822 | 2,944 | 0 | 730 s |
In the full run before the rules a deck took 2.6 CPU s to load on average and an operating point
1.9 to 13.4 CPU s (median 2.9 s) and 47 to 481 Newton iterations. Its mismatches fell on six
nodes, listed below with the groups they occurred in.

| node | OUT | predicted | simulated | groups |
|---|---|---|---|---|
| `xopath_q0.xopath_q0.xpredrvr_q0.xpu_strong_q0.xnbias_q0.n<1>` | high | 0 | 0.850 V | the 54 groups of DM 3, 5 and 6 |
| `xamux_q0.xbbm_logic.xamux_sw_drvr_q0.xpu_csd_ls_q0.net38` | high | VDDIO | 2.590 V | the 48 groups with ANALOG_EN and ANALOG_POL high |
| `xamux_q0.xbbm_logic.xamux_sw_drvr_q0.xpu_csd_ls_q0.net54` | high | VDDIO | 1.771 V | the same 48 |
| `xopath_q0.xopath_q0.xpredrvr_q0.xpd_strong_q0.xbias_q0.n<1>` | low | VDDIO | 2.614 V | 41 of the 54 groups of DM 2, 4 and 6 |
| `xamux_q0.xbbm_logic.xamux_sw_drvr_q0.xpd_csd_ls_q0.net42` | high | VDDIO | 2.590 V | the 24 groups with ANALOG_EN and ENABLE_VSWITCH_H high and ANALOG_POL low |
| `xamux_q0.xbbm_logic.xamux_sw_drvr_q0.xpd_csd_ls_q0.net58` | high | VDDIO | 1.771 V | the same 24 |

The bias node n<1> of each strong pre-driver reaches its rail only through a pfet whose gate sits
on its own source (XI32 of `com_pupredrvr_nbias`), which conducts only while n<1> is a threshold
above that source, so ngspice put it 0.85 V above 0 V. Its level also followed the path of the
operating point: in the 13 other groups of DM 2, 4 and 6, `xbias_q0.n<1>` lay at 3.299 V where
the Newton attempt failed and a transient operating point took over (415 to 481 iterations),
and the 41 that missed took 65 to 190. The four nodes of the analog mux's level shifters are
passed high through nfets whose gates sit at the level passed, so they lie a threshold below it.
The rules of section 9.4 make all six X, which leaves them unpredicted and not nodeset.

## 11. Corner temperatures

The IBIS columns take the kit's process corners at the Liberty corner voltages, and the min and
max columns the weakest and strongest temperature inside -40 to 125 C (plan section 7). The
typical corner stays at 25 C.

### 11.1 Search

`gadrive temperatures --search yes` reads, for each characterised group and each of its driven
sides, PAD's DC current with PAD forced to 0.4 V and OUT low (pull-down) and to VDDIO - 0.4 V with
OUT high (pull-up), on the kit's netlist at the corner's process and voltages. Each temperature is
set by `option temp` on a loaded deck, never by loading it again, and the corner's own comes back
after every request. A side's operating points run one after the other on its deck, each from
the one before it.

1. The five samples -40, 0, 25, 85 and 125 C, nearest the configured temperature first.
2. The corner's score at a temperature is the mean over the sides of each side's current over its
   own at 25 C, so that a 45 mA pull-down and a 15 mA pull-up weigh alike. The min corner looks
   for the least score, the max corner for the greatest.
3. Golden-section steps on the bracket between the best sample's neighbours (or the range's end
   where the best sample is one), to a bracket of 1 C. A search takes at most 12 evaluations;
   the widest bracket, 85 C around 25 C, needs 11. One that needs more fails.
4. The same search on each side's own current. A side whose own extreme lies more than 5 C from
   the corner's is listed in the report by name with both currents.
5. The chosen temperature is the best point of the corner's search, samples included; a tie goes
   to the lower temperature. The step fails when it lands more than 1 C from the temperature the
   configuration holds (`src/characterise/corners.h` and the corners of `signoff/gpiov2.toml`),
   so that a search that lands elsewhere fails until the configuration is changed with its
   measured reason.

The search runs in `make all` over every characterised group. On 2026-12-21 it ran over push-pull
fast, the one characterised group, with the source of commit d4ce832 (`gadrive temperatures
--search yes --corner all --groups all --jobs 2`, after `make sample`). It landed on the
configured temperatures. Its report is committed as `doc/samples/temperatures.md`.

| corner | extreme | configured | found | pull-down there | pull-up there | operating points |
|---|---|---|---|---|---|---|
| ss | weakest | 125 C | 125 C | 20.944 mA | 7.516 mA | 28 |
| ff | strongest | -40 C | -40 C | 45.633 mA | 14.860 mA | 28 |

Both sides' currents fall with temperature at both corners across the range. At ss the
pull-down gives 36.23 mA at -40 C, 28.76 mA at 25 C and 23.65 mA at 85 C. The pull-up gives
11.26, 9.31 and 8.12 mA. At ff the pull-down gives 39.86 mA at 0 C and 27.04 mA at 125 C. Each
side's own extreme lies at the corner's temperature, so no side is listed.

Each search step took 9 new temperatures a side, so a corner read 28 operating points: 10
samples and 18 search points. The run took 5.2 CPU minutes. Its 5-sample requests, 2 of the 20,
came from `build/cache`, left there by a run of the same commit's search before its duplicate
requests were merged. That first run read 46 operating points a corner, the corner's and the
sides' searches each asking for the same points, in 10.6 CPU minutes.

### 11.2 The check of CI

CI does not run the search: it checks push-pull fast at the configured temperatures (plan section
13). The sign-off bench `temperatures` reads each driven side at the five samples and at 1 C either
side of the configured temperature that lie in the range: 124 C at ss and -39 C at ff. It
prints:

- the found temperature, the best score of those read;
- its shift from the configured one, which spec row `temperature_shift` holds to 1 C;
- each side's `worse_ratio`, the most by which a read temperature's current is weaker (ss) or
  stronger (ff) than the configured one's, over the current bound max(5%, 0.2 mA). Spec row
  `temperature_worse_ratio` holds the greatest to 1.

`signoff sim signoff/gpiov2.toml temperatures --corner ss` on commit d4ce832 read 12 operating
points in 74 CPU seconds: found 125 C, shift 0, every worse ratio 0. The same bench at ff took 39
CPU seconds as `gadrive temperatures --corner ff --jobs 2`, with -40 C found.

`make temperature-test` holds the pull-down's current at 124 C from that check against an
operating point of the same deck read in batch ngspice with `.temp 124` in place of the header's
temperature: a second simulation that sets the temperature by the deck, not by `option temp`.
They agree within 0.1%. The current moves about 0.3% a degree there, and the same test with
`.temp 123` fails (21.069 mA against 21.005 mA).
