# ugdomaincross

Add-on standard cells for SKY130 that let a mixed-supply block on **sky130_fd_sc_hs** rows
cross out of a low-voltage domain (VDDL): level shifters, isolation cells and a VDDL tap
that abut the kit's 3.33 um hs rows. Library prefix `ugdc`; every view of a cell is
`cells/<cell>/ugdc__<cell>.<ext>` (layout source `.py`, hand-written `.cdl`, generated `.lef`
and `.v`); Liberty per corner in `lib/ugdc__<corner>.lib`.

## Use the library in your design (ORFS, sky130hs)
Build once: `make venv` and `make` in this checkout (`make` draws the GDS under `build/`,
which the flow merges; `make build` alone draws just the GDS and LEF; nothing else is
needed, and the fragment names any GDS still missing). Then, at the end of your design's
`config.mk`, after your own settings:

    export UGDC_ROOT = /path/to/this/checkout
    include $(UGDC_ROOT)/orfs/ugdc.mk

Instantiate our cells in your Verilog (synthesis never picks one: they are dont_use) and
run ORFS as usual. The fragment (`orfs/ugdc.mk`) adds our LEFs and GDS, the Liberty of one
characterized point, `UGDC_LIB_POINT` (a name of `lib/ugdc__<point>.lib`; default the
typical `tt_025C_1v80_lv1v20`; take the point for your block's VDDL by the rule under
"Which file for a block whose VDDL is X"), the kit's GDS layer map (the platform's `.lyt`
puts the routing on layers no sky130 deck reads), and hooks under `orfs/` that read no
design name:
- `floorplan.tcl`, `global_place.tcl`: the crossing cells and their VDDL-level nets (read
  from our Liberty) dont_touch, so neither the resizer nor port buffering puts a VPWR
  buffer on a net that swings to VDDL or removes a shifter as a buffer;
- `pdn.tcl`: your PDN script (or the platform's), with VDDL added: a met3 VDDL stripe
  along every row over the cells' met2 VDDL strap, met4 and met5 VDDL stripes between the
  grid's own, a met5 VDDL block pin; `vddl_vias.tcl` then drops one via per cell from
  strap to stripe before detailed routing (one met3 track per row is the cost);
- `cts.tcl`: a clock that enters at VDDL gets its tree after its clock shifter;
- `post_pdn.tcl`, `final.tcl`: the VDDL check, which stops the flow and names each
  instance whose VDDL pin no VDDL stripe or via reaches, and each VPWR cell that drives or
  loads a VDDL-swing net.

Where your config sets one of these hooks (PRE_FLOORPLAN_TCL, PDN_TCL, POST_PDN_TCL,
PRE_GLOBAL_PLACE_TCL, PRE_CTS_TCL, PRE_DETAIL_ROUTE_TCL, POST_FINAL_REPORT_TCL) before the
include line, yours still runs: the fragment keeps it as `UGDC_DESIGN_<VAR>` and sources
it before its own. A PDN script of your own that lays VDDL itself gets none added (both
blocks here do: `block/` by tap columns, `block/upf/` per domain). A design built without
the fragment can be checked afterwards: `ugdc check-vddl build/.../6_final.odb` prints one
line per problem and exits 1. Cells that a UPF inserts (the UPF route, see "UPF"): call
`ugdc_keep_crossing` (`orfs/ugdc.tcl`) in your FOOTPRINT_TCL, right after insertion, as
`block/upf/inserted.tcl` does. `tests/cases/orfs_user/` is a small design built this way
with nothing else in its config (`tests/test_orfs.py`).

Sign-off STA: `orfs/ugdc_sta.tcl` reads a routed block with the Liberty files the rule
picks, one corner per PVT of the sign-off set, named after it. In a fresh `sta` session
set `ugdc_vddl` to the block's {lowest highest} VDDL in volts, `ugdc_netlist` to its
Verilog (`6_final.v`) and `ugdc_top` to its top module, then `source orfs/ugdc_sta.tcl`
(optional: `ugdc_root`, `ugdc_hs_lib`). Slow and typical PVTs get the point at or below the
lowest VDDL, the fast PVT the point at or above the highest; it prints one line per corner
naming the file and links the design: read your SDC and SPEF, then `report_checks` (setup
at the ss corners, hold at the ff one; `$ugdc_corners` lists them). Where a chosen file
lacks a ugdc cell the netlist uses, it prints one line per cell and corner naming the
nearest point that has it, and where a PVT has no point on the rule's side, a line with
the points there are; then it exits 1 before reading any Liberty
(`tests/test_orfs_sta.py`). Prefer `sta`: OpenROAD's `link_design` wants every cell of
every file in every corner, used or not, and our files at the lower VDDL points leave some
cells out, so in OpenROAD a block links only where every chosen file has every cell (it
says so, one line a cell).

## Set-up, build, test (a fresh machine of this kind)

    make venv     # set-up: .venv from requirements.txt (pinned), the ugdc CLI installed in it
    make          # builds the library: GDS, netlists under build/; LEF, Verilog, Liberty,
                  # figures, datasheets, summary, the list of unmet figures
    make test     # every check (pytest), then prints the list of unmet figures

`make` also runs `make venv` itself; on a fresh machine `make venv` then `make` is all the
set-up, and `make test` passes after it as it does on a fresh clone (staleness keys hash
sources and settings, never generated bytes, which carry a simulation's last digits).
`make test` writes no tracked file. `.ci/run` installs the Debian packages the project
calls (make, git, util-linux for taskset, python3-venv) where they are missing, checks the
machine's kits and EDA tools with one line each, exports `PDK_ROOT`, and calls `make venv`
and `make test`; it passes with an empty HOME (nothing is read from it) and fails if the
run changed a tracked file. `make help` lists every target; each step skips work
whose inputs have not changed: ugdc compares file times as ORFS does per stage (a GDS
against its sources, drawn again only when one is newer, and written with a fixed time
stamp and left alone when its bytes are the same; netlists against the GDS, the CDL and
the extraction script; DRC and LVS reports against what they checked; characterization
jobs by the hash of what they read), so a second `make lvs` runs no tool, and a step
that fails leaves no output behind. `CELL=<name>` limits a per-cell step (build, drc,
lvs, extract, summary) to one cell; `make summary CELL=x` rewrites only x's row. LVS
audits the CDL first (a CDL with `L=` and no value, or no `.ENDS`, fails in one line
before netgen runs), prints netgen's property errors with both values, never prints a
match line under a mismatch, and names its report. Tools come from the machine (magic,
netgen, klayout, ngspice, openroad, sta, yosys, iverilog on PATH; `$PDK_ROOT/$PDK` =
sky130A; `$FLOW_HOME` = OpenROAD-flow-scripts); a missing tool or kit file is a one-line
error.

Limits are counts, never seconds: no check judges a time and no tool run has a time
limit (ngspice: its iteration limit per time point and smallest step; the router: its
iteration limit, `DETAILED_ROUTE_END_ITERATION`; the gate-level simulations: their cycle
counts; a hang is CI's to catch). Speed figures are benchmarks, whose misses are rows of
the unmet list: `make bench-ci` clones HEAD, runs `.ci/run` there on two cores with an
empty HOME and writes the time of each test file to `reports/ci-times.md`; of the last
`make char`: `reports/char-times.md`. The last benchmark, on 2 cores (`taskset -c 0,1 bash
.ci/run`, fresh clone): `make test` took 49 min (`.ci/run` adds the venv set-up); a test holds this
figure to the report. Seeds are fixed everywhere: the detailed router's (`OR_SEED` in
both block configs and in the user design's of tests/cases/orfs_user/, with the router's
iteration limit), the gate-level testbenches' `$random(seed)`, and `.option seed=N` for
any Monte Carlo deck (studies/mc.py; `set rndseed` does not repeat in ngspice 45). The
tests' gates and their controls just inside and just past each limit, and on garbled
input: `tests/README.md`.
`UGDC_JOBS=N` sets the characterization pool's size (default: the usable cores).

## Layout: why not the flexcell canvas
c4m-flexcell's `StdCellCanvas` *can* be bent to the hs row: with `cell_height=3.33`,
`cell_horplacement_grid=0.48`, `nmos_min_w=pmos_min_w=0.42`, `well_edge_height=1.3` and
0.48 um rails it builds and lays out its `inv_x1` (the "Not enough height" error comes with
the default minimum widths). But the canvas has one nwell tied to the VPWR rail and no
second supply: the cells need a met2 VDDL strap, VDDL gate contacts stacked under vias,
hvt implant on single gates of a shared strip and implant patches, none of which the
canvas can express (the first ls_lh_1 also needed a VDDL nwell island; no cell does now). So the cells are drawn with a small
canvas of our own on **gdstk** (`ugdc/canvas.py`), keeping PDKMaster's technology data:
every GDS layer number and design rule the generator uses is read from c4m-pdk-sky130
(`ugdc/tech.py`); the few it lacks (npc enclosure, hvtp enclosure) are stated with their
DRM rule. A cell is a short Python description on that canvas (`cells/<cell>/ugdc__<cell>.py`).

Every transistor is drawn by one `Canvas.strip()`: gates are `(net, l[, w][, kind])`,
terminals a net, `(net, length, left|right|mid)`, `None` or a length; a strip stands on a
y or hangs from a top y; width steps go 0.25 um (poly.7) from the wider gate, or just
clear of a contact. Drawing functions reject parameters they cannot draw, and
`Canvas.finish()` rejects any shape outside the cell boundary (except on the row's own
rails, wells and implant bands) before any GDS or LEF is written. An error in a cell
source (syntax, an exception at import or in `draw`, a bad `SITES`, a rejected
parameter, a shape outside the boundary) prints `ugdc: error:
cells/<cell>/ugdc__<cell>.py:LINE: message` and exits 2; `ugdc build` draws every named
cell before writing anything (`tests/test_cell_errors.py`).

## The row template (one table)
`template/sky130hs.yaml` holds every row number: site 0.48 x 3.33 um, met1 pitch 0.37
(9 tracks), met1 and li1 rails, nwell rows and overhang, nsdm/psdm bands, each with the kit
file it came from; besides the kit's numbers, our floorplan rows (nfet_bottom, nfet_top,
gate_contacts, pfet_bottom, low_contacts, top_contacts; met1 track k from the pitch) and
the kit's boundary (prBoundary 236/0) and tap (tap:drawing 65/44) layers, which
c4m-pdk-sky130 maps otherwise. The generator reads only this table and the rules. `tests/test_template.py` re-reads
the kit's tech LEF, cell LEF and GDS and fails on any disagreement (with negative controls
that plant wrong values), and checks every generated cell's boundary, rails, wells, implant
bands and strap against the table, the floorplan rows against the design rules, and
both layers against the kit's tap cell.

## VDDL
VDDL is never on the shared rails. It runs on a **met2 strap centred on the row**
(y = 1.665 um, 0.28 um wide, full cell width): centred so an MX-flipped row puts it in the
same place, shared by every domain-crossing cell so they connect by abutment and pdngen
can drop VDDL stripes onto it. `tap_vddl` (2 sites) ties substrate to VGND and nwell to
VPWR like the kit tap and carries the strap.

## Cells
`cells/INDEX.md` (written by `make datasheets`) lists every cell with its figures and
links to its one-page datasheet; `reports/summary.md` has each cell's DRC/LVS/audit
verdicts and the kit ratios; `reports/unmet.md` every stated goal not yet met. No figure
is typed into this README or a cell's docstring (`tests/test_no_typed_figures.py`): the
numbers live in those generated files.

| cell | what |
|---|---|
| ls_lh_1/2/4/8 | low-to-high shifters, X = A (A swings to VDDL); drives like hs buf_1/2/4/8 |
| ls_lh_en_1/2/4 | enabled low-to-high shifters, X = A & !SLEEP (SLEEP on VPWR); SLEEP=1 holds X=0 whatever A does, VDDL off included; marked as level shifters and isolation cells (enable level shifters for UPF) |
| ls_hl_1/2/4 | high-to-low shifters, X = A, output swing 0..VDDL; drives like hs buf_1/2/4 |
| lsclk_lh_2/4/8 | low-to-high clock shifters, X = A (A a clock pin, swings to VDDL); balanced edges |
| lsclk_hl_2/4 | high-to-low clock shifters, X = A (A a VPWR clock pin), output 0..VDDL; balanced edges |
| isoand_1/2/4 | isolation, clamp 0, active-low enable: X = A & SLEEP_B |
| isoandb_1/2/4 | isolation, clamp 0, active-high enable: X = A & !SLEEP |
| isoor_1/2/4 | isolation, clamp 1, active-high enable: X = A \| SLEEP |
| isoorb_1/2/4 | isolation, clamp 1, active-low enable: X = A \| !SLEEP_B |
| isoclk_2 | clock isolation, X = CLK & !SLEEP (held low); SLEEP may change only while CLK is low |
| tap_vddl | hs well tap carrying the VDDL strap |
| fill_vddl | 3-site filler (LEF CLASS CORE SPACER) carrying the strap, with a VDDL decoupling nfet |

Enable convention: an isolation enable is named for its active level, SLEEP (1 isolates)
or SLEEP_B (0 isolates). Every UPF isolation strategy has its cell, so OpenROAD never
adds an inverter: clamp 0 with SLEEP_B is isoand (the kit's inputiso0n), with SLEEP
isoandb (inputiso0p); clamp 1 with SLEEP is isoor (inputiso1p), with SLEEP_B isoorb
(inputiso1n); the "b" follows the kit's and2b/or2b (one inverted input). Isolation cells
live in the VPWR domain: they clamp VPWR-level nets whose driver may be off, and a
floating A draws only leakage while isolated (A's devices are in series with a device
the enable turns off). isoclk_2 is marked `is_clock_isolation_cell`, its CLK
`clock_isolation_cell_clock_pin`. Every cell with pins
is `dont_use : true` in our Liberty, so synthesis never maps logic onto one (it is
instantiated by hand or inserted from UPF; `tests/test_upf.py` runs Yosys/abc with the hs
AND/OR cells dont_use and finds no ugdc cell, and without our dont_use finds one). Shared
drawing code for families is in `ugdc/cellkit/`; a new drive is a parameter there.

ls_lh_1: MN1 (gate A) pulls OUTB low; the complement comes from MN2, gate at VDDL and
source at A, which pulls OUT low when A is low, so no pfet ever runs on VDDL's gate drive
(a VDDL inverter's pfet is what stops a shifter near 1 V at ss -40 C) and the cell needs
no VDDL nwell. The cross-coupled pfet_01v8_hvt loads are each in series with a pfet_01v8
gated by that side's input, which weakens a load exactly while its nfet fights it and
leaves no static path once settled. W/L per device are in the CDL. lsclk_lh_2/4 keep
that complement and put the hvt pull-up of OUTB in series with an hvt pfet gated by A;
a three-stage VPWR buffer evens the edges. lsclk_hl_2/4 keep ls_hl_1's circuit at clock
sizes: a small VPWR inverter makes AB, X's rise is MU (an nfet from VDDL gated by A), its
fall MN2 (gated by AB), and MP2 (VDDL pfets in the VPWR nwell) finishes the swing. The
clock shifters' missed targets, with their reasons, are in `reports/unmet.md` and on
their datasheets.

## Adding a cell
1. `cells/<cell>/ugdc__<cell>.py`, the module contract: `SITES` (width in sites),
   `PINS` ({pin: "INPUT"|"OUTPUT"}), `KIND` (level_shifter_lh, level_shifter_hl,
   isolation, tap, fill), `FUNCTION` ({output: Liberty expression}), `DOMAIN` ({pin:
   "VPWR"|"VDDL"}), and where they apply `ENABLE_PIN`, `CLAMP`, `CLOCK_PINS`,
   `TARGET_NOTES` ({target: reason}, for a missed target of
   char/targets.yaml), and `draw(cv)`, which calls the family's cellkit function with the
   cell's widths (a new drive of a family is a new set of parameters, not new code).
2. `cells/<cell>/ugdc__<cell>.cdl`: the hand-written schematic, ports in the order
   `.SUBCKT ugdc__<cell> <pins and supplies>`, devices `sky130_fd_pr__nfet_01v8`,
   `pfet_01v8`, `pfet_01v8_hvt` with W and L. Not derived from the layout.
3. `make build CELL=<cell>` (GDS, LEF), `make drc CELL=<cell>`, `make lvs CELL=<cell>`,
   `make extract CELL=<cell>`; then `make char` (every cell: a Liberty file holds them
   all; also writes the Verilog views), `make datasheets`, `make summary CELL=<cell>`.
4. Rows for it where they apply: `char/targets.yaml` (its targets), `char/kit.yaml`
   `nearest` (the kit cell it is compared with), and an instance in the block
   (`block/ugdc_block.v`, its testbench in ugdc.block) so "every library cell has an
   instance" holds.
`tests/test_adding_a_cell.py` follows steps 1-3 for a throw-away cell in a temporary
cells folder: it builds, passes both DRC decks and LVS, and extracts.

## Checks (`make test`)
- Magic `drc(full)` counted with `drc listall why`, and the kit deck `sky130A_mr.drc` with
  `feol`, `beol`, `offgrid` and an absolute report path, each on the cell between two
  `sky130_fd_sc_hs__tapvpwrvgnd_1` and on the abutment array: every pair of cell edges of the
  library once (each cell beside every cell, itself included, on both sides, MY and not),
  each cell between hs inv_1 and dfxtp_1, kit taps where the flow's tapcell puts them, every
  row also as its MX twin sharing VPWR; each layout in its own folder under build/drc/. The
  four planted faults (li.1, li.3, via.4a, via.2) one grid step past their rules are caught
  together and each alone; every cell gets one li1 spacing between its own shapes cut one
  grid step below li.3, caught per instance by li.3 alone in both decks. A result cut short
  or garbled, or a missing tool or kit, is an error.
- netgen LVS (kit `sky130A_setup.tcl`) of Magic's hierarchical extraction, ports in the
  CDL's order, against the hand-written CDL; edited copies of the CDL (swapped pair input,
  hvt load drawn as a plain pfet) must fail, the latter with the line
  `device class mismatch: layout ... vs schematic ...` parsed from netgen's summary table.
  netgen matches pins by name, so `ugdc.lvs` compares the two `.subckt` port orders itself
  (a block places a cell by position) and fails naming both. Device-less cells (the tap)
  are compared by their pin lists in order and zero devices, as netgen skips them. A
  netgen report without its verdict, or a netgen exit other than 0, is an error.
- Committed LEF equals the LEF regenerated from the GDS pin shapes; committed Verilog models
  equal the regenerated ones.
- No glitch entering or leaving isolation (`tests/test_glitch.py`): on the PEX netlist of
  every cell with an enable, in each input state whose output is the clamp value either
  way (isoclk_2: CLK low), the enable switches on and off with 20 ps edges at tt and ss,
  and the output must stay within 10 % of its rail; a negative control (CLK high) must
  see the output move.

Nothing built is committed (GDS, extraction, reports of the decks live in build/).

## Extraction and audit
`flow/magic_extract.tcl` (one Magic run per cell, kit magicrc, `make extract CELL=...`) writes
`build/<cell>/ugdc__<cell>.lvs.spice` (ports indexed in the CDL's `.subckt` order before any
flattening, `extract all`, `ext2spice lvs`; hierarchical) and `.pex.spice` (the cell renamed,
a flattened copy under the cell's own name, its ports re-indexed without `port makeall`,
`ext2sim labels on`, `extresist tolerance 10`, `extresist`, `ext2spice lvs`, `cthresh 0.01`,
`extresist on`), its parasitic capacitors then rewritten in one canonical order (Magic's
order changes between runs, and element order reaches a simulation's last digits). A Magic error, a missing port, a missing or empty netlist, or ports out of
the CDL's order fail the extraction with a reason, and no netlist is left behind.

`ugdc audit PATH...` (`ugdc.audit`) rejects zero or missing MOSFET w/l (any SI form), '#' or
unnamed ports and labelled nets (labels read from the cell's GDS), a hierarchical PEX netlist
and a flattened LVS netlist; bad input is a one-line error, exit 2. `ugdc.resistors` writes
`reports/resistors/<cell>.md`: every extracted resistor with its layer (found from the
`.res.ext` node positions and the GDS), squares, and squares x sheet resistance read from
`sky130A.tech`; report-only, '?' where the layer cannot be told.

Planted faults, each from a copy (`ugdc.damage`), on every cell (`tests/test_faults.py`,
`test_lvs.py`, `test_audit.py`, `test_lefcheck.py`, `test_drc.py`, `test_char.py`; the site
of each chosen by a fixed geometric rule, never by trying until a check fails): the only
contact of a node removed and an inner node cut (a slit as wide as the layer's spacing,
so the copy stays DRC-clean) fail LVS; two inputs swapped at their pin labels fail LVS;
two ports swapped in the CDL's or the extracted netlist's `.subckt` line fail LVS; one
device's W or L 1.1 of netgen's tolerance off (each side), every other device 0.9 off,
fails LVS naming that device alone; a `w=0u` device injected into every cell's LVS and
PEX netlist (audit names device and value); a LEF pin moved one grid step; an li1 spacing
cut below li.3; a Liberty delay halved. A cell where a fault has no site is a row of
tests/README.md's table "Faults without a site", which the tests read. On ls_lh_1 also:
true and complement inputs swapped in a copy of the layout source and OUT's li column
slit (LVS fails and the post-layout truth table is wrong), hvtp cut off one pull-up (LVS
names the device-class mismatch), a pin label dropped (extraction fails).

## Characterization (`make char`)
`char/corners.yaml` is the one table of conditions. The sign-off set is four PVTs, named
like the kit's hd Liberty (models section, temperature, VPWR), each at its VDDL points;
every (PVT, VDDL) point is one Liberty file, its second supply in the name, with the VDDL as
`_lv<volts>`: `lib/ugdc__<pvt>_lv<VDDL>.lib` (tt_025C_1v80, ss_n40C_1v60, ff_n40C_1v95 for
hold, and ss_100C_1v60, hot slow; `ls lib/` lists the points). Each PVT's lowest point is
its hs floor rounded up (`floor` in the table, read from `reports/minvddl.md`, see
"Minimum VDDL" below); the others are listed in the table and must lie above it. A cell
is in a file only at or above its own minimum at that PVT, so a low-to-high shifter is
missing from the lowest points (counted in the unmet list). Two points are *quoted* (`tt` = tt_025C_1v80 at VDDL
1.20, `ss` = ss_n40C_1v60 at 1.08): the datasheets, `reports/figures.json`, the kit
comparison and the minimum-VDDL sweep use them. **File names changed:** the former
`lib/ugdc__tt_025C_1v80.lib` and `lib/ugdc__ss_n40C_1v60.lib` are now
`lib/ugdc__tt_025C_1v80_lv1v20.lib` and `lib/ugdc__ss_n40C_1v60_lv1v08.lib` (same points).
5 x 5 NLDM index, thresholds 50 % / 20-80 %, the transition limit and the simulator's
settings: all in that table. (The kit's hd lpflow cells use 7 x 7 tables; at fourteen
points and 23 cells that would double the characterization and leave the 2-core budget,
so the tables stay 5 x 5, each output's measured `max_capacitance` stated beside them.)

**Which file for a block whose VDDL is X:** for setup, the characterized point of the
slow PVT at or below the block's lowest VDDL (a low-to-high shifter only gets slower as
VDDL falls, so the point below is the pessimistic one); for hold, the fast PVT's point at
or above its highest VDDL. No interpolation between files: between two points the delay
is not linear in VDDL (see any shifter's VDDL plot), and a bound from a measured point
is what sign-off needs. `tests/test_sta.py` reads three corners as OpenSTA corners
(`define_corners`, `read_liberty -corner`; setup at ss, hold at ff, `sta_corners` in the
table) and times every arc of every cell. The hs platform ships only a tt Liberty, so
each corner pairs ours with that one.

`ugdc char` runs one ngspice job per (corner, bench) in a pool of workers, one per usable
core (`os.sched_getaffinity`); **`UGDC_JOBS=N` sets the pool size**. A bench is one cell's
flattened PEX netlist with its own supplies, a PWL source per input and a load per output.

**Settled starts.** Every measured edge starts from a settled state: each transient
begins at the DC operating point of the edge's pre-edge input state (ngspice's own
initial point) and moves one input once (`stimulus.edges`: each arc's rising and falling
output, each input's own edges where no output depends on it), so no edge inherits the
history of an earlier one. Why: after A rises, a node of the low-to-high latch (OUT)
creeps towards its DC value for hundreds of nanoseconds at tt and for milliseconds at
ss -40 C; the former plan moved the inputs every 10 ns, so each edge found the cell
half-settled, and its tables were faster (optimistic for setup) and its energies short
of the supply current's tail. **What "settled" means** (`settle` in the table): an
edge's window lasts until every state node (a net inside the cell that drives a gate,
`netlist.state_nodes`) and every output is within 1 % of VPWR of its DC value in the
post-edge state and every supply current within 1 % of its DC value or within ngspice's
ABSTOL (1 pA), at probe times decades apart after the edge; the window is the first
probe time where all of that holds, checked in the job (an edge not settled by the last
probe is a named error). Each edge's own run ends a microsecond after it (a longer run would
make ngspice merge the fastest ramp's corners: it ties its smallest step and breakpoint
spacing to the largest step); the rest of a long window comes from a tail job that
runs each edge on for milliseconds beside a copy of the cell held in the post-edge
state, whose supply currents, under the same time steps, are taken off (over such a
window the leakage carries a thousand times the charge being measured). Internal energy
is the supply energy over the window less the settled (leakage) current's share, less on a rising output the load's C V^2; pin
capacitance the charge into the input over its window, less the same share, over the
swing. Each transient's waveforms are written by `wrdata` and measured in Python
(`ugdc.char.waves`: crossings, values and charges with linear interpolation between
ngspice's time points, as its `meas` does, one pass per file).

**Histories** (`history` in the table). A cell with memory switches differently when the
previous edge was recent: the job also measures each arc's edges after recent ones (per
arc and point one run from the DC point of the output-high state: a settled fall, then
the rise and the fall again, each ramp starting 1 ns after the previous edge's output
reached 90 % / 10 % of its rail and after the previous ramp ended), first at three probe
points of the table (its corners and middle). Where an entry's two histories differ by
more than 2 % there, the whole table is measured both ways and each entry that differs
by more than 2 % holds the larger value in the slow and typical files (setup) and the
smaller in the fast ones (hold); elsewhere the settled value.
`reports/memory.md` names the cells and points.

Rounds: the settled job (operating points per input state: leakage, DC levels, state
nodes; every arc edge at every slew x load point; the inputs' own edges at the smallest
load; at the quoted points the delay and energy over VDDL for the datasheet plots, each
edge settled; at `ss` the minimum-VDDL sweep below), then per bench the recent history at
the probe points and the max-capacitance search, then the recent history over the whole
table of the benches with memory. Each output's `max_capacitance` is the load where its
slower transition, each edge from its settled start, reaches the table's
`max_transition_ns` at the largest input slew: secant steps, each simulated, from the
settled table's loads either side of the limit (or its last two), until the simulated
transition is within 1 % of the limit (else a named error). The minimum-VDDL sweep at
`ss` (a functional criterion, not a Liberty value) keeps its own slot: 0.02 V steps down
from the corner's VDDL, the vector plan one slot per vector, outputs at 10 %/90 % of
their rail within 5 ns; it stops at a bench's first failing step.

Only benches with a VDDL-domain signal pin (the shifters and the kit's lsbuf cells) get
a job per VDDL point, the sweep and the VDDL plot; the others (isolation cells, the hs
buffers) are simulated once per PVT and written into each of its files, and get no
minimum VDDL. (ls_hl's input is on VPWR but its output swings to VDDL, so it counts.)

Each job runs in its own folder under build/char/run/ holding the project's
`char/spiceinit` as `.spiceinit` (the kit's recommended ngspice settings, `ngbehavior=hsa`
and `ng_nomodcheck`, and one thread), with HOME pointed there, so no user's start-up
file is read. Speed, measured: `reports/char-times.md` (`make char` wall time and cores)
and `reports/bench-char.md` (`make bench-char`: the pool against a single deck and
against one process per point, and the pool's efficiency). Why it is fast:
- the kit's combined model library is trimmed at run time into build/ to the devices of
  `devices` in the table (same sections and parameter files; the legacy discrete
  `corners/` and `rescap/` includes and every other device's models dropped), and each
  deck's copy further to the model bins its own transistors fall in (`ugdc.char.models`;
  a size no bin covers is a named error): a job loads its models in a fraction of a
  second instead of about 4.5 s. `tests/test_models.py` and `tests/test_minvddl.py` run
  decks with both libraries and require identical numbers;
- no `reset` between transients: the benches are moved to each edge and point by `alter`
  (the input waveforms, the load capacitors, VDDL), since a reset re-reads and re-expands
  the whole circuit; each transient's initial operating point is the settled start;
- the kit's cells are simulated only at the points the comparison quotes
  (`engine.kit_points`), as no Liberty is written for them; the recent history over the
  whole table only for the benches whose probe points show memory;
- every deck sets one OpenMP thread (ngspice's default second thread spins: two such
  processes on two cores ran more than ten times slower than either alone);
- the transient's time step follows its truncation error (`trtol`, `reltol`) rather than
  a fixed fine step, with the KLU solver, and the largest step is a fraction of each
  transient's length, so the decades of a settled window cost few steps: against a 2 ps
  fixed step over each edge and its first nanoseconds, delays, transitions and the supply
  and input charges agree within 2 % (tested, with a 20 ps fixed step as the negative
  control, which fails it by far on the fastest transitions);
- measurements come from one `wrdata` file per transient, read once in Python, not
  from one `meas` line (a scan of the vectors) per number;
- one bench per job, so no transient waits on another cell's time steps.

A failed job (an analysis that gives up is a failure too) names its corner and cell,
stops the run, and no Liberty, figures.json or datasheet is written from it (the
previous files stay). A job is bounded by counts, not seconds: each analysis by
ngspice's iteration limit per time point and its smallest step. A
finished job's output (ngspice's echoes and the waveform measurements) is kept under
build/char/jobs/, keyed by the hash of everything it reads (deck, netlists, models,
`char/spiceinit`, the measuring code, ngspice), and reused while that key holds; `make
char` after a change re-runs only the jobs it touched.

Liberty (`ugdc.liberty`): voltage_map with the point's VDDL, pg_pin,
related_power_pin, input_signal_level, level-shifter and isolation attributes (the
enabled shifters carry both, so a UPF flow can use them as enable level shifters:
`is_isolation_cell` beside `is_level_shifter`, on SLEEP `isolation_cell_enable_pin`
beside `level_shifter_enable_pin`, on A `isolation_cell_data_pin` beside
`level_shifter_data_pin`; the clamp and the enable's active level are not attributes,
for them as for the isolation cells: they follow from FUNCTION, and the writer refuses a
cell whose enable does not clamp its outputs to CLAMP; isoclk_2's CLK
`clock_isolation_cell_clock_pin`), power_down_function (every rail the cell's pins swing
to, except for a cell that clamps: an isolation cell, and an enabled shifter, whose
SLEEP is on X's rail and holds X = 0 with VDDL off, name only the output's own rail,
`spec.power_down_rails`; `liberty.mark_faults` checks all these marks of a Liberty text
against the cells' specs), `cell_footprint` (drives of one job share one), `max_transition`
on every pin and `default_max_transition`, the measured `max_capacitance`, arc and
input-pin internal power, and leakage per state and rail (a rail below the table's
numerical floor is left out; anything else <= 0 fails the characterization naming the
state). Every committed `lib/` file carries these marks (`tests/test_liberty.py` runs
`liberty.mark_faults` on each; planted copies that lack one are caught). `ugdc.verilog`
writes the Verilog views.

Tests: post-layout truth table at every corner (after every settled edge and at every
operating point) against the Verilog model run by Icarus; minimum VDDL at ss against the
stated one; each reduced-swing output reaching 0 to VDDL within 1 % at every corner; the
committed Liberty of every point against a fresh run (table values, capacitances and
leakage within 1 %, all else equal); the max-capacitance check; the committed
reports/memory.md against a fresh one, and each file holding the history its use needs;
OpenSTA reading each Liberty with the hs one and timing a path through every cell, and
the multi-corner run. `tests/test_settled.py` holds each limit of the settled plan to a
case just inside and just past it (node and current tolerances on each side, the history
rule's 2 % on each side at a slow, a typical and a fast point, the max-capacitance
search's 1 %), and an edge that cannot settle in the probes it is given (ls_lh_1 at ss
with the probes cut to the first microsecond) is a named error.

**The independent bench** (`tests/indep/`, `tests/test_indep.py`) shares no stimulus or
measurement code with `ugdc.char` (no import of its deck, engine, waves, metrics or
stimulus, nor of the Liberty reader): its own decks (one DUT copy per arc, edge and
point), its own waveform measurements and its own Liberty reader. It implements the
definitions stated in `char/corners.yaml` (settled starts and windows, the two
histories) and checks every Liberty entry type of every cell at the quoted tt and ss
points and at the hold point: delays, transitions, internal power per arc and rail, the
inputs' own internal power, pin capacitances, leakage per state, and the transition at
the stated max_capacitance; and every figure of `reports/figures.json` is one of these
numbers or derived from them. Planted faults each make it fail (a factor of 2 in each
entry type, rise and fall swapped, a timing_sense flipped, the ss and ff files swapped,
max_capacitance from the faster edge, and each tolerance just past it on each side, with
the case just inside passing), and so do two faults planted in the characterization
code (`tests/test_char_faults.py`: the former fixed 10 ns slot, an energy window cut to
half that slot); a test holds the bench to importing none of that code. It is
calibrated on the kit's hs buf_1 and clkbuf_2 (Magic-extracted from the hs GDS with
their parasitic capacitance) against the foundry's hs tt Liberty at three index points
of each cell's own tables, the goal within 15 % (leakage excepted: the hs Liberty's
comes from older models); every entry outside it is listed in
`reports/calibration.md` (`cd tests && python -m indep.calibration`) with its reason,
each a row of the unmet list, and the test holds the list to a fresh run.
`cd tests && python -m indep.report` prints every disagreement between the committed
Liberty and the bench.

### Minimum VDDL at every condition, driven input (`make minvddl`)
`char/minvddl.yaml` holds its own conditions: sections tt, ss, ff, sf, fs x -40, 25,
125 C x VPWR 1.60, 1.95 V (30 conditions). Every level shifter's data input is driven by
an hs inverter on its own rail (VDDL, or VPWR for ls_hl), Magic-extracted from the kit hs
GDS (inv_1 for drives 1-2, inv_4 for 4 and up); the inverter's input is an ideal edge,
enables are held where the FUNCTION passes data, the bench is the PEX netlist with the
smallest load. VDDL descends from the quoted ss VDDL in 0.02 V steps to 0.30 V and stops
at the first step where an output is not at 10 %/90 % of its rail 5 ns after the driver's
input edge; the minimum is the lowest VDDL down to which every step passes. One ngspice
job per (cell, section) in the char pool; temperatures by `option temp` and supplies by
`alter`, never `reset` (which restores the netlist's `.temp` and values; a test checks
this).

**What the kit and our devices can do** (`ugdc.char.floors`, the table's `reference`):
on the same bench, table and criterion, one job per (driver, section, element), the *hs floor*
(the driver into an hs inv_1 on VDDL, loaded as the shifter is: where the kit's own VDDL
logic stops) and the *device bound* (the best ideal contention-free stage of our devices
behind the same driver: an nfet_01v8 of the best width of the table's list, 0.42 to
4 um, discharging a node that nothing pulls up, then one VPWR inverter; A's fall through
the better of a source-driven nfet and a VDDL inverter). `reports/minvddl.md` and every
shifter's datasheet give per condition the floor, the bound, the cell's minimum and both
gaps; the target (`min_vddl_gap` in `char/targets.yaml`) is a gap of at most 0.02 V to
the larger of floor and bound at every condition, a row of the unmet list with the worst
gap while missed. `make minvddl` runs every width; `make test` runs the floor and, per
condition, the best stage of each edge the report names, each its own job as in the full
run, so it gives exactly the report's figures (`tests/test_floors.py`,
`tests/test_minvddl.py`); that no other width is better rests on the full run.

**The stated minimum holds under mismatch** (`ugdc.char.mismatch`, the table's
`mismatch`): the kit's `<section>_mm` sections draw each device per instance, so a deck of
50 copies of the bench is 50 samples, one fixed `.option seed` per deck (seeds 11-14).
A low-to-high shifter's `VDDL_MIN` starts at its worst nominal minimum; at every
condition whose nominal minimum lies within 0.06 V of that worst all 200 samples must
pass; where one fails it rises one 0.02 V step and the same conditions run again (so a
condition that failed lower down is never dropped, and every condition within 0.06 V of
the stated minimum is among them). The same search over
the conditions a Liberty PVT covers gives the cell's minimum at that PVT. A
high-to-low shifter's VDDL is its output rail: its `VDDL_MIN` is its worst nominal minimum
over the table's range. `make minvddl` runs the searches in full and writes every trial
(VDDL, condition, failing samples) into the report; `VDDL_MIN` is read from there
(`spec(cell).vddl_min`), never typed in a cell source. `make test` reads the trials back
(each must be the search the fresh nominal minima give) and runs a smaller fixed sample
(`ci_samples`, seed 11) at every stated minimum, at the conditions of its search
(`tests/test_mismatch.py`); the committed report is the 200's.

**Liberty points per PVT** (`ugdc.char.points`): a PVT covers the table's conditions of
its section whose temperature and VPWR bracket its own (ss 100 C: 25 and 125 C; tt 1.80 V:
1.60 and 1.95 V). Its hs floor is the highest over them; its lowest point is that floor
rounded up to the next 0.05 V (`floor` in `char/corners.yaml`; a listed point below it is
an error). A cell is in a file when its minimum at that PVT (mismatch included) is at or
below the file's VDDL, and the file's voltage range for the cell starts there. The unmet
list counts the (file, cell) pairs left out.

**Power-up** (`ugdc.char.powerup`, `char/powerup.yaml`, `reports/powerup.md`): per
low-to-high shifter and condition, VDDL ramps from 0 with A toggling from its driver;
every edge after VDDL passes `VDDL_MIN` must end in the right state, and once settled the
cell draws no more than its leakage; a lock is a named failure (control: a patched copy
of ls_lh_1's schematic that locks, `tests/patches/`).

## Kit comparison and datasheets (`make datasheets`)
The kit's nearest cells (`char/kit.yaml`: hd lpflow_lsbuf_lh_isowell_4, inputiso0n_1,
inputiso0p_1, inputiso1p_1, inputiso1n_1, isobufsrc_1, and lpflow_lsbuf_lh_hl_isowell_tap_1
used high-to-low beside ls_hl and lsclk_hl: its input side on VPWR, its output side on
VDDL) sit on benches of the same characterization run as ours, at the quoted points: their
netlists are read in place from the hd CDL (M devices adapted in memory into
build/char/kit_cells.spice), their function, area and pin supplies from the hd Liberty.
Note that they are schematic netlists (no parasitics) while ours are PEX. The hs buffers
buf_1/2/4 and clkbuf_2/4 sit on benches too, as the shifters' leakage reference: no hs
schematic ships here, so Magic extracts them from the hs GDS at build time
(`ugdc.kitextract`, shared with the block's LVS; build/char/hs/). (The hs Liberty's own
leakage figures are not comparable: they come from older models; a pfet_01v8 of W 1 um
alone leaks more here than the Liberty gives buf_1.)

The targets are one table, `char/targets.yaml` (area, delay and energy against the
kit cell, clock-pin capacitance, edge balance, duty cycle of a 100 MHz clock over the VDDL
points at tt and ss, minimum VDDL at every corner with a driven input, leakage against
the hs buffer of equal drive; and the flow's own);
`ugdc.targets` measures each from figures.json and every datasheet and
`reports/summary.md` print measured value, limit and verdict. A missed target needs its
reason in the cell's source (`TARGET_NOTES`), printed beside it, or no datasheet is
written (tests/test_targets.py). `ugdc char`
writes `reports/figures.json` (the ss ideal-source minimum VDDL, delay and energy over the
VDDL points at the quoted corners, the kit figures); `make datasheets` writes `cells/<cell>/ugdc__<cell>.md` with a
KLayout picture of the layout and a matplotlib plot, and `cells/INDEX.md`. Every number
on a page comes from the committed Liberty, figures.json, CDL or LEF; a test regenerates
each page and compares.

## More checks
- `ugdc.lefcheck`: every pin of the cell's CDL and GDS is a PIN of the LEF, and every LEF
  port lies on a labelled GDS pin shape (VPB/VNB: the kit's corner square, and a labelled
  body pin in the GDS); on every cell, a pin moved off its shape is named; a LEF line it
  cannot read is an error.
- LEF antenna data: `ugdc.antenna` computes each pin's gate area and source/drain area
  from the GDS (through poly, li1, met1, met2 and their contacts), written in the hs LEF's
  form (`ANTENNAGATEAREA` on inputs, `ANTENNADIFFAREA` on any pin touching source/drain).
  The same method on the hs GDS gives the hs LEF's values (`python -m ugdc.antenna`
  prints the agreement; the exceptions are pins the hs LEF leaves out and the dfr* CLK
  pins), tested on six hs cells. OpenROAD `check_antennas` flags a long met3 net into
  every input of ours and into hs buf_1/A; a short net, and our LEFs without the antenna
  lines, are not flagged (`tests/test_antenna.py`).
- Verilog views per cell as the kit ships them: `.functional[.pp].v` (no specify
  block), `.behavioral[.pp].v` (specify block), `.blackbox[.pp].v`, and `ugdc__<cell>.v`
  holding all four, chosen by `USE_POWER_PINS` and `FUNCTIONAL` (behavioral without
  either). The power-aware (`.pp`, `USE_POWER_PINS`) models give x while a rail of the
  output's power_down_function is off, and take an input on another rail as unknown
  while that rail is off, FUNCTION deciding the output: an enabled shifter gives X = 0
  with SLEEP = 1 and VDDL off, and x with SLEEP = 0 (the former model, x whenever VDDL
  was off, is the tests' negative control). No view declares supply nets (`read_slang`
  aborts on them). Plain
  `read_verilog` reads the functional views, `read_verilog -specify` the behavioral ones,
  `read_slang` all; tests check each with Yosys `eval` and Icarus.
- tap_vddl is checked from Magic's extraction against its CDL statement
  (`ugdc.tapcheck`): n-tap on the nwell net VPWR, p-tap on the substrate VGND, met2 strap
  VDDL, no other node; cutting either tap's tie is caught (netgen skips device-less cells).
- `ugdc.xor` (flow/xor_kit.py, KLayout): diffusion, poly, li1 and met1 of every cell
  against every hs and hd cell whatever the widths, the kit cell in R0/MX/MY/R180. Equal
  boxes are compared in place; where one box fits in the other, the smaller is tried at
  every placement where an interior shape lands on an equal shape of the larger. No cell
  matches (`python -m ugdc.xor`). Controls found: a copied hs inv_1, an hd inv_1 inside a
  frame, a mirrored hs inv_1 abutted to ls_lh_1, part of hs dfxtp_1. Rails-only cells
  (fillers, tap) can only be compared at equal size, so fill_vddl carries a VDDL
  decoupling capacitor.
- `tests/test_resim.py`: one point of every arc (delays and transitions) and every
  state's leakage re-simulated from PEX within 10 % of the committed Liberty; on each entry
  type a number planted just past that bound, on either side, is caught, and one just
  inside passes (tests/README.md lists every gate and its controls).
- `tests/test_no_typed_figures.py`: no measured figure in cell docstrings, comments,
  TARGET_NOTES or this README; numbers must be stated conditions from char/*.yaml or
  template/sky130hs.yaml (or a cell's VDDL_MIN); a planted post-layout delay is caught.
- `reports/ci-times.md`: seconds per test file, the wall time and the cores of the last
  `make bench-ci` (a benchmark; no test reads a time from it).
- `tests/README.md`: every gate the tests hold, its limit, and its controls (a case just
  inside that passes, one just past on each side that fails); `tests/test_gates.py` holds
  the table to the tests.

## The list of unmet figures, and releases
Every item of the brief not built yet and every goal the library states and does not yet
meet is one row of `reports/unmet.md`, generated by `ugdc unmet`: the brief's items from
one table, `brief.yaml` (the cells of each release, the views each cell ships, the Liberty
corners, the planted faults with the test that plants each: a cell not in cells/, a view
or corner missing, a fault without its test is a row; today the retention shifters,
drawn and staged in studies/ret/cells); from `char/targets.yaml` and the measured
figures, the cells' targets (measured from reports/figures.json, with the reason from the
cell's `TARGET_NOTES`) and the flow's own (`flow` in the table: the 2-core wall times of
`make char` and `make test`, the two blocks' stages of `make test` against their 15-minute
budgets, the density case's router-time ratio, and the throughput bench, each read from
its report; a figure not measured on the stated cores is a row, as it is not known to be
met). `make test` prints
the list at its end; a test keeps the committed file equal to a fresh one; nothing in
the tests may be skipped or marked expected to fail (the run fails if one is). `make
release VERSION=x.y.z` (version in pyproject.toml, notes in RELEASES.md, a git tag)
refuses, naming the rows, while the list has one.

## Design studies
`studies/` holds schematic-level ngspice benches for new shifter topologies (issue 18),
not part of `make test`. Their inputs are driven by a real hs inverter on VDDL,
Magic-extracted from the kit's hs GDS, on a trimmed model library written at run time.
`studies/README.md` says what each bench shows and how to run it; each figure is in
`studies/results/*.md` with the command that produced it at its top. The driver-floor
bench shows that an hs inverter on VDDL 0.80 V at ss/sf -40 C takes longer than the
5 ns switching criterion just to take A from half of VDDL to where an nfet input turns
on, which bounds any shifter with an nfet input there (`studies/results/driverfloor.md`). `studies/hl_clock/` is the high-to-low clock
shifters' sizing bench. `studies/ret/` is the retention study (issue 19): which latch
holds X through SLEEP with VDDL off, and two drawn retention-enabled shifters staged there
(DRC, LVS and a PEX retention test passed when drawn) until the characterization can
describe a cell that holds (`studies/README.md` says what that needs).

## The block (`make block`, issue 7)
`block/` holds a small design for OpenROAD-flow-scripts on sky130hs (`block/config.mk`,
outputs under build/block/) that uses every cell of the library: a VDDL clock `clk_l`
through `lsclk_lh_8` into 32 hs flip-flops (a 4-stage, 8-bit pipeline; CTS builds the tree
after the shifter); the VDDL bus `d_l[7:0]` up through `ls_lh_1`, `ls_lh_8`, `ls_lh_2`,
`ls_lh_4`, `lsclk_lh_4` (carrying data), `ls_lh_en_1`, `ls_lh_en_4` and `ls_lh_en_2` (SLEEP
from the VPWR input `ls_sleep`); `q[7:0]` out through one of each isolation polarity at each
drive: `isoand_1/2/4` and `isoorb_1/2/4` (enable `iso_sleep_b`), `isoandb_1/2/4` and
`isoor_1/2/4` (`iso_sleep`), each _4 after the _1 of its bit on the same enable (the pair
isolates as either alone, the x4 drives the pin); five bits back down to the
VDDL outputs `q_l[4:0]` through `ls_hl_1`, `ls_hl_2`, `ls_hl_4`, `lsclk_hl_2` and
`lsclk_hl_4` (the clock shifters carry data here, and are checked the same way); a forwarded clock `clk_o` through `lsclk_lh_2` and `isoclk_2` (`iso_sleep`, timed
off the falling edge). The forwarded clock has its own VDDL input `clkf_l` (the same clock in
the SDC): with two shifters on one VDDL clock net, CTS buffers that net with VPWR buffers
(it skips a one-sink net). Our cells come in through the fragment (`orfs/ugdc.mk`, the
include line at the end of `block/config.mk`), as in any user's design: dont_use for
synthesis, dont_touch with their VDDL-swing nets, the VDDL check after PDN and on the
final design. This block brings VDDL its own way (below), so the fragment adds no VDDL
stripe and drops no via here; its port buffering is on (the fragment's dont_touch keeps
it off the VDDL inputs).

VDDL: pdngen vias onto instance pins only for BLOCK masters and a core grid never sees
instance pins, so the VDDL stripes must lie on the met2 strap itself. The flow's tapcell
step (`block/tapcell.tcl`) runs the platform's hs tapcell with `ugdc__tap_vddl` as the
`-endcap_master`: a tap_vddl at both ends of every row (34), i.e. two columns of VDDL taps
at the core's edges. tap_vddl cannot be the `-tapcell_master`: tapcell staggers its taps
(alternate rows offset by the distance), so no vertical stripe could lie on one in every
row. tap_vddl is a full well tap, so rows whose ends need no VDDL lose nothing by it.
Before pdngen, `block/place_crossing.tcl` chains the crossing cells onto the taps, FIRM
(low-to-high shifters on the left, by the inputs; isolation cells and high-to-low
shifters on the right, by the outputs; one `fill_vddl` ends a chain on each side), the
straps joining by abutment; an hs tap in a chain's way is removed only if no two taps of
its row end up more than 28 um (2 x the tapcell distance) apart. pdngen
(`block/pdn.tcl`, `add_global_connection -net VDDL`, `-secondary_power VDDL`) lays one
0.8 um met2 VDDL stripe on each tap column (`-extend_to_boundary`, else it trims the
stripe to its last met5 via and the end rows' taps lose VDDL) and met5 VDDL stripes
between the VDD/VSS ones; the router draws no VDDL wire.

Checks (`ugdc.block`, a package of its jobs: orfs, usage, vddl, timing, gdsdrc, netlvs,
gatesim; tests/test_block.py): every library cell has an instance (read from
6_final.odb); every VDDL pin (crossing cells, fillers, taps) reaches pdngen's
met2 stripes through touching met2 alone and VDDL has no routed wire (a cell moved one site
off its chain is caught); OpenSTA (our Liberty with the hs one) times the flops' clock
path through `u_ls_clk` and it must be an lsclk_lh cell; detailed-router DRC 0; Magic
`drc(full)` and the kit KLayout deck on 6_final.gds, 0 each (after checking the routing is
on sky130 layers: the platform's .lyt map does not match this KLayout, so config.mk sets
GDS_LAYER_MAP to the kit's map); netgen LVS of Magic's extraction against the routed
netlist (our CDLs, fill_vddl's decoupling nfet included; hs cells extracted from the kit
GDS at build time); an Icarus gate-level simulation of 6_final.v (zero-delay hs models
generated from the hs Liberty, as the hs Verilog models are not installed; our models),
240 cycles in phases (awake, ls_sleep, both isolations, each alone, random), checking
data through the pipeline, `q` clamped to 0/1 while isolated, `clk_o` following the clock
or held low, and `q_l`. Planted faults: swapped data inputs (LVS and simulation), swapped
isolation enables (clamp and clk_o errors), swapped `q_l`. Issue 7's budget of 15 minutes
for flow and checks is a flow target of the unmet list, read from the stage's time in
`reports/ci-times.md` (`make bench-ci`).

## UPF (issue 15)
OpenROAD 26Q2 inserts our isolation cells from a UPF (`tests/test_upf.py`, `ugdc.upf`):
for each of the four strategies (clamp 0/1, enable active high/low) a small two-domain
design gets exactly one ugdc cell of the right family per crossing, with the enable at
the right level and nothing else added (isoandb, isoand, isoor, isoorb); controls: with
isoclk_2 offered first it lands on data nets (caught), and without isoorb OpenROAD adds
isoand_1 plus an hs clkinv_1 (caught). OpenROAD picks the smallest fitting cell (the
first listed on a tie) and ignores `is_clock_isolation_cell` and `dont_use`. An
enabled shifter offered to a clamp-0, active-high strategy is inserted as its isolation
cell (it carries the isolation pin marks; without `isolation_cell_enable_pin` or
`isolation_cell_data_pin` OpenROAD inserts nothing); the recipe's list stays the
isolation cells.
The recipe a user copies: read the netlist with `link_design -hier <top>`, then
`read_upf -file x.upf`; insertion happens inside `initialize_floorplan`:

    create_power_domain PD_TOP -elements {.}
    create_power_domain PD_L -elements {u_l}
    set_domain_voltage -domain PD_L -voltage 1.2
    set_domain_area PD_L -area {llx lly urx ury}
    set_isolation iso_l -domain PD_L -applies_to outputs -clamp_value 0 \
        -isolation_signal iso -isolation_sense high -location parent
    use_interface_cell iso_c -domain PD_L -strategy iso_l \
        -lib_cells {ugdc__isoand_1 ugdc__isoandb_1 ugdc__isoor_1 ugdc__isoorb_1}

Accepted: create_power_domain, set_domain_voltage, set_domain_area, set_isolation,
use_interface_cell, set_level_shifter, set_level_shifter_cell, create_logic_port,
create_power_switch. Rejected ("invalid command name", which refuses the whole file):
upf_version, set_scope, set_design_top, load_upf, create_supply_port/net/set,
connect_supply_net, set_domain_supply_net, add_power_state, set_isolation_control,
map_isolation_cell, map_level_shifter_cell, set_retention, set_port_attributes,
create_logic_net, connect_logic_net (the list comes from `ugdc.upf.upf_commands()` and
is tested). By hand: never list isoclk_2 in a data strategy; inserted cells have VDDL,
VPWR and VGND unconnected (add global connections); isolation is inserted only on a
domain's outputs into the top domain; level shifters are inserted only between two
non-top domains with areas, one per sink, chosen by name, `-location parent` crashes and
`-location self` puts them in the source domain's region, so instantiate level shifters
in the netlist; domain areas remove the core rows beside them (two areas leave one row
each): plan the floorplan by hand.

### The second block: UPF-driven (`make block-upf`, `block/upf/`, `ugdc.upfblock`)
`block/upf/ugdc_upf.v` has three modules and `block/upf/ugdc_upf.upf` three power domains:
`u_l` (upf_lo, PD_L, VDDL) divides the VDDL input clock `clk_l` by 4 and runs an LFSR whose
word `d` goes up to `u_h`; `u_h` (upf_hi, PD_H, VPWR) registers it on the divided clock and
sends `hold` (stops the LFSR) back down; the top (PD_TOP, VPWR) holds the clock shifter
`u_ls_clk` (lsclk_lh_4) and a register stage that takes `u_h`'s outputs. No crossing cell
on a data net is in the Verilog: OpenROAD inserts them from the UPF inside
`initialize_floorplan`:

| strategy | cell | where | how many |
|---|---|---|---|
| `set_level_shifter ls_up -domain PD_H -applies_to inputs -rule low_to_high -location self` | ls_lh_1 | PD_H's rows | one per bit of `d` |
| `set_level_shifter ls_down -domain PD_L -applies_to inputs -rule high_to_low -location fanout` | ls_hl_1 | PD_H's rows (the driver's side) | one per sink of `hold` |
| `set_isolation iso_h -domain PD_H -applies_to outputs -clamp_value 0 -isolation_signal iso -isolation_sense high -location parent` | isoandb_1 | the top's rows | one per bit of `u_h`'s output |
| none: instantiated in the netlist | lsclk_lh_4 (`u_ls_clk`) | the top's rows | one |

Why the clock shifter is in the netlist: OpenROAD inserts one shifter per sink (a clock
would get one per flip-flop) and one cell per strategy, chosen by name, so the clock
cannot have a clock shifter while the data get data shifters. Why the data shifters can
be inserted: OpenROAD level-shifts only between two non-top domains that both have areas,
so the VPWR logic is a domain of its own (PD_H) beside PD_L. Where they go: with
`-location self` a strategy's cells join its domain's region, with `fanout` the region of
the other side of the crossing (`parent` crashes when the parent is the top); both
strategies put every shifter in PD_H's VPWR rows, never in PD_L's VDDL rows, where a
shifter's VPWR pin would sit on the VDDL rail. Isolation is inserted only on a domain's
outputs into the top domain: PD_H's outputs into the top register, clamp 0 while `iso`
is 1 (isoandb). `python -m ugdc.upfblock insertion` checks the inserted cells against the
table. OpenROAD names an inserted cell after the pins it joins, hierarchy included, and
the hierarchical netlist writer keeps only the last part, where two shifters on one net
collide; `block/upf/inserted.tcl` renames them `ugdc_<cell>__<net>`.

The floorplan: the domains are bands of whole rows (`set_domain_area`, full core width),
PD_L at the bottom, PD_H above it, the top domain above that; each band edge lies on a
VGND rail (an even row boundary; `inserted.tcl` refuses any other), so PD_L's wells (on
VDDL) and the VPWR wells never share a row. PD_L's rows get VDDL/VSS followpins from a
pdngen voltage domain of their own (`set_voltage_domain -region`), so the hs cells placed
there (u_l's, taps, fillers) run on VDDL; every other row is VDD/VSS.

VDDL to the crossing cells: pdngen stripes, and one via per cell drawn by our hook. The
global placer puts the cells anywhere in the VPWR rows, so neither a tap column (the
first block) nor a vertical stripe can lie on their straps, a met2 stripe cannot run
along a row (pdngen draws a layer in its preferred direction: met2 is vertical), region
rails would confine the cells to a few rows, and pdngen vias only onto its own shapes and
BLOCK pins. `block/upf/pdn.tcl` lays
a narrow met3 VDDL stripe along the middle of every row, right over the met2 strap that
every crossing cell carries at the same height in either orientation, tied to met4/met5
VDDL stripes; before detailed routing the fragment's `orfs/vddl_vias.tcl` drops one via2 (the tech
LEF's M2M3_PR_R, whose met2 pad is the strap's height) per cell from its strap onto the
stripe, where the strap is clear of the cell's other met2. The via lies within the strap
and the stripe, so it adds nothing a router could hit; the stripes (in PD_L's rows too,
where they carry nothing) cost a met3 track or two per row.

What a user does by hand (all in `block/upf/`, each a hook of the flow; the rest comes
from the fragment, whose include line ends `block/upf/config.mk`):
- read the UPF before `initialize_floorplan` (`upf.tcl`, PRE_FLOORPLAN), with the design
  linked hierarchically (`OPENROAD_HIERARCHICAL=1`, `SYNTH_KEEP_MODULES` for the domains'
  modules);
- give every net that crosses domains a driver and sinks on different sides only:
  OpenROAD level-shifts every pin of such a net, so a driver's own-domain sink gets a
  shifter too (`d` is a register of its own in `u_l`, read by nothing there);
- rebuild the rows (`inserted.tcl`, right after `initialize_floorplan`): it cuts every
  row within six rows (its `-gap`, at least one) above and below a domain's area and keeps
  rows only beside or inside it, so full-width bands leave no row at all;
- keep the inserted cells (`ugdc_keep_crossing`) and every net of PD_L `dont_touch` (a
  resizer buffer is a VPWR cell); the fragment's `orfs/cts.tcl` builds the clock tree on
  the shifted clock only (CTS buffers a VDDL clock too, its `dont_touch`
  notwithstanding; `clk_l` feeds PD_L's logic, which runs on VDDL);
- tie the supply pins by domain (`supply.tcl`): `add_global_connection -region` matches
  only the region's group (not the taps and fillers in its rows) and `global_connect`
  leaves a connected pin as it is;
- join PD_L's grid to the core grid (`post_pdn.tcl`): a region's grid obstructs its area
  on its layers and vias only onto its own shapes, so a second pdngen over the existing
  routing (`define_pdn_grid -existing`) vias PD_L's rails onto the core grid's met4
  stripes; pdngen also gives a domain every row that merely touches its region, so it
  reads a copy of PD_L's region shrunk by half a row;
- use the odb's own connectivity for simulation and LVS: the insertion joins flat nets
  only, and the hierarchical netlist the flow writes (`6_final.v`) leaves the inserted
  cells' nets undriven inside `upf_lo`/`upf_hi` (`ugdc.upfblock.layout.flat_verilog`).

Checks (`tests/test_block_upf.py`, `python -m ugdc.upfblock`): the insertion as in the
table; the domains (PD_L's rows hold u_l's cells, taps and fillers only and every u_l cell
lies in them; VPWR/VPB on VDDL there and VDD elsewhere; a net of u_l leaves it only
through a shifter's VDDL pin or a VDDL port); every crossing cell's strap joined to a met3
VDDL stripe by a via2, and VDDL with no router wire; the detailed router's DRC 0; Magic
and KLayout DRC of the merged GDS 0; netgen LVS of Magic's extraction against the flat
netlist with supply pins (our CDLs, hs cells extracted from the kit GDS); an Icarus
simulation of the flat netlist against a model of the block: `clk_o` is the divided
clock, `q` the data through both kinds of shifter, 0 where isolated. Planted faults: a
missing or misplaced isolation cell, cells moved across the domain edge and a VPWR buffer
on the VDDL clock (domains), a missing via (VDDL), swapped inputs (LVS), swapped `iso`
and `hold_in` and swapped outputs (simulation). The whole flow and checks within issue
15's budget of 15 minutes is a flow target of the unmet list (the stage's time in
`reports/ci-times.md`). Timed on 2 cores
(`taskset -c 2,3 .venv/bin/python -m ugdc.upfblock --report`; `make block-upf` runs the
same without writing the report): flow and checks took 3 min (`reports/upf-block.md`; a test holds this figure to the report).

Density (`make upf-density`, `reports/upf-density.md`): the same block with a wider
bus (`UGDC_VARIANT=dense`), whose UPF insertion yields more than thirty crossing cells
that the global placer spreads among the hs logic, routed once as it is and once with hs
stand-ins in place of every crossing cell (`UGDC_VARIANT=standin`, `block/upf/standin.tcl`:
buf_1 for a shifter, and2b_1 for isoandb, the same function, clkbuf_4 for the clock
shifter; same floorplan, UPF and PDN). The swap happens at the end of the floorplan step,
after its timing repair: OpenROAD 26Q2's resizer crashed (signal 11) when an instance had
been deleted earlier in the same hierarchical session; the next step reads the design
afresh. The report gives both detailed-route times and violations; a test reads it
and holds it to issue 15's goals (at least thirty crossing cells, all replaced by
stand-ins, 0 violations) and to the current inputs (a stale report fails: they are the
block's and the fragment's sources, the cells' layout sources and CDLs, the generator and
the characterization settings, never LEF or Liberty bytes). The router time within three
times the stand-ins' is a speed figure: a row of the unmet list when missed.

## Packages
All named packages are served by PyPI and pinned in `requirements.txt`: PDKMaster 0.12.1,
c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7, gdstk, PyYAML, pytest, matplotlib (datasheet
plots).
