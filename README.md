# Distem

Timing-error-detecting standard cells for SKY130 at a 0.5 V supply, made by a
Python sizing-and-layout loop: a width vector goes to a generator (jinja2
templates) that writes a Magic Tcl script; Magic draws it; the loop checks
DRC (Magic full style and the kit's KLayout deck), LVS (netgen against the
xschem schematic), extracts, measures with ngspice and writes Liberty and LEF.
Rows abut `sky130_fd_sc_hd` (2.72 um rows, 0.46 um site, 0.48 um met1 rails,
pins on li1, the kit's tap cells). Devices: `nfet_01v8_lvt`, `pfet_01v8`.

## Two commands on a fresh machine

```
make        # creates .venv, installs, rebuilds and signs off every registered cell
            # at every corner, writes lib/ and each cell's report (beside its kit
            # peer), runs the OpenROAD block and the generator's proofs, writes
            # KNOWN_GAPS.md, prints the summary table
make test   # sets up what it needs, then runs pytest over everything (what .ci/run calls)
```

Both need the process kit in `$PDK_ROOT/sky130A`, OpenROAD-flow-scripts in
`$FLOW_HOME`, and Magic, netgen, xschem, ngspice, KLayout, OpenSTA, Yosys and
Icarus Verilog on `PATH`. Without the kit the tests stop at once with `nokit`
and fail.

## Shape

| where | what |
|---|---|
| `cells/<key>/` | one cell, all data: `cell.toml` (name, pins, function; `kind` and `clock` for a sequential cell), `point.toml` (the committed width vector and the bounds the sizing loop may move each key in), `placement.toml` (the column plan), the xschem schematic and symbol (the LVS reference), the Verilog model, `report.md` |
| `distem/` | one module a stage: `tech` (rules), `layout/` (the row generator, below) + `generate` + `templates/cell.tcl.j2` (Magic Tcl), `draw`, `compose`, `drc_magic` + `templates/drc.tcl.j2`, `klayout_drc`, `schematic`, `lvs`, `bench`, `seqbench`, `characterize`, `liberty/` (one module a job: `write`, `read`, `compare`, `offgrid`, `sta`, `shape` (every table monotone and smooth), and `verify`, the Liberty re-measured by a bench of its own), `lef`, `lef_check`, `kit_xor`, `verilog`, `block`, `block_spec`, `drills`, `proofs`, `check`, `spec` (the specification read and checked), `gaps` (the list computed), `release`, `throughput` / `genbench` / `cibench` (benchmarks), `cli` |
| `distem/corners.toml` | corners as data (`tt_025C_0v50`, `ss_025C_0v50`, `ff_025C_0v50`) |
| `lib/` | committed views: LEF per cell, Liberty per corner, Verilog |
| `flow/distem_block/` | the OpenROAD block: every registered cell between hd flops (`distem block` refuses a block Verilog that leaves one out); `spec.toml` says what it is timed with (clock, I/O delays, derates, design limits, the RC corner of each Liberty corner), and `distem.block_spec` holds `constraint.sdc`, `config.mk`, the routed SDC and the STA script to it |
| `spec/library.toml` | the specification as data: the fourteen cells, the corners, every figure target, the use cases' acceptances and the fault drills, each entry citing its section of the specification (`distem.spec` refuses an entry without one, an unknown key, a target without its unit) |
| `reports/` | benchmark reports (wall times vary from run to run, so the list reads them from here): `throughput.md` (a cell's sign-off and characterisation on 2 cores), `generator.md` (the row generator's time of one point), `ci.md` (`.ci/run` on 2 cores) |
| `build/` | run folders (never committed); `build/release/distem-<version>/` from `distem release` |
| `KNOWN_GAPS.md` | the one list of what the specification asks for and is not yet built or met, computed by `distem gaps`; CI prints it and fails when the committed file is not the computed list |

## What is not built yet

`KNOWN_GAPS.md` is the list: CI prints it before anything else. It is not
written by hand. `distem gaps` reads `spec/library.toml` (what the library
must be) and what the project holds and measured: the cell registry, `lib/`,
each cell's committed report (whose steps, verdicts and kit ratios a fresh
sign-off reproduces in CI), the row generator's proofs, the block's spec and
report (`flow/distem_block/report.md`, checked against a fresh run), the
benchmark reports and the drills implemented. It writes a row for each entry
not met: a cell not registered or with a failing step (its figure targets
then wait on it), a figure past its target (area in sites or against the kit
peer, delay and energy against the kit peer, lowest working supply, window,
times), a use case not built (the detection-window test, the sizing loop's
Pareto set, the 8-bit adder block), a drill whose cell or code does not
exist. A check over several corners or cells makes one row per item that
fails. A row leaves only when what it reads meets its entry; the committed
file must equal the computed one (`tests/test_gaps.py`), so a row can be
neither dropped by hand nor left stale. Entries of a later release (scan and
reset variants, the supply ladder, -40 C) are listed below the table and not
counted.

```
distem gaps            # print the list
distem gaps --write    # write KNOWN_GAPS.md (make does)
distem release         # build/release/distem-<version>/: LEF, Liberty per corner, Verilog,
                       # GDS and SPICE built from source, distem.mk for a flow's config.mk;
                       # refused while the list holds a row, saying how many
```

Today the library holds three of its fourteen cells (inv_2, error4_1,
dff_1); the list says what else is missing.

## Cells

| cell | function | width | kit peer (same width) | report |
|---|---|---|---|---|
| `distem__inv_2` | Y = !A | 3 sites | `sky130_fd_sc_hd__inv_2` | `cells/inv_2/report.md` |
| `distem__error4_1` | X = A \| B \| C \| D, the error merge | 6 sites | `sky130_fd_sc_hd__or4_1` | `cells/error4_1/report.md` |
| `distem__dff_1` | Q takes D at each rising CLK edge (the plain flop) | 20 sites | `sky130_fd_sc_hd__dfxtp_1` (16 sites) | `cells/dff_1/report.md` |

Each is signed off at every corner of `distem/corners.toml` and sits in the
block.

## Flops

A flop's `cell.toml` says `kind = "flop"`, its `clock` and its Liberty `[ff]`
group (state, clocked_on, next_state); its output's function names the state.
Its sign-off has steps of its own where a gate's would not fit:

- `characterize.<corner>` (`distem.seqchar`): one probe process (pin
  capacitance, Q's own slews, which size indices and windows; the driver's
  edge shapes are the gates', measured once)
  and three processes of `.control` runs: clk-to-Q, Q's transition and
  energies over 5 CLK slews x 6 Q loads (one six-period run a point: Q rises,
  falls and stays at each value, D moves in both clock phases both ways), the
  setup and hold tables (3 CLK slews x 4 D slews, both D edges) and the pulse
  widths as bisections of 10 steps inside the process, and the leakage of every
  (CLK, D, Q) state held 20 ms with gmin lowered. One criterion for every
  constraint and pulse width: Q crosses 50 % within 1.1 x its nominal
  clk-to-Q and is within 10 % of its rail at the end of the cycle. The Liberty
  has the `ff` group, `clock : true`, `rising_edge` arcs, `setup_rising` /
  `hold_rising` tables, `min_pulse_width_high/low`, CLK's and D's own
  internal power (D's with CLK low and high) and Q's net of CLK's.
- `sim.<corner>` (`distem.seqfunc`): the extracted flop captures a D sequence
  (held and toggled values) and every Q sample equals the Verilog model's under
  Icarus on the same edges.
- `liberty.verify.<corner>`, `liberty.offgrid.<corner>`, `liberty.order`
  (`distem.liberty.verify_seq`): a bench of its own drives CLK and D through
  our extracted inv_2 and re-measures every entry type; setup, hold and pulse
  widths by pass and fail runs a margin either side of the table; the
  clk-to-Q, transition and power runs and the constraint runs visit every
  row and column of every table checked (the step refuses a record that
  does not).
- `sta.path` (`distem.sta_path`): OpenSTA times a flop-to-flop path through the
  cell; its clk-to-Q, setup and hold equal the tables.
- `seqreport.<corner>`, `report.liberty.<corner>`, `seqvmin.<corner>`: the
  report's bench beside the kit peer (extracted with parasitic C), every
  figure of it against the Liberty, and the lowest supply at which the flop
  still captures a D sequence (10 mV steps, the period scaled with the supply,
  our inv_2 as drivers on the same supply), judged against the cell's
  `vmin` targets in `spec/library.toml`.

## The row generator (`distem/layout/`)

Every cell is drawn by one generator from data; no cell has code of its own.

- `netlist`: the transistors of the cell's xschem LVS netlist (device, drain,
  gate, source, bulk, W, L, m), sizes taken from the `.subckt` defaults that
  `distem.schematic` sets from the point: the layout draws what LVS compares.
- `placement`: `placement.toml` lists one entry a gate column for the n row
  and the p row (`NAME` one finger, `NAME*` every finger, `-` none, `|` a
  forced break, `+` one li1 track of room for the router before a column). Each finger is turned so that neighbours share diffusion on
  a common net; a shared node with no other connection stays uncontacted; a
  column whose n and p gates carry one net gets one poly strip, else the poly
  is cut and each half contacted (the middle band must then hold two stacked
  poly contacts: `rules.CUT_BAND`). Widths beyond the row's band, or too
  narrow for a contact, are refused naming the point key.
- `routing`: a maze router on poly, li1 and met1 over a grid of the cell's
  columns and the sky130hd li1 tracks, with negotiated congestion
  (PathFinder): what the placement drew is a hard obstruction (a blocking map
  of the spacing rules, looked up by every move), other nets' routed shapes
  are priced, and the nets in conflict are routed again, dearer each pass,
  until none is (a bounded number of passes). Each port ends on a point of
  the hd li1 track grid with room for the block router's mcon. A cell that
  cannot be routed is refused, naming the nets.
- `geometry`: rectangles in nm, the spacing/notch check, the connectivity
  check (every net one piece, no piece with two nets) and the li1/met1
  minimum areas; `build` refuses to draw any layout that fails one of them.
- `frame` (rails, wells, implant and npc stripes, hvtp strips) and
  `template` (the one `cell.tcl.j2`). Every number comes from `distem.tech`.

Adding a cell: a folder under `cells/` with the files above. The generator's
proofs on flop-class topologies are test cases in `tests/cases/cells/`
(a latch and a master-slave flop): `distem proofs` draws and signs them off
and writes `tests/cases/cells/report.md`.

## What is signed off is what ships

Every layout check reads the cell's GDS (`build/<key>/<name>.gds`, the file
the block merges through `ADDITIONAL_GDS`), never the Magic view it was
drawn from. `distem.compose` builds the lone, tapped, array and mixed
layouts in KLayout from that GDS and the kit's hd GDS (the array meets the
cell with itself in every way a placer abuts it: mirrored at the left edge,
unmirrored, mirrored at the right edge); Magic `gds read`s each composed
file for its full-style DRC and the kit's KLayout deck reads the same file.
LVS and the extraction for simulation read the cell's GDS into a fresh
Magic; its pin labels come back as ports and the extracted top cell must
carry exactly the cell's pins. The kit-copy XOR and the LEF pin check read
the same GDS. The drill `lost_contact_gds` deletes one poly contact's cuts
from a copy of that GDS in KLayout; the cell's own LVS must fail on it.

## One cell's checks alone

```
.venv/bin/distem check error4_1       # every per-cell step, one line each, non-zero exit on a FAIL
.venv/bin/distem drills error4_1      # every fault drill on it
.venv/bin/python -m pytest tests -k error4_1   # the test suite's cases of that cell
```

The first run of a new cell fails the steps that compare with `lib/` (LEF,
Liberty, specify) until `distem views` has written its views; run `distem
check`, `distem views`, `distem check` again.

## Where the time goes

- `distem check` ends with a table of every step's wall time, ngspice
  processes and transient and other analyses, and each phase's wall time
  (the steps of a phase share the cores); the same is in
  `build/<key>/check.json` (`timings`). `make test` prints that table for
  every cell of its sign-off run, and pytest's 25 slowest tests.
- Work done once: the driver's edge shapes (`characterize.driver_shapes`)
  are kept under `build/cache/` by `distem.reuse`, keyed by the deck's whole
  text with each included file replaced by its content's hash (corner,
  supply, temperature, model section, netlist and bench all change the key);
  the driver cell is drawn and extracted once while its sources and the code
  that draws it are unchanged (`check.driver_key`).
- Numerics: a gate's table points are each a transient of one instance in one
  ngspice process an arc (`alter` between runs), the step bounded at a
  hundredth of the window and the edges resolved by truncation error
  (`spice.TRTOL`, 0.2); the gate bench and the Liberty's own bench run the
  same way. Flops keep ngspice's default truncation error: their runs are
  bounded by breakpoints and a tighter one made them slower.
- `make throughput` times the whole sign-off of each cell cold (a fresh
  process and build folder, cores 0 and 1, three runs) and writes the medians
  beside each cell's target (`signoff_s` in `spec/library.toml`) to
  `reports/throughput.md`; `make throughput-generator` the row generator's
  time of one point (`reports/generator.md`), `make throughput-ci` three
  `.ci/run` on 2 cores each, side by side (`reports/ci.md`).

## Test order

`make test` runs the tests in the users' order (tests/conftest.py): the
central cells first (inv_2, error4_1, then dsff_1, tdff_1, cnry_1 as they
land), each cell's tests together; then the routed block; then the
sequential cells with their Liberty arcs and the generator's flop and latch
proofs; then the rest. The first failure printed is the first thing to read.

## Benches

Every bench applies each input combination and each single-input transition
from it (an Eulerian walk of the input cube: 65 vectors for four inputs), so
every input rises and falls with each state of the others, the all-zero side
included; the outputs are compared with Icarus running the cell's Verilog
model. Input edges are the library's own: the driver cell's measured output
edges (as the Liberty tables are characterised with), scaled to the cell's own
output transition; a linear ramp of the same 20-80 % slew gives a delay about
20 % shorter at 0.5 V. Reports set each cell beside its kit peer (`kit_peer`
in cell.toml) through the same bench at every corner, the kit cell's layout
extracted by Magic with parasitic C, as ours are. The report prints per arc
tpd, energy per transition, leakage (gmin lowered to 1e-15 S) and each input's
capacitance; every one of those figures is compared with the committed
Liberty at the bench's own input slew and load (sign-off step
`report.liberty.<corner>`; the load is 2 fF plus the fanout's charge over the
output's 20-80 % swing): tpd within 5 % (measured 2.6 %; tight enough to tell
inv_2's rise from its fall at ss, 9 % apart), energy 5 %, capacitance 10 %,
leakage 5 %.

## Truth of the views

- **Every Liberty entry type re-measured** (`distem/liberty/verify.py`, sign-off
  step `liberty.verify.<corner>`): a bench of its own, not the
  characteriser's, drives each related pin through two of our extracted
  `distem__inv_2` (a capacitor sets the slew near a table index), holds the
  other inputs at a sensitising state found from the cell's function, and
  re-runs one ngspice process with `alter` between runs. Per arc the points
  `verify.points` derives from the tables' shape (`distem.liberty.coverage`:
  max(rows, columns) points along the anti-diagonal, from the smallest slew
  with the largest load to the largest slew with the smallest load, every row
  and every column at least once: 6 on a 5 x 6 table; the last slew row aimed
  3 % inside, since a slew beyond the table is refused), each pin edge its own
  run. The step refuses a record whose points leave a row or a column of a
  table it checks unsampled (`coverage` in its summary; the flop bench
  likewise). Checked: `cell_rise`/`cell_fall` at the output's own edge,
  `rise_`/`fall_transition`, `rise_`/`fall_power` each under the library's
  convention and their sum against the full cycle's VPWR energy (a run
  whose other edge falls beyond the table's slews is counted, not judged),
  `timing_sense`, pin `capacitance` (rise, fall, mean), `leakage_power` in
  every `when` state and `cell_leakage_power` at gmin 1e-15 S and again at
  1e-16 S, and `max_transition`/`max_capacitance` equal to the tables' largest
  index. Tolerances (`liberty.verify.TOL`, each with the largest deviation
  measured over both cells and three corners at every row and column):
  delay and slew 10 % (5.3 % and 5.1 %), energy per edge 5 % (2.7 %), energy
  sum 5 % (1.8 %), capacitance 10 % (0.4 %), leakage 5 % (2.0 %). The chain's
  fastest edge at the pin does not reach every table's first slew row: inv_2's
  row 0 (3.8 ns at tt, half its own fastest output slew) is aimed at but read
  with no weight (KNOWN_GAPS.md).
- **Input edges of the tables**: the driver's real edge captured under three
  loads (`characterize.SHAPE_LOADS`), each index slew taking the one whose
  own slew is nearest. With one lightly loaded edge time-scaled to every
  slew, a real driver at a slow slew into a small load differed from the
  tables by up to 9.3 % (inv_2 rise transition at ff); now 2.4 %.
- **Corners** (`liberty.order`): at every table point inside both corners'
  ranges ss is slower than tt and tt than ff; leakage orders between corners
  as their simulations do. The set of corners is pinned in
  `tests/test_corners.py`; each has its committed Liberty, bound to its name
  (library name, operating conditions, nominal PVT, voltage map, the model
  section its runs used: `liberty.verify.corner_binding`).
- **Tables are 5 slews x 6 loads**: a table written transposed is the wrong
  shape, which every reader refuses.
- **Every table judged whole** (`distem/liberty/shape.py`, sign-off step
  `liberty.shape.<corner>`): the benches re-measure a table at a few points and
  the regeneration repeats whatever the characteriser wrote, so every entry of
  every table of the cell's committed group is judged from the Liberty alone:
  monotone where the physics says so (delay rising with slew and load, the output
  slew with load and within 1 % with slew, setup falling with CLK slew and rising
  with D slew, hold the reverse; internal energy neither), and within a stated
  fraction of what its neighbours predict (delay 16 %, transition 12 %, energy
  25 % of the value; setup/hold 15 % of the table's span; worst in lib/ 7.9,
  5.4, 16.6 and 9.9 %). One entry doubled or halved anywhere fails, a constraint
  entry wherever it moves by more than the limit (`tests/test_libshape.py`).
  Each bench's `TOL` entry is pinned by a mutant just past it
  (`tests/test_tolerance_guards.py`): raising one fails a test.
- **No near copy of a kit cell** (`distem/kit_xor.py`, step `kit_xor`): every
  sky130_fd_sc_hd cell no wider and no taller than ours, at every site offset
  (and every 5 nm offset a column-area bound cannot rule out), under four
  orientations, compared over the kit cell's own footprint on diff, poly and
  met1 off the rails: XOR over union below 0.10 fails. A kit cell padded by a
  site, beside another, or with about 10 % added inside its footprint is
  caught (`tests/test_kit_xor.py`); 0.43 % of kit-against-kit windows fall
  below the limit, the kit reusing its own layouts.
- **Refusals of the row generator** (`distem/layout/refuse.py`): each kind of
  fault (short, open net, spacing, notch, minimum area, placement) is refused by
  its own check in its own words, and each raise has a planted case that only it
  catches (`tests/test_refusals.py`: with that raise removed, its case passes).
- **Every test asserts** (`tests/test_suite_asserts.py`): each test function
  holds an assert, a `pytest.raises`, or a call to a helper that does; a planted
  file under `tests/cases/suite/` is flagged for exactly its empty test.
- `tests/test_libverify.py` holds each tolerance's cases just inside and just
  outside on each side, and the mutants every committed Liberty must fail: a
  table times 2, rise and fall swapped, the unate sense flipped, the input
  slew written as the output slew, a transposed table, ps for ns, pW for nW,
  leakage `when` states swapped, capacitance halved, another corner's tables.

Other commands: `distem proofs`, `distem layout`, `distem views`, `distem
block`, `distem report`, `distem summary`, `distem throughput`, `distem gaps`,
`distem release`; the Makefile has `cells`, `views`, `block`, `drills`, `gaps`,
`release`, `throughput`, `throughput-generator`, `throughput-ci`.

## Models and simulation cost

Every deck takes its models from the kit's combined library, section by
corner, through a copy trimmed to the five devices the benches place
(distem.models.DEVICES: our cells' nfet_01v8_lvt and pfet_01v8, the kit hd
cells' nfet_01v8, pfet_01v8_hvt and special_nfet_01v8). It is generated under
build/models/ and named by a hash of every kit file the section reads, so a
changed kit file gives a new copy. One process loads it in about 0.1 s instead
of 5 s, with the same numbers (tests/test_models.py: a reference bench at every
corner, full against trimmed); a deck placing any other device fails, naming
it. `spice.counting()` counts the ngspice processes and transient analyses of
the code inside it; `make throughput` times each cell's whole sign-off on two
cores into reports/throughput.md.

Python packages are those of `pyproject.toml` (numpy, scipy, pytest, jinja2,
pinned); all were served by the registry as named.
