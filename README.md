# ilex-ager

ilex-ager writes fresh and NBTI-aged Liberty libraries for sky130_fd_sc_hd cells
from its own ngspice runs, and reads, edits and merges Liberty with its own parser.
Every table comes from a simulation of the kit's cell netlist with the kit's
device models (libs.tech/combined). The shipped Liberty of a corner is read only
for its units, thresholds, driver waveform, index grids, functions and pin
directions, and for the capacitance of a three-state output, which its load index
holds (section 3). No table value of it is copied.

## 1 Set-up

The tools below must be on the machine. Python packages come from PyPI.

| Tool | Use |
|---|---|
| Python 3.11 | the package, with lark and NumPy |
| ngspice 45 | every simulation |
| sky130A in `$PDK_ROOT` | device models, cell netlists, shipped Liberty and LEF |
| `signoff` | the project's sign-off (see section 5) |
| OpenSTA (`sta`) and Yosys | run by `signoff`, and OpenSTA by the load check too (section 5) |

On a fresh machine, the main job (characterise the cells of `cells.toml` at
tt_1v80_25C and merge them) is installed and run with:

    python3 -m venv .venv && .venv/bin/pip install -e ".[test,figures]" && .venv/bin/ilex-ager char cells.toml --corner tt_1v80_25C -o build/tt_1v80_25C && .venv/bin/ilex-ager merge build/tt_1v80_25C/*.lib -o build/tt_1v80_25C.lib

The tests are run with:

    .venv/bin/python -m pytest -q

The `figures` extra installs matplotlib, which the histogram generator and its
tests need.

The commands below are written as `ilex-ager` and `python -m ilex_ager...`, which
need the environment to be active (`. .venv/bin/activate`). Without it, call
`.venv/bin/ilex-ager` and `.venv/bin/python`, as the targets of the Makefile do
(`make test` runs the tests above). On two cores the main job (`make libraries`)
took 1,240 s wall and 2,415.8 CPU-s of ngspice for the seven cells, and the test
suite took 1,040 s for 1,126 tests (section 6).

CI runs `.ci/run`, which installs into a fresh environment, runs the tests,
characterises the CI sample (clkinv_8, ebufn_4 and o2bb2ai_1) on the committed
grids with the netlist of every listed cell, runs the second simulations of
ebufn_4 (section 4), injects the model's trap-type sum with `vth --model`, writes
the aged netlists and the ageing report of every listed cell with `age
--netlists-only` (section 7), runs `signoff run signoff/ilex.toml`, checks the three-state
tables through OpenSTA against ngspice at the load a design draws (section 5),
prints `signoff/pending` with a verdict on each accuracy row, and draws the
kit-error histograms of that run into `build/figures/`.

## 2 Commands

The commands built so far are given in the table below. Each exits 0 on success,
1 when a check or a run fails, 2 on bad input and 130 when stopped by SIGINT,
SIGTERM or SIGHUP. `ilex-ager --version` prints the version, and `--help` after a command
describes each of its options.

| Command | Does |
|---|---|
| `ilex-ager vth --device D --temp T [--w UM] [--l UM] [--shift MV...] [--model FILE --years Y --duty D [--vgs V]]` | extracts the constant-current Vth of one kit pMOS or nfet_01v8 at tt and recovers each injected shift, with `--model` also the trap-type NBTI shift of a pMOS, which is printed and injected |
| `ilex-ager char CELLS --corner C -o DIR [--refine] [--grids FILE] [--jobs N] [--only CELLS]` | characterises the listed cells, one Liberty file per cell, the simulated netlists and `manifest.toml` |
| `ilex-ager age DIR --model FILE --years Y --temp T (--duty D \| --signal-probability P) -o DIR2 --netlists-only [--jobs N]` | computes the NBTI shift of every pMOS of a char output folder and writes the aged netlists, `aging.csv` and `aging_report.md` |
| `ilex-ager merge LIB... -o FILE` | joins libraries of one corner whose cells do not repeat |

The re-characterisation of `age` (step 4b) is not built yet, so `age` without
`--netlists-only` exits 2. The commands `subset`, `scale` and `roundtrip` (step 5)
are not built yet and answer so, with exit 2. A command line that the parser
refuses (an unknown option, a missing argument, `--jobs 0`) is named in one line
on stderr, also with exit 2.

The options of `vth` are given in the table below.

| Option | Meaning |
|---|---|
| `--device D` | sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__pfet_g5v0d10v5 or sky130_fd_pr__nfet_01v8, the full kit name |
| `--temp T` | temperature in °C, −40 to 150 |
| `--w UM` | width in µm, by default 1 |
| `--l UM` | length in µm, by default the device's minimum (0.15, 0.35, 0.15 and 0.5 µm) |
| `--shift MV...` | shifts to inject in mV, above 0 and below the device's gate range, by default 10, 12.3456, 30 and 50, none with `--model` |
| `--model FILE` | NBTI model file such as models/nbti.toml, pMOS only. Its A, B1, B2 and C terms for the stress at `--temp` are printed, and their sum is injected as one more shift |
| `--years Y` | stress time in years, above 0, with `--model` |
| `--duty D` | stress duty, above 0 and at most 1, with `--model` |
| `--vgs V` | stress \|Vgs\| in V, above 0 and at most the device's gate range, by default the range, with `--model` |

`vth` prints a table per device with Vth, each injected shift, the recovered
shift, their difference and whether it is within the bound of 1 mV, and it exits 1
when any shift misses. A W and L outside every model bin of the device is refused
with exit 2, as are a device that is not one of the five (the message lists them),
a temperature outside the range, a W, L or shift that is not above 0, and a value
that is not a finite number (`inf`, `nan`). The 12.3456 mV shift lies between sweep
points, so its recovery tests the interpolation as well as the injection path,
while a whole number of millivolts comes back exactly by construction. With `--model`,
the oxide thickness is the `toxe` of the device's model bin, and a trap-type sum above the
device's gate range stops the command with exit 1 before ngspice runs.

The options of `char` are given in the table below.

| Option | Meaning |
|---|---|
| `CELLS` | cell list, a TOML file of `[[cell]]` entries with a `name` |
| `--corner C` | corner; only tt_1v80_25C is built so far |
| `-o DIR` | output folder |
| `--refine` | search each table's grid and rewrite the grids file |
| `--grids FILE` | grids file to read, by default the committed grids of the corner, installed with the package (`src/ilex_ager/grids/C.toml`), so `char` finds them from any folder; with `--refine` the file to write, which must then be given |
| `--jobs N` | ngspice processes at once, by default the number of cores this process may use (its CPU affinity, as `taskset` sets it) |
| `--only CELLS` | simulate only these cells of the list (comma-separated full names), while the netlist of every listed cell is still written; `manifest.toml` lists both as `cells` and `simulated` |

`char` writes into a new folder beside `DIR` and renames it into place when the
run ends, so `DIR` holds exactly one run's results. A run that is stopped, or that
ends on an error of the whole run, leaves the earlier `DIR` as it was, or no `DIR`.
A run in which some cells fail their checks is still put in place, with those
cells left out, named in `manifest.toml` and on stderr, and exit 1. `DIR` must be
new, empty or the output of an earlier `char` run (told by its `manifest.toml`)
holding nothing that run did not write. Anything else is refused with exit 2, as
are a symbolic link, a folder that holds the current folder, and a second run into
a `DIR` that a run is writing (a lock file `.DIR.ilex-ager.lock` is held beside
it while the run lasts, and removed at its end; a run stopped while it takes the
lock can leave the file, which the next run takes). Staging folders that a killed
run left beside `DIR` are removed by the next run into it. Cells that this release cannot characterise are refused with exit 2
before any simulation: sequential cells and cells without a grid in the grids
file. A three-state cell whose grid holds a load index at or below its output's
measured capacitance is left out after the capacitance run, with exit 1 (section 3). An `--only` name that is not in the list, or
that is given twice, is refused the same way. A missing grids file or table is refused with
the refinement command as the remedy. It writes the searched grids into a grids
file of the user's own, given with `--grids`, never into the grids file installed
with the package, and the next run takes that file with `--grids`. A run into an
earlier output folder names what it replaced in one line.

A `DIR` that a rename cannot replace is refused with exit 2 before any simulation
as well: a mount point, a folder whose parent fails a trial rename of the new
staging folder, and an earlier `DIR` that fails a trial rename to the name the
install would give it. Should an error still come once the simulation has ended
(the final renames, the manifest or the searched grids), the run ends with exit 1
and one message that names the path and the error. The staging folder is then
kept and named, with a file `install-failed.txt` in it, so no simulated result is
lost, and later runs leave it alone. An earlier `DIR` whose renames failed halfway
is put back, by the run itself or by the next run into `DIR`. A `--refine` run
also keeps its searched grids as `grids.toml` in the output folder.

SIGINT, SIGTERM and SIGHUP end every running ngspice at once and exit 130 with one
line on stderr. A stop that arrives while the finished output is being put in place
waits until it is in place, and the line says so. A SIGKILL cannot be caught. The
ngspice processes of a killed run then end at their next line of output, because
the pipe they print to is closed, and the next run into `DIR` removes the staging
folder they leave, or puts back an earlier output that the killed run had set
aside.
While it runs, `char` prints a line at every tenth of the table points, at every
finished side state and at every finished deck, each with the points done and
the time since the stage began. The arc decks print a marker line after each point
and each side state, and the runner counts them as ngspice prints them. At the end
it prints the files written, the wall time and the CPU time of ngspice.

Without `--refine`, `char` simulates the committed grid and adds no point. With
it, each table's grid is searched (edge midpoints and cell centres held to half
the sign-off bound, two rounds, at most six added points per axis, each new point
rounded to 7 significant digits). The grids file is rewritten at the end, with the
tables of the simulated cells replaced and those of other cells kept. A table whose
error between points still passes the whole bound after the last round gets the
verdict `miss` there, and its cell is left out.

The search of the 19 tables of the six combinational cells (44 side states, up
to three doubled-grid runs each) took 10,172.5 CPU-s of ngspice, 535 CPU-s a table
or 231 CPU-s a side state, and 1,841 s wall on seven workers (`make grids JOBS=7`
on the decks of commit ba645c7). The grids it wrote for clkinv_8 and a21oi_2 equal
those of the earlier search. The two tables of ebufn_4 (3 side states) were
searched alone, with `--only sky130_fd_sc_hd__ebufn_4`, from the shipped external
grid plus the Z capacitance (section 3), in 516.4 CPU-s and 194 s wall on four
workers (code of commit 1d373e7), and the search kept the tables of the other cells. The committed grids and libraries are made again with:

    make grids CORNER=tt_1v80_25C
    make libraries CORNER=tt_1v80_25C

The first runs `ilex-ager char cells.toml --corner tt_1v80_25C -o build/refine/tt_1v80_25C --refine`
with `--grids src/ilex_ager/grids/tt_1v80_25C.toml`, and the second characterises
on the committed grids and merges the per-cell files into `libraries/tt_1v80_25C.lib`.

`merge` refuses with exit 2, before it reads anything, an output that is one of its
inputs, by name, symbolic link or hard link. The merged header takes the first
input's, with the least `default_max_transition` of the inputs, because a larger
limit would let STA extrapolate a cell past its own grid. An input without one
takes no part, and every pin keeps its own `max_transition`.

The options of `age` are given in the table below.

| Option | Meaning |
|---|---|
| `DIR` | output folder of a `char` run, whose `manifest.toml` gives the corner and the listed cells |
| `--model FILE` | NBTI model file, `models/nbti.toml` in the repository (section 7) |
| `--years Y` | stress time in years, above 0 |
| `--temp T` | stress temperature in °C, −40 to 150; the aged netlists keep the corner of `DIR` |
| `--duty D` | stress duty of every pMOS that at least one input vector stresses, 0 to 1 |
| `--signal-probability P` | instead of `--duty`, each input high with probability P, independent of the others; a pMOS gets the summed probability of the vectors that stress it |
| `-o DIR2` | output folder, new, empty or written by an earlier `age` run |
| `--netlists-only` | write the aged netlists and the ageing report only; without it `age` exits 2, because the re-characterisation is step 4b |
| `--jobs N` | ngspice processes at once, as for `char` |

`age` reads the netlists of every listed cell from `DIR/netlists`, refuses one
that is not the netlist `char` writes from the kit, and writes `DIR2/netlists`,
`DIR2/aging.csv`, `DIR2/aging_report.md` and `DIR2/manifest.toml` through the same
staging folder, lock and install as `char`. Bad input is refused with exit 2
before any simulation and nothing is written: a folder that `char` did not write,
a missing or garbled manifest or model file, `--years` not above 0, a duty or
probability outside 0 to 1, both of them or neither, and `DIR2` inside `DIR`. A
computed shift above VDD stops the run with exit 1, naming the cell and device.

## 3 Libraries

Only the corner tt_1v80_25C (typical models, 1.80 V, 25 °C) is built so far. The
libraries in `libraries/` hold the seven cells of `cells.toml`, given in the table
below with their side states.

| Cell | Outputs | Side states | Tables |
|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | Y | 1 | 1 |
| sky130_fd_sc_hd__a21oi_2 | Y | 5 | 3 |
| sky130_fd_sc_hd__mux2i_1 | Y | 6 | 3 |
| sky130_fd_sc_hd__o2bb2ai_1 | Y | 12 | 4 |
| sky130_fd_sc_hd__fa_1 | COUT, SUM | 18 | 6 |
| sky130_fd_sc_hd__ebufn_4 | Z (three-state) | 3 | 2 |
| sky130_fd_sc_hd__nand2_1 | Y | 2 | 2 |

nand2_1 is carried so that ABC can map the rest of a design around fa_1. fa_1 SUM
follows each input with both senses, as does mux2i_1 Y from S, so each of these
related pins has two timing groups, one `positive_unate` and one `negative_unate`,
and each holds at every point the slowest side state of its own sense. o2bb2ai_1
is a two-stage cell (A1_N and A2_N drive an internal NAND), and its written netlist
keeps every node of the kit subcircuit.
Each cell carries its area from the kit's LEF, and each input pin its rise, fall
and mean capacitance and a `max_transition` equal to the largest slew of its
cell's tables. Each output pin carries its function, a `max_capacitance` equal to
the largest load of its grids, and per related pin and sense the `cell_rise`,
`cell_fall`, `rise_transition` and `fall_transition` tables. ebufn_4 Z also
carries `three_state` and its capacitance with the driver off, and its TE_B
groups are `three_state_enable` and `three_state_disable` (section 4). The header's
`default_max_transition` is the largest slew of the library's cells. Both limits
come from the project's own grids, so STA can flag a slew outside the
characterised range. The libraries carry no power tables and no leakage power.

The tables assume a straight input ramp between the rails, timed between the slew
thresholds (the shipped driver waveform `ramp` is the same ramp), and the header
comment of every written library says so.

The load index of a table is the whole capacitance of the net that the output
drives, as OpenSTA reads it. OpenSTA adds the written capacitance of an output pin
to the load of its net, so with `set_load 0` on ebufn_4 Z it reads the tables at
the 6.181 fF that Z carries. Every timing table of a three-state output is
therefore simulated with an external load of the index less the pin's written
capacitance (enable, disable and data arcs alike), and its load grid is the
shipped external grid plus that capacitance. The shipped grid is taken less the
shipped pin capacitance (5.204 fF for ebufn_4 Z), because the kit indexes its
ebufn_4 tables the same way, so the first index, 6.681 fF, is an external load of
0.5 fF. A grid whose least index is not above the written capacitance leaves the
cell out, and `manifest.toml` records the capacitance that was taken off as
`own_capacitance`. The header comment of a library with a three-state output says
what its index means. An output without a written capacitance places the index as
its external load.

## 4 Method

Each deck is one ngspice control script for one cell and related pin. It loops
over side states, gate-source sets, input slews and loads in one session, so the
device models are loaded once. The input is a straight ramp whose full swing is
the slew divided by the slew-threshold span (0.6 for 20 % to 80 %). Each edge of a
point is its own transient, started from the DC operating point of its initial
input state (the input held low before a rising edge and high before a falling
one), so internal nodes such as the series pull-up node of a21oi_2 start where a
resting cell holds them. Every edge checks at its end that the output reached its
rail. A measure that fails stops the cell with its run folder named, and no value
is defaulted.

Before the grid, each side state runs both edges alone at three corners of its
table: the fastest slew at the largest and at the smallest load, and the slowest
slew at the smallest load. The run at the largest load sets the time each edge is
given to settle. The three together give the output transition expected at every
point, linear in slew and load, and the transient maximum step is a tenth of it,
from 0.1 ps to 5 ps. A fixed 5 ps step left clkinv_8 transitions 12 % to 16 % long
at the smallest slew and load, where the output edge lasts about 4 ps.

The time each edge is given also holds the lag of the output behind the input: the
time from the end of the input ramp to the output's far slew threshold, the larger
of the two smallest-load settle runs and at least 0. Without it, fa_1 SUM, whose
edge ends over 300 ps after a 10 ps input because it follows an internal stage, was
still at 1.52 V when its rising edge was checked.

Side states come from the output's function: every assignment of the other inputs
under which the output follows the input. Each table point holds the slowest state
of its sense, taken for the delay and for the transition on their own, so the two
tables of one edge can come from different states at a point. `manifest.toml`
counts those points per table and edge (section 6). Before any timing run, a DC run over all input vectors checks the
netlist against the function. Input capacitance is charge over swing on one rising
and one falling ramp, with the other inputs in the state that gives the largest
mean, which `manifest.toml` records.

A three-state output (ebufn_4 Z, `three_state : "(TE_B)"`) gets three timing
groups. A to Z is `combinational` with TE_B low, the only state in which Z follows
A. TE_B to Z is `three_state_enable` (`negative_unate`, because TE_B falling
enables) and `three_state_disable` (`positive_unate`), each from the side states of
A. The senses come from the `three_state` function and match the kit's. The
enable and disable of one side state share a deck, and the states and the
measured values of each group are given in the table below.

| Group | Table | Side state | Output | Read at |
|---|---|---|---|---|
| three_state_enable | cell_rise, rise_transition | A = 1 | Z to 1 | Z, at the delay and slew thresholds |
| three_state_enable | cell_fall, fall_transition | A = 0 | Z to 0 | Z, at the delay and slew thresholds |
| three_state_disable | cell_rise (0 to Z) | A = 0 | released from 0 | foot nMOS X0, X5, X7, X10 (gate a_214_47#, the TE_B inverter) |
| three_state_disable | cell_fall (1 to Z) | A = 1 | released from 1 | head pMOS X11, X12, X15, X16 (gate TE_B) |

Liberty's disable `cell_rise` is the release of an output that sat at 0 and
`cell_fall` that of an output at 1, as OpenSTA reads them, and the disable
transition tables are scalar zero, as in the kit's library.

A disabled Z floats, and leakage sets it at 1.344 V with A = 1, past the delay
threshold of the rising edge it should make. The enable edge therefore starts from
an operating point in which a 1 mS conductance holds Z at the other rail. The
conductance is released 10 ps before the TE_B ramp begins, and the delay and
transition are then measured as for any other edge, with the same settle runs and
step.

A released output floats and never crosses 50 %, so the disable delay is read in
the output stage. The delay runs from the TE_B crossing to the last downward
crossing of 10 % of the enabled channel conductance (BSIM4 `gds`) summed over the
output-stage fingers whose gates the enable path drives. The fingers are found in
the netlist as those between the rail and the output stack whose gate is TE_B or a
net driven only by devices that TE_B gates. Fingers that A drives are no event,
because Z and the node inside the stack keep charging through them under a pull.
A 3 MΩ pull from Z to the other rail sets the enabled operating point, and the
enabled driver holds Z within 0.023 % (from 0) and 0.072 % (from 1) of its rail,
where the deck stops the cell above 1 %.

The conductance is read rather than the drain current, and the pull is weak, for
two measured reasons. The TE_B edge couples more than a pull's
few µA into the head's node a_320_309# through the fingers' gate overlap, so with
a 300 kΩ pull the head current fell below 10 % within 75 ps of the start of a
0.4665 ns edge while |Vgs| was still 1.63 V, and a grid search on that reading gave
−322 ps and +35 ps at neighbouring slews. The conductance falls with the gate, but
a pull's current raises the fingers' Vds as it falls, so at 300 kΩ the head's event
sat 36 ps earlier at 1.5 ns than without a pull. At 3 MΩ it moves by 0.6 ps when
the pull is three times weaker. Disable delays from 1 are negative at slow slews,
as in the kit's table, because the head fingers are gated by TE_B itself and turn
off before it reaches 50 %.

The Z capacitance is charge over swing at Z, driven by a 0.1 ns ramp, with TE_B
high and A in the state that gives the larger mean (A = 1). `manifest.toml`
records the state, and `[[disable]]` entries record the fingers, their model and
gate net, and the pull. A DC run checks that an enabled Z sits at its rail and a
disabled one floats, read through a 10 MΩ resistor to mid-rail.

Sign-off does not simulate `three_state_disable` entries and compares capacitance
only roughly, so `python -m ilex_ager.checks.three_state DIR` runs second
simulations on a `char` output, with decks of its own. Each disable run places the
table's smallest load index less the written capacitance of Z as the external
load, as OpenSTA reads the table. CI runs it on ebufn_4 of the CI sample. The
checks and their bounds are given in the table below.

| Figure | Second simulation | Bound |
|---|---|---|
| Z capacitance with the driver off | mean AC capacitance at Z over a bias sweep of 0 to 1.8 V in 36 steps, same state | 5 % |
| disable delay at the largest slew and smallest load of each table | time at which the fingers' gate-source voltage (to their rail, at the inner gate after a pMOS's dvth source) crosses that device's constant-current threshold from `vth` at the corner's models, taken at 10 % of the current one enabled finger carries at \|Vd\| = 1 mV | 20 % of the second value or 2 ps |
| the same at every other slew of the table, smallest load | the same | 30 % of the second value or 2 ps |
| the largest slew with the pull three times weaker | change of the disable delay | 5 % of the delay or 1 ps |
| the stand-alone deck against the table at the largest slew | disable delay with the committed pull | 0.5 % or 0.1 ps |
| timing senses of the enable and disable groups | against the `three_state` function | exact |

The threshold current follows from the reading: near Vds = 0 the current is the
conductance times Vds, so 10 % of the conductance is 10 % of the current at
|Vd| = 1 mV. It is 86.85 nA a foot finger (threshold 0.8330 V) and 25.72 nA a head
finger (−0.9402 V). At the largest slew, 1.5 ns and an index of 6.681 fF (0.5 fF
external), the table gives 66.98 ps against 66.07 ps from 0 and −50.75 ps against
−55.86 ps from 1 (1.4 % and 9.1 %). 20 % catches a table doubled or halved (50 % or
more) and a swap of the two tables (their signs differ). At the other slews the
head's gate crossing leads its conductance event by 11.0 % to 27.6 % where the 2 ps
floor does not govern (worst at 0.202 ns, 0.92 of the bound), so the sweep's bound
is 30 %, which still catches a doubled or halved table. Below 4 ps (the head's four fastest slews) the 2 ps floor cannot
resolve a factor of 2, and the command's report says so on each such line. The
threefold pull moved the delay from 0 by 0.01 ps and from 1 by 0.59 ps. Read at the
data fingers instead, the delay moved from 653 to 2,716 ps for a threefold pull at
a 16.7 ps ramp.

The disable tables describe the driver, not the output under a load, so they stand
far from the kit's tables, whose event the kit does not document: at the kit's 49
points the median error is 40.3 % from 0 and 102.1 % from 1 (the kit has 47.61 ps
and 41.36 ps at 10 ps and an index of 5.7 fF, against 22.60 ps and 0.12 ps here at
6.7 fF). `python -m ilex_ager.report.disable` computes these figures and draws
their histograms beside the others (`make figures`). Sign-off's kit median leaves
the disable tables out, and pooled with its points they give 12.01 % (limit 25 %).

Every netlist is a subcircuit with a `dvth_<device>` parameter per pMOS, driving a
DC source in series with its gate. The defaults are zero for fresh cells.

`vth` writes one pMOS with W and L through the same netlist writer, so the shift
goes through the same `dvth` source, and runs one ngspice session per device at
the tt models. Source and body are at ground and the drain at −0.05 V. The gate is
swept in 1 mV steps from 0 V to −1.8 V (−5 V for pfet_g5v0d10v5), once fresh and
once for each shift, which is set with `alterparam` and `reset`. A shifted sweep
runs on by the shift, rounded up to whole millivolts, so the inner gate covers the
device's range in every sweep. Vth is the gate voltage at which |Id| first reaches
1 µA × W/L, interpolated in log |Id| between the two points that bracket it. A
sweep that never reaches the current, or that starts above it, fails, and the run
folder of a failed run is kept and named. The shift raises the inner gate, so |Vth|
seen at the outer gate grows by the shift, and the recovered shift is the growth of
|Vth|. nfet_01v8 is swept with the signs mirrored (drain at +0.05 V, gate from 0 V
to 1.8 V) through a one-device netlist of its own, whose gate source lowers the
inner gate, because the cell netlists carry gate sources on pMOS devices only. The
second simulation of the disable delay reads the threshold of nfet_01v8 and
pfet_01v8_hvt from the same sweep at another current.

At |Vd| = 0.05 V the current of 1 µA × W/L lies in strong inversion, so this Vth
is well above the model's threshold. For pfet_01v8 at 125 °C it is 1.119 V, while
the same sweep read at 100 nA × W/L gives 0.539 V (section 7 of the design review,
row 6).

## 5 Sign-off

`signoff` is a tool that the project needs: the command installed on the machine
(`signoff help`). CI runs `signoff run signoff/ilex.toml` on what it has just
built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands on `signoff/pending` with its reason. The configuration
includes `signoff/ilex.limits.toml`, a locked copy of the specification's limits.

Each corner reads the committed merged library `libraries/<corner>.lib`, and
sign-off judges all seven cells in it, each simulated with the netlist that CI writes
under `build/<corner>/netlists/`. `[[rebuilt]]` compares the committed per-cell
files of the CI sample under `libraries/<corner>/` with those CI has just built.
The merged file must be the merge of the per-cell files, which `.ci/run` checks
with `cmp`.

Sign-off's arcs check places a load index as the external load, so on the tables
of a three-state output it simulates one pin capacitance more than the table
holds (section 3). Its delay and slew items on those tables that fail for that
reason stand on `signoff/pending` as rows whose reason starts with `tool:`, each
under the exact item name, with the table value, sign-off's value and the value at
the external load that OpenSTA implies. For tt_1v80_25C these are 14 of the 16
items of ebufn_4 Z, and sign-off therefore ends OPEN. No other arcs row may stand
there.

`python -m ilex_ager.checks.load signoff/ilex.toml` takes their place in CI, with
the same bound (5 % or 2 ps). It reads every library that sign-off judges (every
`[[corner]]` with a `lib`) and, for every three-state output, its combinational
and `three_state_enable` delay and transition tables. Each point is read through
OpenSTA as a design reads it (`set_input_transition S` on the input, `set_load L`
on the output, then `report_dcalc`, whose net capacitance must be L plus the
written pin capacitance) and compared with a direct ngspice run from DC of the
netlist that sign-off simulates for that corner, with L placed on the output and
the input driven by a straight ramp. An enable edge starts from the output held at
the rail it leaves (`.ic`). Where several side states make an edge, the slowest
delay and the slowest transition are taken. The check has its own deck
(`decks/check_load.sp`) and does not use char's load code. The points are given
in the table below.

| Points | Load L placed |
|---|---|
| every grid point of the smallest-slew row and of the smallest-load column | index less the written capacitance |
| the centre of the middle interval of each axis (interval (n − 1) // 2 from 0, mean of its ends) | the same |
| the point of every sign-off arcs item that stands as a `tool:` row, read from that run's `report.json` | the item's load less the written capacitance |
| `--at SLEW:LOAD`, any number, in library units | LOAD |

A missing or unreadable library, table, OpenSTA or ngspice result, an output that
did not settle within 2 % of its rail, a point whose external load is not above 0,
or a `tool:` row whose item is not in `report.json` fails the check. Its inputs
are read before OpenSTA or ngspice runs. A netlist that is missing, not UTF-8 text
or garbled, a `report.json` that is not UTF-8 text or not JSON, and a garbled
pending list are refused with exit 2. A sign-off configuration that would make
sign-off simulate another netlist or stimulus than the check's deck (`[spice]`, `models.waveform`, a `[[cell]]`
netlist, the schematic, parasitics, bias, fixture, levels or start keys, or corner
params) is refused with exit 2. Items at a sharp bend (`.../bend1`) are taken like
grid items.
It prints one line per point and a summary, writes `build/checks/load.json`, and
exits 1 on any failed point. `python -m ilex_ager.checks.pending` then prints
`signoff/pending` and fails CI when an accuracy row stands (a key with the field
`arcs`, `reference` or `accuracy`), unless it is an `ilex:arcs:` row whose reason
starts with `tool:`, whose key holds no `*` and names one delay or slew item, and
whose point the load check passed on the very `report.json` of that run (compared
by its SHA-256).

The planted faults of the specification are `[[fault]]` entries of
`signoff/ilex.toml`, each a patch in `tests/faults/` that sign-off applies to a copy
of the project, whose command runs a short test of that copy (`PYTHONPATH=src`, so
the copy's sources are imported). They are given in the table below. The third,
merge keeping the better arc, comes with step 5.

| Fault | Patch | Caught by |
|---|---|---|
| the Type-C time exponent 0.17 turned into 1.7 | `type_c_exponent.patch` on `models/nbti.toml` | `test_type_c_slope_over_each_decade` |
| the pMOS gate source flipped in the netlist writer, so an aged cell speeds up | `shift_sign.patch` on `src/ilex_ager/kit/__init__.py` | `test_shift_between_sweep_points_recovered_at_125_c` (pfet_01v8_hvt) and `test_aged_netlist_gate_offsets_equal_the_report_sums` |

## 6 Measured figures

The figures below describe the committed libraries, seven cells made on the code
of commit 1d373e7, and the CI, each with the run that made it. The figures of
earlier libraries, decks and CI runs are kept in the history of measured figures.

| Figure | Value | Run |
|---|---|---|
| CI wall time on 2 cores, CI sample of clkinv_8, ebufn_4 and o2bb2ai_1 | 1,745 s (limit 3,600 s) | `.ci/run` in a fresh clone of commit e936fc1 under `taskset -c 0,1`, with `CI=true` and an empty HOME |
| Test suite wall time on 2 cores | 1,040 s for 1,126 tests | the same run |
| Characterisation of the CI sample on 2 cores | 287 s wall, 526.6 CPU-s of ngspice, 1,966 table points (0.244 CPU-s a point with model loads) | the same run |
| Sign-off, load check and second simulations in CI | SIGNOFF OPEN on `ilex:liberty:tt_1v80_25C_aged/present` and the 14 `tool:` rows; kit median 11.85 %; load check 186 of 186 points, worst 0.186 of the bound; 27 of 27 second simulations pass; both planted faults caught (2 of 2 fault items, 185 s) | the same run |
| `vth --model` on pfet_01v8_hvt, ten years at 125 °C and duty 0.5 | sum 24.1961 mV (A 1.9880, B1 1.0112, B2 16.7568, C 4.4402 mV), recovered within 0.04 µV | the same run |
| `age --netlists-only` of the seven listed cells, ten years at 125 °C and duty 0.5 | 54 pMOS, each stressed in at least one vector and shifted by 24.196 mV; 33 s wall and 61.5 CPU-s of ngspice on 2 cores | the same run |
| vth, largest recovered-shift difference, five devices at 125 °C (the four pMOS and nfet_01v8), shifts of 10, 12.3456, 30 and 50 mV | 0.18 µV (pfet_01v8 at the 12.3456 mV shift; bound 1 mV) | the same run |
| Fresh constant-current Vth at 125 °C, W = 1 µm and minimum L | −1.118605 V (pfet_01v8), −0.748778 V (pfet_01v8_lvt), −1.270501 V (pfet_01v8_hvt), −1.407836 V (pfet_g5v0d10v5), 0.832808 V (nfet_01v8) | the same run |
| Kit median error of delays and slews, tt_1v80_25C, plain netlists, seven cells | 11.85 % (limit 25 %) | `signoff run signoff/ilex.toml` on the libraries of commit 1d373e7 |
| Sign-off's arcs check, seven cells | 204 of 218 items passed; the 14 that failed are sign-off's items on ebufn_4 Z, which stand as `tool:` rows (section 5); the worst of the others 0.81 of the bound (ebufn_4 TE_B to Z three_state_enable fall_transition at 23.05 ps and an index of 155.9 fF, 278.3 ps against 289.9 ps with the index placed as the external load), the worst of the other cells 0.44 (fa_1 B to SUM rise_transition, 40.55 ps against 41.46 ps) | the same run, report of the arcs check |
| `make libraries`, seven cells, on 2 cores | 1,240 s wall, 2,415.8 CPU-s of ngspice; every per-cell file and the merged library came out byte for byte the committed ones | `make libraries JOBS=2` under `taskset -c 6,7` in a fresh clone of commit d431d30, while test runs with ngspice used other cores of the machine |
| Own load check of the ebufn_4 Z tables, OpenSTA against ngspice at the drawn load | 186 of 186 points pass (172 fixed points and the 14 points of the tool rows), worst 0.186 of the bound (A to Z fall_transition at 242.35 ps and 5.471 fF external) | `python -m ilex_ager.checks.load signoff/ilex.toml --report build/signoff/ilex/report.json` after the sign-off run on the libraries of commit 1d373e7 |
| ebufn_4 Z capacitance with the driver off, A = 1 | 6.181 fF against 6.211 fF as the mean AC capacitance over 0 to 1.8 V (0.5 %, bound 5 %) | `python -m ilex_ager.checks.three_state build/tt_1v80_25C --cell sky130_fd_sc_hd__ebufn_4` after `make libraries` on the code of commit 1d373e7 |
| ebufn_4 disable delay against the gate crossing, 1.5 ns and an index of 6.681 fF (0.5 fF external) | 66.98 ps against 66.07 ps from 0 (foot, threshold 0.8330 V at 86.85 nA), −50.75 ps against −55.86 ps from 1 (head, −0.9402 V at 25.72 nA), bound 20 % or 2 ps | the same run |
| ebufn_4 disable delay against the gate crossing, the nine other slews at 6.681 fF | worst 0.92 of the bound from the head at 0.202 ns (−5.45 against −7.54 ps, bound 2.26 ps), worst 0.49 ps from the foot; 27 of 27 lines pass | the same run |
| ebufn_4 disable delay with the pull three times weaker, 1.5 ns and 6.681 fF | 66.98 to 66.97 ps from 0, −50.75 to −50.10 ps from 1 (bounds 3.35 ps and 2.54 ps) | the same run |
| ebufn_4 disable tables against the kit's at its 49 points | worst −55.94 % from 0 and −346.00 % from 1 (medians in the table of arc classes below); all classes pooled with sign-off's points 12.01 % over 12,326 points | `python -m ilex_ager.report.disable` on the libraries of commit 1d373e7 with the reference CSV of the sign-off run above |
| Grid search of ebufn_4 alone, from the shipped external grid plus the Z capacitance | 516.4 CPU-s of ngspice, 194 s wall on four workers; A to Z 10 x 10 at 0.68 and TE_B to Z 10 x 13 at 0.98 of half the bound | `ilex-ager char cells.toml --corner tt_1v80_25C -o build/refine/tt_1v80_25C --refine --grids src/ilex_ager/grids/tt_1v80_25C.toml --only sky130_fd_sc_hd__ebufn_4 --jobs 4` on the code of commit 1d373e7 |

The kit median error of the committed libraries per arc class is given in the
table below, from `signoff run signoff/ilex.toml` on the libraries of commit
1d373e7 (sign-off figure `kit_median_error_tt_1v80_25C_plain_pct`), and for the
disable tables from `python -m ilex_ager.report.disable` in the same `make
figures`. The medians are those that `make figures` printed from that run's
reference CSV, and each class has its histogram in `doc/figures/`. The reference
CSV holds no three_state_disable entries, because sign-off does not simulate
them. The error of a point is (own − kit) / |kit|, because the kit ships negative
delays for a21oi_2 B1 to Y.

| Arc class | Median error | Points | Histogram |
|---|---|---|---|
| cell_rise | 12.54 % | 3,057 | `doc/figures/kit_error.tt_1v80_25C.cell_rise.png` |
| cell_fall | 14.35 % | 3,057 | `doc/figures/kit_error.tt_1v80_25C.cell_fall.png` |
| rise_transition | 9.82 % | 3,057 | `doc/figures/kit_error.tt_1v80_25C.rise_transition.png` |
| fall_transition | 10.99 % | 3,057 | `doc/figures/kit_error.tt_1v80_25C.fall_transition.png` |
| all four | 11.85 % | 12,228 | |
| three_state_disable cell_rise (0 to Z) | 40.28 % | 49 | `doc/figures/kit_error.tt_1v80_25C.disable_cell_rise.png` |
| three_state_disable cell_fall (1 to Z) | 102.12 % | 49 | `doc/figures/kit_error.tt_1v80_25C.disable_cell_fall.png` |

In the arcs check of that sign-off run, the 14 failed items on ebufn_4 Z are
those whose index sign-off places as the external load. The two items on Z that
passed are the enable fall items at 155.9 fF, where one pin capacitance more is
within 5 %. The worst case of the other cells, fa_1 B to SUM rise_transition
(negative_unate), lies at a grid point of 23.05 ps and 2.345 fF and compares the
table with sign-off's slowest side state. At the same point sign-off's B to SUM
cell_rise was 350.1 ps against the table's 356.1 ps. A stand-alone run of that
edge from DC gave 356.1 ps with maximum steps of 3.1, 1 and 0.1 ps alike, so the
1.7 % lies in how the two start the edge and not in the step.

The load check's lines of ebufn_4 A to Z at the three drawn loads of the probe
that found the double count are given in the table below, from `python -m
ilex_ager.checks.load signoff/ilex.toml --at 0.02:0.0005 --at 0.5:0.005 --at
0.02:0.05` on the libraries of commit 1d373e7 (times in ps).

| Table | Slew, drawn load | OpenSTA | ngspice | Difference | Bound |
|---|---|---|---|---|---|
| cell_rise | 20 ps, 0.5 fF | 65.88 | 65.88 | 0.00 | 3.29 |
| cell_rise | 500 ps, 5 fF | 187.55 | 188.21 | −0.66 | 9.41 |
| cell_rise | 20 ps, 50 fF | 271.01 | 271.63 | −0.62 | 13.58 |
| cell_fall | 20 ps, 0.5 fF | 98.97 | 98.95 | 0.02 | 4.95 |
| cell_fall | 500 ps, 5 fF | 310.89 | 311.85 | −0.96 | 15.59 |
| cell_fall | 20 ps, 50 fF | 186.76 | 187.76 | −1.00 | 9.39 |
| rise_transition | 20 ps, 0.5 fF | 21.88 | 21.86 | 0.02 | 2.00 |
| rise_transition | 500 ps, 5 fF | 52.58 | 52.36 | 0.22 | 2.62 |
| rise_transition | 20 ps, 50 fF | 288.36 | 288.43 | −0.06 | 14.42 |
| fall_transition | 20 ps, 0.5 fF | 18.50 | 18.46 | 0.04 | 2.00 |
| fall_transition | 500 ps, 5 fF | 37.73 | 37.83 | −0.10 | 2.00 |
| fall_transition | 20 ps, 50 fF | 103.57 | 102.97 | 0.60 | 5.15 |

The kit median of ebufn_4 alone per arc class is given in the table below, from
`python -m ilex_ager.report.histograms` with `--cell sky130_fd_sc_hd__ebufn_4` on
the reference CSV of the sign-off run on the libraries of commit 1d373e7. Its
histograms are `doc/figures/kit_error.tt_1v80_25C.sky130_fd_sc_hd__ebufn_4.*.png`.
The medians of the libraries before the three-state load rule are kept in section
2 of the history of measured figures.

| Arc class | Median error | Points |
|---|---|---|
| cell_rise | 24.14 % | 230 |
| cell_fall | 11.70 % | 230 |
| rise_transition | 26.34 % | 230 |
| fall_transition | 24.06 % | 230 |
| all four | 22.24 % | 920 |

The ebufn_4 tables lie below the kit's at every point of the histograms. The
kit's A to Z rise at 10 ps and its smallest index of 5.7039 fF is 93.12 ps with a
rise_transition of 39.29 ps. In the committed library the same index is 0.48 fF
below the first, and the first index (0.5 fF external) gives 62.19 ps. For the
same edge the plain netlist with 5.7039 fF placed as the external load also stays
below the kit's value (section 2 of the history of measured figures). The kit's
netlist with parasitics is not in the PDK, so whether the kit's index holds more
capacitance at Z than the plain netlist has was not measured. The library's median
stays inside the specification's 25 %.

The points of each table whose delay and transition came from different side
states are counted in the table below, from `manifest.toml` of the `make
libraries JOBS=2` run on commit d431d30 in the first table of this section.

| Table | Sense | Side states | Points | Rise split | Fall split |
|---|---|---|---|---|---|
| clkinv_8 A to Y | negative_unate | 1 | 169 | 0 | 0 |
| a21oi_2 A1 to Y | negative_unate | 1 | 143 | 0 | 0 |
| a21oi_2 A2 to Y | negative_unate | 1 | 143 | 0 | 0 |
| a21oi_2 B1 to Y | negative_unate | 3 | 169 | 0 | 0 |
| mux2i_1 A0 to Y | negative_unate | 2 | 143 | 143 | 143 |
| mux2i_1 A1 to Y | negative_unate | 2 | 143 | 143 | 143 |
| mux2i_1 S to Y | positive_unate | 1 | 130 | 0 | 0 |
| mux2i_1 S to Y | negative_unate | 1 | 130 | 0 | 0 |
| o2bb2ai_1 A1_N to Y | positive_unate | 3 | 90 | 0 | 3 |
| o2bb2ai_1 A2_N to Y | positive_unate | 3 | 90 | 0 | 0 |
| o2bb2ai_1 B1 to Y | negative_unate | 3 | 130 | 130 | 48 |
| o2bb2ai_1 B2 to Y | negative_unate | 3 | 169 | 169 | 61 |
| fa_1 A to COUT | positive_unate | 2 | 90 | 42 | 14 |
| fa_1 B to COUT | positive_unate | 2 | 90 | 67 | 43 |
| fa_1 CIN to COUT | positive_unate | 2 | 120 | 93 | 91 |
| fa_1 A to SUM | positive_unate | 2 | 90 | 0 | 0 |
| fa_1 A to SUM | negative_unate | 2 | 90 | 18 | 65 |
| fa_1 B to SUM | positive_unate | 2 | 90 | 0 | 0 |
| fa_1 B to SUM | negative_unate | 2 | 90 | 27 | 53 |
| fa_1 CIN to SUM | positive_unate | 2 | 90 | 11 | 0 |
| fa_1 CIN to SUM | negative_unate | 2 | 90 | 90 | 0 |
| ebufn_4 A to Z | positive_unate | 1 | 100 | 0 | 0 |
| ebufn_4 TE_B to Z, three_state_enable | negative_unate | 2 (one a table) | 130 | 0 | 0 |
| nand2_1 A to Y | negative_unate | 1 | 169 | 0 | 0 |
| nand2_1 B to Y | negative_unate | 1 | 169 | 0 | 0 |

The grid search, `make grids JOBS=7` on the decks of commit ba645c7 and for
ebufn_4 the search on the code of commit 1d373e7, simulated every edge midpoint
and cell centre of each final grid. Its worst errors between points are given in
the table below, as they stand in `src/ilex_ager/grids/tt_1v80_25C.toml`. The
TE_B table of ebufn_4 holds its enable and disable tables on one grid. Half the
bound (2.5 % or 1 ps) is the target of the search, and three tables stay above it
within the plan's two rounds and six added points per axis. All three are inside
the whole bound and listed on the pending list.

| Table | Grid | Worst error | Share of half the bound |
|---|---|---|---|
| clkinv_8 A to Y | 13 x 13 | 1.86 ps (3.5 %) | 1.39 |
| a21oi_2 A1 to Y | 11 x 13 | 1.39 ps (2.2 %) | 0.88 |
| a21oi_2 A2 to Y | 11 x 13 | 1.52 ps (2.1 %) | 0.82 |
| a21oi_2 B1 to Y | 13 x 13 | 1.17 ps (5.1 %) | 1.17 |
| mux2i_1 A0 to Y | 11 x 13 | 1.50 ps (1.9 %) | 0.78 |
| mux2i_1 A1 to Y | 11 x 13 | 1.50 ps (1.9 %) | 0.78 |
| mux2i_1 S to Y | 10 x 13 | 1.06 ps (2.0 %) | 0.82 |
| o2bb2ai_1 A1_N to Y | 9 x 10 | 1.79 ps (1.9 %) | 0.76 |
| o2bb2ai_1 A2_N to Y | 9 x 10 | 1.82 ps (2.0 %) | 0.80 |
| o2bb2ai_1 B1 to Y | 10 x 13 | 1.05 ps (2.1 %) | 0.82 |
| o2bb2ai_1 B2 to Y | 13 x 13 | 0.77 ps (1.7 %) | 0.69 |
| fa_1 A to COUT | 9 x 10 | 0.61 ps (1.8 %) | 0.61 |
| fa_1 B to COUT | 9 x 10 | 2.46 ps (2.0 %) | 0.81 |
| fa_1 CIN to COUT | 10 x 12 | 3.25 ps (2.1 %) | 0.84 |
| fa_1 A to SUM | 9 x 10 | 2.40 ps (1.2 %) | 0.49 |
| fa_1 B to SUM | 9 x 10 | 1.92 ps (1.4 %) | 0.54 |
| fa_1 CIN to SUM | 9 x 10 | 0.84 ps (2.1 %) | 0.84 |
| ebufn_4 A to Z | 10 x 10 | 2.28 ps (1.7 %) | 0.68 |
| ebufn_4 TE_B to Z | 10 x 13 | 1.15 ps (2.5 %) | 0.98 |
| nand2_1 A to Y | 13 x 13 | 1.16 ps (2.9 %) | 1.16 |
| nand2_1 B to Y | 13 x 13 | 1.16 ps (2.2 %) | 0.87 |

Sign-off compares one point between grid points of each table, so the search above
covers far more points than its arcs check.

## 7 Ageing

The threshold shift of a pMOS is the sum of four trap types of the NBTI study
("On the understanding of PMOS NBTI degradation in advance nodes", Sections IV and
V), evaluated for each device and reported for each type. Types B1, B2 and C follow
A·t^n·e^(ΓEox)·e^(−Ea/kT), with t in seconds and Eox the stress |Vgs| divided by the
`toxe` of the device's model bin in the kit (4.23 nm in every bin of
pfet_01v8_hvt). Type A is the two-state NMP occupancy of oxide traps, averaged
over a Gaussian trap level and a Gaussian relaxation energy by Gauss–Hermite
quadrature of order 16 in each, and it saturates early: from 10^4 s to 10^8 s it grows by
less than 1 % (`test_type_a_saturates_early`). Below
duty 1, types A, B1 and B2 are evaluated at the stress time d·t and multiplied by
the survival exp(−((1−d)·P/τ)^β) of one relaxation phase of the period P. Type C is
evaluated at d·t without recovery. The shift is exactly zero at duty 0, and the
survival is exactly 1 at duty 1.

The kits carry no ageing data, so every parameter of `models/nbti.toml` is an
assumption except the Type-C time exponent of 0.17, which the study gives in Fig. 4
and its abstract (the text of Section IV-A gives 0.16). The study's devices are
7 nm high-k metal-gate FinFETs. The sky130 1.8 V devices have a single silicon-oxide
gate dielectric and no high-k layer, so the Type-B terms are assumptions carried
because the specification names the trap types. The assumed values are given in
the table below, chosen so that ten years of DC stress at 125 °C and |Vgs| = 1.8 V
on pfet_01v8_hvt give a sum between 20 and 80 mV with B2 the largest term and
Type A saturated at a few millivolts, as the study reports for its devices.

| Type | Parameter | Value |
|---|---|---|
| A | amplitude, trap level (mean, sigma), relaxation energy (mean, sigma) | 3.0 mV, −0.1 and 0.1 eV, 4.0 and 0.4 eV |
| A | trap depth, attempt frequency | 0.5 nm, 1e13 1/s |
| B1 | A, n, Γ, Ea | 0.05 mV, 0.2, 0.6 cm/MV, 0.1 eV |
| B2 | A, n, Γ, Ea | 0.18 mV, 0.25, 0.6 cm/MV, 0.08 eV |
| C | A, n, Γ, Ea | 0.394 mV, 0.17, 0.5 cm/MV, 0.1 eV |
| recovery | τ, β, period | 0.01 s, 0.3, 0.001 s |

The four terms at that condition and at the CI's duty of 0.5 are given in the table
below, from `ilex-ager vth --device sky130_fd_pr__pfet_01v8_hvt --temp 125 --model
models/nbti.toml --years 10 --duty 1` (and `--duty 0.5`) on commit c48b62e. Each
sum was injected through the gate source and came back within 0.11 µV (bound 1 mV).

| Duty | A (mV) | B1 (mV) | B2 (mV) | C (mV) | Sum (mV) |
|---|---|---|---|---|---|
| 1 | 2.9868 | 1.7451 | 29.9396 | 4.9955 | 39.6670 |
| 0.5 | 1.9880 | 1.0112 | 16.7568 | 4.4402 | 24.1961 |

A pMOS is under stress in an input vector when its |Vgs|, from the inner gate to
the higher of its two diffusions, is above its constant-current |Vth| at
100 nA × W/L for its own model, W and L at the stress temperature. That current
marks inversion, whereas the 1 µA × W/L figure that `vth` reports lies in strong
inversion and would leave little margin at the lower supplies. One ngspice session
at the stress temperature sweeps a shared gate over every pMOS size of the cells,
and one deck per cell runs a DC operating point in every input vector. A disabled
three-state output is held at VDD through the 3 MΩ pull of the disable deck, the
pessimistic bus level (the output-stage pMOS of ebufn_4 then see 1.80 V, against
0.32 V with the bus held low), and the report says so. The stress |Vgs| of a device
is the mean over its stressing vectors, and a device that no vector stresses, or
whose duty is 0, has no shift.

The stress criterion has wide margins on the seven cells, as given in the table
below, from `ilex_ager.aging.stress.analyse` of the seven cells at 125 °C on commit
c48b62e. Every pMOS is stressed in at least one vector and unstressed in at least
one in both runs. At tt, the 352 device states lie at 1.79994 to 1.80001 V (159),
at 40 µV or below (180) and at 0.3186 to 0.3531 V (13), and none in between.

| Section, supply | \|Vth\| at 100 nA × W/L (W 1, 0.94, 0.42 µm) | Least margin, stressed | Least margin, unstressed |
|---|---|---|---|
| tt, 1.8 V | 0.6990, 0.6958, 0.6975 V | 1.101 V (ebufn_4 X18) | 0.344 V (fa_1 X19 at 0.3531 V) |
| ss, 1.28 V | 0.7809, 0.7789, 0.8224 V | 0.458 V (fa_1 X19) | 0.466 V (fa_1 X10 at 0.3563 V) |

`age DIR --netlists-only` writes each listed cell's aged netlist, whose
`dvth_<device>` parameters default to the shifts, so a tool that includes it as it
is simulates the aged cell, together with `aging.csv` and `aging_report.md`, one
row per pMOS with its gate net, stress duty, stress |Vgs| and the A, B1, B2 and C
terms and sum in mV. On the committed fresh netlists at ten years, 125 °C and duty
0.5 (the CI's run), every one of the 54 pMOS of the seven cells has a stressing
vector at 1.800 V and a shift of 24.1961 mV, and the stress analysis took 66.3
CPU-s of ngspice (`ilex-ager age build/tt_1v80_25C --model models/nbti.toml --years 10
--temp 125 --duty 0.5 -o build/tt_1v80_25C_aged --netlists-only --jobs 4` on the code of
commit f24cecc).
The re-characterisation of the aged corner with these netlists is step 4b, and it
stands on the pending list.
