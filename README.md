# gadrive

gadrive characterises the sky130 general-purpose I/O pad, `sky130_fd_io__top_gpiov2`, from its
transistor netlist and writes IBIS models of its drive modes. It reads one SPICE file, the kit's
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice`, with the device models of
`libs.tech/combined/sky130.lib.spice`, and drives ngspice through libngspice. Each model is played
back in ngspice against the transistor pad on loads that its tables never saw.

`gadrive trace` finds the pad's drive modes from the netlist alone: 105 drive groups and the
input group, with their vectors, and the held and disabled vectors apart (`doc/gadrive.md`
section 9). `gadrive confirm` holds the tracer's levels against ngspice operating points. This
release characterises one of those groups, push-pull fast (`gpiov2_dm6_fast`, DM[2:0] = 110,
SLOW = 0, OE_N = 0, ENABLE_H = 1, HLD_H_N = 1), at the typ, min and max corners: [Pulldown], [Pullup], [GND Clamp],
[POWER Clamp], C_comp, [Ramp], the 50-ohm [Rising Waveform] and [Falling Waveform] tables, and a
staged driver of three segments under [Driver Schedule]. Everything else the design plans is
listed, with its reason, in `signoff/pending`.

The staged model is held to the transistor pad's crossings within 5% of each crossing's time from
the OUT edge or 2 ps on the ten held-out loads of `doc/gadrive.md` section 8, except the falling
edges into one resistor from PAD to a rail, which are held within twice that bound for a reason
measured on the pad (`doc/gadrive.md` section 7.3). At tt and ff it meets both. Against the 5% bound
itself the typ column misses the falling 80% crossing into three resistors, 20 ohm to VDDIO/2 (1.26
of the bound), 25 ohm to VDDIO/2 (1.002) and 100 ohm to VDDIO (1.51), and the max column misses the
same three (1.44, 1.07 and 1.74); each stands in `signoff/pending`. At ss the model misses its own
falling fixture into 50 ohm to VDDIO, so the released file, `build/release/gpiov2.ibs`, leaves the
min column out. Every keyword of that column is NA there, and a simulator then uses the typical
data. Every crossing figure is for one edge that starts from the pad's settled DC levels. An edge
that starts before the previous one has settled comes earlier at the pad than the V-t tables give,
and on 50 ohm to VDDIO/2 such edges miss the crossing bound. The committed sample
`doc/samples/gpiov2.ibs` is the released file of the CI run of section 5.

The staged models need a simulator that reads [Driver Schedule]. A simulator that does not uses
the top model's own whole-pad tables and waveforms, a single-stage reading, which gets the errors
of section 4.1 on mid-rail loads.

## 1. Commands

Two commands do all set-up on a fresh machine (Debian packages, the build and a Python venv) and
then run.

| command | what it does |
|---|---|
| `make all` | the main job: netlist, trace, characterisation at tt, ss and ff, the search of the min and max corners' temperatures, confirm of every group, the edges over temperature, `build/ibis/gpiov2.ibs`, sign-off, and `build/release/gpiov2.ibs` with only the models and corners whose DC playback and edges passed |
| `make check` | the tests: build, unit tests, the peer-parser tests, the CI sample (the push-pull fast mode at tt, ss and ff), `signoff run signoff/gpiov2.toml`, a merge figure and a current of the temperature check of the sign-off against direct runs, and `build/release/gpiov2.ibs` |
| `make bench` | not part of the others: gadrive's DC tables at tt against the fixed-grid batch method, with both CPU times (section 6) |

CI runs `.ci/run`, which calls `make check`, prints `signoff/pending` and its own wall time.

## 2. Tools

gadrive needs these tools on the machine. `tools/setup.sh` installs the Debian packages and the
venv, and stops with a message when a machine tool is missing.

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the playback, edges, table agreement, thresholds, confirm and peer benches at each corner, the merge bench at tt and the temperature check at ss and ff, and plants the faults of `signoff/gpiov2.toml`. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`. |
| ngspice 45 and libngspice | every simulation, through `sharedspice.h` (found by pkg-config) |
| the sky130A kit in `$PDK_ROOT` | the pad netlist and the device models |
| cmake, g++, ccache, GoogleTest, nlohmann-json, OpenSSL's libcrypto | the build and the unit tests (Debian packages; libcrypto gives the reference cache's SHA-256); every compile goes through ccache, kept in `build/ccache`, so that a planted fault's copy rebuilds only the file its patch changes |
| pyibis-ami 10.1.0, ecdtools 0.7.0 | two independent IBIS parsers that must read every written file (venv `.venv`) |
| matplotlib 3.11.2 | the report's plots (venv `.venv`) |

The IBIS parser pybis is not served by PyPI: the PyPI project of that name is an unrelated client
for another system, so it is not installed. The peers used are pyibis-ami's IBIS parser and
ecdtools. Neither reads [Driver Schedule], ecdtools holds no C_fixture and pyibis-ami skips the V-t
tables, so the peers bench compares only the values that a peer exposes and prints, for each peer,
the keywords and V-t fixture parameters of the file that it skipped, as
`peers_<peer>_skipped_<keyword> = <count in the file>` after their number
`peers_<peer>_skipped`.

## 3. Flow

Each step writes under `build/` and the next reads only that.

| step | command | writes |
|---|---|---|
| netlist | `gadrive netlist` | `build/netlist/<cell>.spice` (the cell's hierarchy, verbatim), `widths.json`, `report.md` |
| trace | `gadrive trace` | `build/trace/modes.json` (pins, groups and their levels), `report.md`, and one mode file a group in `build/trace/modes/` |
| confirm | `gadrive confirm [--corner C] [--groups G,G]` (a signoff bench) | the tracer's levels against whole-pad operating points (`doc/gadrive.md` section 10), `build/trace/confirm.json` |
| characterise | `gadrive characterise [--corner C]` | `build/char/<C>/<model>.json` (tables, C_comp, edges, thresholds and the 24 DC playback points of the transistor pad), the shared grid `build/char/<model>.grid.json` |
| merge | `gadrive merge [--pairs MEMBER:FIRST,...] [--corner C]` (a signoff bench for two fixed pairs at tt) | each candidate member against its set's first member on the figures of its model type, `build/trace/merges.json` and a section of `build/trace/report.md`; a member that agrees at every written corner is marked in `build/trace/modes.json` and listed in its first member's mode file (`doc/gadrive.md` section 9.3) |
| temperatures | `gadrive temperatures [--search yes] [--corner C] [--groups G,G\|all]` (a signoff bench without `--search`) | the driven sides' DC currents by temperature, the corner's found temperature against the configured one (`doc/gadrive.md` section 11), `build/temperatures/check_<corners>.json`, and with `--search yes` `build/temperatures/search_<corners>.json` and `report.md` |
| temperature edges | `gadrive temperature-edges [--corner ss\|ff\|all]` (in `make all`, not in CI) | push-pull fast's four 50-ohm edges at tt and at ss and ff over -40 to 125 C, their crossings and [Ramp], and the crossings worse than at the chosen temperature or, at ff, slower than tt's: `build/temperatures/edges.json` and `edges.md` (*gadrive: method and figures*, section 7.4) |
| write | `gadrive write` | `build/ibis/gpiov2.ibs`, with the staged models, and what it chose in `build/ibis/staged.json` |
| playback | `gadrive playback` (a signoff bench) | DC figures of the top model's tables and of the scheduled models' summed tables on stdout, `build/playback/<C>/<model>.json` |
| edges | `gadrive edges` (a signoff bench) | staged and single-stage crossings on the four 50-ohm fixtures and the ten held-out loads of `decks/loads_io_strong.txt` (the falling edges into its six resistors to a rail as a class of their own), the end of every extracted Ku and Kd, `build/edges/<C>/<model>.json` and its traces |
| user loads | `gadrive playback --loads FILE` | the same playback on a user's own list of loads (`doc/gadrive.md` section 8), `build/user_loads/<C>/<model>.json` |
| report | `make report` | plots of every edge playback and `build/report/edges.md`, the worst ratios |
| agreement | `gadrive agreement` (a signoff bench) | the table agreement figure, `build/agreement/<C>/<model>.json` |
| thresholds | `gadrive thresholds` (a signoff bench) | written Vinh and Vinl against the reference's IN, `build/thresholds/<C>/<model>.json` |
| release | `gadrive release` | `build/release/gpiov2.ibs`: the models and columns whose playback and edges passed, every keyword of a left-out column NA, and in its notes the staged models' two crossing bounds and the single-stage figures of section 4.1 |

`gadrive characterise` without `--corner` chooses one voltage grid for all three corners together,
because an IBIS table has one voltage column. With `--corner`, it checks the kept grid at that
corner and fails if an interval misses the interpolation bound; `--only tables` then writes only
the DC tables into that corner's result. Every characterisation writes the cost of each worker and
kind of request to `build/char/cost.json` and prints it as a table, with the deck loads of each
corner, the peak resident memory and the CPU an iteration. At most `--jobs` workers, each a loaded
deck of about 550 MB, are alive at once (`doc/gadrive.md` section 6.1). The playback, edges,
agreement and thresholds benches keep their transistor results in `build/cache/`, keyed by the
contents of every file that their decks reach. `gadrive --help` and `gadrive COMMAND --help` print
the usage.

The method, the fixture and the figures are described in `doc/gadrive.md`; the findings of the
design review and what covers each are in `doc/design_review.rst`.

## 4. Corners

| IBIS column | process | VCCD | VDDIO | temperature |
|---|---|---|---|---|
| typ | tt | 1.80 V | 3.30 V | 25 C |
| min | ss | 1.60 V | 3.00 V | 125 C |
| max | ff | 1.95 V | 3.60 V | -40 C |

The min and max temperatures are where the search of `gadrive temperatures --search yes` lands:
the weakest (ss) and strongest (ff) DC current of every characterised group's driven sides inside
-40 to 125 C, by five samples and golden-section steps to 1 C (`doc/gadrive.md` section 11). The
search runs in `make all` and fails when it lands more than 1 C from these values. Its run on
2026-12-21 (commit d4ce832, push-pull fast) found 125 C at ss and -40 C at ff, in 28 operating
points a corner (`doc/samples/temperatures.md`). CI checks push-pull fast at the five samples and
1 C either side of the configured temperatures with the sign-off bench `temperatures` (spec rows
`temperature_shift` and `temperature_worse_ratio`).
At these temperatures ss gives the slowest and ff the fastest of push-pull fast's 50-ohm
crossings over -40 to 125 C, but ff's rising edge into 50 ohm to GND reaches 80% later than
tt's (`doc/gadrive.md` section 7.4).

### 4.1 Simulators without [Driver Schedule]

A simulator without [Driver Schedule] gets errors of the size below. It uses the top model's own
whole-pad tables and waveforms, a single-stage reading, which reproduces the four 50-ohm fixtures
it was extracted from (worst 0.018 of the crossing bound) but cannot follow the driver's staged
turn-on on mid-rail loads. The table gives the worst crossing error on each held-out load over the
crossing bound (5% of the crossing's time from the OUT edge or 2 ps), measured by `gadrive edges`
in the CI run of section 5. These are compatibility figures, held to no limit; the staged model is
the one gated on these loads (`doc/gadrive.md` section 7.3). The released file's notes carry the
same figures for its kept columns.

| held-out load | tt | ss | ff |
|---|---|---|---|
| 50 ohm to VDDIO/2 | 3.38 | 0.70 | 4.78 |
| 20 ohm to VDDIO/2 | 1.68 | 3.52 | 1.80 |
| 25 ohm to VDDIO/2 | 1.49 | 1.21 | 1.54 |
| 70 ohm to VDDIO/2 | 4.93 | 4.37 | 4.09 |
| 85 ohm to VDDIO/2 | 2.41 | 4.90 | 2.09 |
| 100 ohm to VDDIO | 3.61 | 1.21 | 1.61 |
| 10 pF to GND | 0.65 | 0.71 | 0.67 |
| 33 ohm into 5 pF | 0.68 | 0.67 | 0.67 |
| 75 ohm to VDDIO/2 with 3 pF | 2.88 | 3.28 | 3.99 |
| 50-ohm 1 ns line into 5 pF, far end | 0.50 | 1.15 | 0.21 |

## 5. CI time

`.ci/run` on a clean clone of commit 99825cc, on two cores with an empty HOME
(`env -u HOME CI=true taskset -c 0,1 bash .ci/run`, 2026-12-26, an Intel Xeon machine of eight
cores), passed in 1292 s (21.5 minutes), within the CI limit of 60 minutes, with no other run of
the project beside it. `gadrive trace` took 9 s. The characterisation's workers, at most two
alive, used 411 CPU seconds (6.9 minutes) for 133,473 Newton iterations, 3.1 ms of CPU an
iteration, with 18 deck loads and a peak resident memory of 1265 MB. The tests of `make flow-test`
took 99 s. `signoff run` reported 635 s for its spec rows (the confirm, merge and temperature
benches among them) and 101 s for the eleven planted faults, and its sign-off line was SIGNOFF
PASS, with the rows of `signoff/pending` printed after it. After it `make merge-test` took 5 s and
`make temperature-test` 4 s. The released file of that run is `doc/samples/gpiov2.ibs`, byte for
byte; it keeps the typ and max columns (`doc/gadrive.md` section 7.3). The run of commit dc61ef3,
whose code differs only in the wording of one note of the released file, passed in 1436 s with
SIGNOFF PASS and the same edges figures. The runs of 2026-12-21 and 2026-12-22 below were made on
two other machines of the same kind, where an iteration cost 11.4 to 17.1 ms and 5.7 to 5.9 ms.
Commit dc61ef3 adds 10% to the characterisation's iterations (the rising run into the matched
load), three held-out loads and a second run of every held-out reference edge at half its step,
and was run on neither of them.

Every clean-clone CI run of the project on two cores is listed below, those of 2026-12-21 on one
machine, those of 2026-12-22 on an AMD EPYC machine and those of 2026-12-26 on the Intel Xeon
machine above.

| commit | wall time | characterisation CPU (iterations, CPU an iteration) | spec rows | faults | conditions |
|---|---|---|---|---|---|
| 7a64bca, before the pool's bound | 3151 s | 43.4 min (227,943, 11.4 ms), 30 live workers | 896 s | 367 s | quiet |
| 33b83af | 3749 s | 53.1 min (228,805, 13.9 ms), 2 live workers | 1013 s | 441 s | a one-core benchmark beside it for 15 minutes |
| eb0b257 | 3805 s | 53.3 min (228,805, 14.0 ms), 2 live workers | 1040 s | 412 s | as above |
| 022e4e8, the DC cost repair | 2915 s | 25.5 min (108,901, 14.1 ms), 2 live workers | 1012 s | 419 s | other cores busy, as above |
| 336f9b0, the merge check's first part (its bench at tt and `make merge-test` added) | 3393 s | 28.3 min (108,901, 15.6 ms), 2 live workers | 1234 s | 435 s | five one-core merge runs and a six-core build beside its characterisation |
| 446774b | 3130 s | 25.2 min (108,901, 13.9 ms), 2 live workers | 1096 s | 420 s | quiet |
| 8de8390, the temperature check, edges over temperature and [Ramp] from DC levels | 3171 s | 23.3 min (108,901, 12.8 ms), 2 live workers | 1223 s | 290 s | a two-core measurement beside it for part of the run |
| 59e8522, a second read of the same (two twins and the check's batches) | 3883 s, past the 60-minute limit | 31.0 min (108,901, 17.1 ms), 2 live workers | 1357 s | 446 s | a five-job characterisation and playback measurement beside it for most of the run |
| edf5cc8, the code of 59e8522 with docs after it | 3417 s | 28.6 min (108,901, 15.8 ms), 2 live workers | 1160 s | 400 s | no other run of the project beside it |
| 2dc7aca, the held-out resistors and the joined falling run, 2026-12-22 | 1468 s | 11.6 min (120,838, 5.7 ms), 2 live workers | 495 s | 205 s | no other run of the project beside it |
| d0aa027, a second read of 2dc7aca (the joined run's DC level found by name), 2026-12-22 | 1498 s | 11.8 min (120,838, 5.9 ms), 2 live workers | 542 s | 168 s | no other run of the project beside it |
| dc61ef3, the rising run into the matched load, ten held-out loads with checked reference steps and the class of falling edges into resistors, 2026-12-26 | 1436 s | 6.9 min (133,473, 3.1 ms), 2 live workers | 740 s | 128 s | no other run of the project beside it |
| 99825cc, the release note of dc61ef3 reworded, 2026-12-26 | 1292 s | 6.9 min (133,473, 3.1 ms), 2 live workers | 635 s | 101 s | no other run of the project beside it |

## 6. Benchmark

The tracer's run on the whole pad is a benchmark, not a timed test: 14.4 to 15.7 s on one core
for 16,384 vectors (`doc/gadrive.md` section 9.4).

The characterisation of the CI sample (push-pull fast at tt, ss and ff) bounds its live workers
by `--jobs`. Its runs are listed below; the figures are those that the cost report prints
(`doc/gadrive.md` section 6.1). The first four ran the method of commits 33b83af to e2af799, which
swept ten DC states a corner; the last two the method of commit 022e4e8, which sweeps three
(`doc/gadrive.md` section 6.2).

| run | wall time | CPU | Newton iterations | CPU an iteration | deck loads | peak resident memory |
|---|---|---|---|---|---|---|
| `--jobs 8`, alone on this machine, 2026-12-21 | 7.9 min | 50.1 min | 228,805 | 13.1 ms | 31 | 4686 MB |
| `--jobs 3`, beside a sign-off run on three other cores, 2026-12-21 | 21.0 min | 52.3 min | 228,805 | 13.7 ms | 28 | 1807 MB |
| `--jobs 2`, the CI run of commit 33b83af (section 5) | 27.0 min | 53.1 min | 228,805 | 13.9 ms | 31 | 1261 MB |
| `--jobs 2`, the CI run of commit eb0b257 (section 5) | 27.3 min | 53.3 min | 228,805 | 14.0 ms | 31 | 1261 MB |
| `--jobs 8`, commit 022e4e8, alone on this machine, 2026-12-21 | 4.5 min | 23.4 min | 108,901 | 12.9 ms | 13 | 4667 MB |
| `--jobs 2`, the CI run of commit 022e4e8 (section 5) | 13.6 min | 25.5 min | 108,901 | 14.1 ms | 18 | 1258 MB |

The first four runs wrote byte-identical results. The IBIS file written by the CI run of commit
022e4e8 was byte-identical to that of a local run of the same method with `--jobs 6`. Before the bound, the
CI run of commit 7a64bca kept 30 loaded workers for the whole characterisation and took 22.6
minutes of wall time for 227,943 iterations at 11.4 ms of CPU an iteration. The bound keeps memory
within 2 GB at `--jobs 2`; it did not make an iteration cheaper on this machine, where a point of
the batch sweeps below now costs about twice the CPU that the run of 2026-12-20 measured (90.2 s
for three 199-point decks against 23.4 s for three 100-point decks).

`make bench` characterises the DC tables of push-pull fast at tt both ways, in one run on one
core. The batch method is made to meet gadrive's interpolation bound the way its users would:
three `ngspice -b` decks a round, one a drive state, each a uniform sweep of PAD from -VDDIO to
2·VDDIO, whose step is halved from 0.1 V until every interval of every table passes the bound at
its mid-point, every round's CPU counted. Its run of the code of commit 022e4e8
(`gadrive benchmark --corner tt --jobs 1`, 2026-12-21, `taskset -c 7`, while a CI run used two
other cores and a characterisation five more) gave the figures below. The batch method met the
bound after five rounds, at a 6.25 mV step, with the worst mid-point of each round in [GND Clamp]
near -0.53 V (139, 30.6, 7.36, 1.82 and 0.455 times the bound).

| figure | gadrive | batch method |
|---|---|---|
| CPU | 162.4 s | 798.9 s (77.5, 73.0, 116.1, 193.3 and 339.1 s by round) |
| rows of [Pulldown], [Pullup], [GND Clamp], [POWER Clamp] | 30, 31, 43, 36 | 1585, 1585, 1057, 529 |
| points swept a state | | 6,143 |

The ratio of batch to gadrive CPU is 4.92, past the goal of 2, and the batch tables hold 34 times
gadrive's rows, each over the IBIS limit of 100. At the voltages that both grids hold the tables
agree within 0.0045 of the interpolation bound. The run of commit c231f5e, before the sweeps' first
Newton attempt was held to 200 iterations (`doc/gadrive.md` section 1), gave 147.6 s against
784.2 s, a ratio of 5.31.

`gadrive merge` over the set of push-pull fast, the one set whose first member is characterised,
at tt, ss and ff (one member a core, the code of commit 336f9b0, 2026-12-21): the six groups of the
set would become four (the two analog-mux members agree with gpiov2_dm6_fast at every corner; the
three SLOW members split at tt), in 36 runs and 39.0 CPU minutes, 7.8 a member (`doc/gadrive.md`
section 9.3). The run over all 82 candidate members waits for their 23 first members'
characterisation and stands in `signoff/pending`.
