# ugdomaincross

Add-on standard cells for SKY130 that let a mixed-supply block on **sky130_fd_sc_hs** rows
cross out of a low-voltage domain (VDDL): level shifters, isolation cells and a VDDL tap
that abut the kit's 3.33 um hs rows. Library prefix `ugdc`; every view of a cell is
`cells/<cell>/ugdc__<cell>.<ext>` (layout source `.py`, hand-written `.cdl`, generated `.lef`
and `.v`); Liberty per corner in `lib/ugdc__<corner>.lib`.

## Set-up, build, test (a fresh machine of this kind)

    make venv     # set-up: .venv from requirements.txt (pinned), the ugdc CLI installed in it
    make          # builds the library: GDS, netlists under build/; LEF, Verilog, Liberty, reports
    make test     # every check (pytest: template, DRC, LVS, extraction, audit, characterization,
                  # planted faults)

`make` also runs `make venv` itself; on a fresh machine `make venv` then `make` is all the
set-up. `.ci/run` calls `make test`. Tools come from the machine (magic, netgen, klayout on
PATH; `$PDK_ROOT/$PDK` = sky130A; `$FLOW_HOME` = OpenROAD-flow-scripts); a missing tool or
kit file is a one-line error. Per-step targets: `make build|drc|lvs|extract|summary CELL=ls_lh_1`, `make audit`
(every netlist the flow wrote and every CDL), `make char` (all cells, all corners) and
`make bench-char`. `make test` took 29 min here (16 cells, 8 cores; the ss characterization
session, one ngspice process, is most of it); seconds per stage in `reports/ci-times.md`.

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

## The row template (one table)
`template/sky130hs.yaml` holds every row number: site 0.48 x 3.33 um, met1 pitch 0.37
(9 tracks), met1 and li1 rails, nwell rows and overhang, nsdm/psdm bands, each with the kit
file it came from. The generator reads only this table. `tests/test_template.py` re-reads
the kit's tech LEF, cell LEF and GDS and fails on any disagreement (with negative controls
that plant wrong values), and checks every generated cell's boundary, rails, wells, implant
bands and strap against the table.

## VDDL
VDDL is never on the shared rails. It runs on a **met2 strap centred on the row**
(y = 1.665 um, 0.28 um wide, full cell width): centred so an MX-flipped row puts it in the
same place, shared by every domain-crossing cell so they connect by abutment and pdngen
can drop VDDL stripes onto it. `tap_vddl` (2 sites) ties substrate to VGND and nwell to
VPWR like the kit tap and carries the strap.

## Cells
`cells/INDEX.md` lists every cell with its figures and links to its one-page datasheet;
`reports/summary.md` has each cell's DRC/LVS/audit verdicts and the kit ratios.

| cell | what |
|---|---|
| ls_lh_1/2/4 | low-to-high shifters, X = A (A swings to VDDL); drives like hs buf_1/2/4 |
| ls_lh_en_1/2 | enabled low-to-high shifters, X = A & !SLEEP (SLEEP on VPWR); SLEEP=1 holds X=0 whatever A does, VDDL off included |
| ls_hl_1/2 | high-to-low shifters, X = A, output swing 0..VDDL |
| lsclk_lh_2/4 | low-to-high clock shifters, X = A (A a clock pin, swings to VDDL); balanced edges |
| isoand_1/2 | isolation, X = A & SLEEP_B (clamp 0) |
| isoor_1/2 | isolation, X = A \| SLEEP (clamp 1) |
| isoclk_2 | clock isolation, X = CLK & !SLEEP (held low); SLEEP may change only while CLK is low |
| tap_vddl | hs well tap carrying the VDDL strap |
| fill_vddl | 3-site filler carrying the strap, with a VDDL decoupling nfet |

Enable convention: an isolation enable is named for its active level, SLEEP (1 isolates)
or SLEEP_B (0 isolates); each cell takes the polarity that needs no internal inverter
(isoand: SLEEP_B, like the kit's inputiso0n; isoor, isoclk, ls_lh_en: SLEEP). Isolation
cells live in the VPWR domain: they clamp VPWR-level nets whose driver may be off, and a
floating A draws only leakage while isolated (A's devices are in series with a device
the enable turns off). Shared drawing code for families is in `ugdc/cellkit/`.

ls_lh_1 (8 sites, 12.8 um^2): MN1 (gate A) pulls OUTB low; the complement comes from MN2,
gate at VDDL and source at A, which pulls OUT low when A is low, so no pfet ever runs on
VDDL's gate drive (a VDDL inverter's pfet is what stops a shifter near 1 V at ss -40 C) and
the cell needs no VDDL nwell. The cross-coupled pfet_01v8_hvt loads are each in series with
a pfet_01v8 gated by that side's input, which weakens a load exactly while its nfet fights
it and leaves no static path once settled. Post-layout at ss it switches down to VDDL
0.74 V (stated 0.80 V). W/L per device are in the CDL.

lsclk_lh_2/4 keep ls_lh_1's complement (MN2, gate VDDL, source A) and put the hvt
pull-up of OUTB in series with an hvt pfet gated by A, so MN1 never fights on the rising
edge; a three-stage VPWR buffer evens the edges (rise and fall within 1 % / 3 % at tt).
They miss three of issue 5's targets, stated with the reasons on their datasheets: the A
pin is about twice the 2.0 fF aimed at (OUT's charge returns through A), the energy per
cycle is 0.59 x the kit lsbuf's against 0.5 x, and at ss the duty cycle of a 100 MHz
clock holds within 2 points only from VDDL 1.0 V up (the rising edge slows several-fold
at 0.8-0.9 V). The figures are in `reports/summary.md` and each datasheet.

## Checks (`make test`)
- Magic `drc(full)` counted with `drc listall why`, and the kit deck `sky130A_mr.drc` with
  `feol`, `beol`, `offgrid` and an absolute report path, each on the cell between two
  `sky130_fd_sc_hs__tapvpwrvgnd_1` and on a two-row abutment array (second row MX; every cell of the
  library with itself, flipped MY, with the others, and with hs inv_1 and dfxtp_1). A planted li1 spacing cut must be
  reported by both decks.
- netgen LVS (kit `sky130A_setup.tcl`) of Magic's hierarchical extraction, ports in the
  CDL's order, against the hand-written CDL; edited copies of the CDL (swapped pair input,
  hvt load drawn as a plain pfet) must fail, the latter with the line
  `device class mismatch: layout ... vs schematic ...` parsed from netgen's summary table.
  Device-less cells (the tap) are compared by pins and zero devices, as netgen skips them.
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
`extresist on`). A Magic error, a missing port, a missing or empty netlist, or ports out of
the CDL's order fail the extraction with a reason, and no netlist is left behind.

`ugdc audit PATH...` (`ugdc.audit`) rejects zero or missing MOSFET w/l (any SI form), '#' or
unnamed ports and labelled nets (labels read from the cell's GDS), a hierarchical PEX netlist
and a flattened LVS netlist; bad input is a one-line error, exit 2. `ugdc.resistors` writes
`reports/resistors/<cell>.md`: every extracted resistor with its layer (found from the
`.res.ext` node positions and the GDS), squares, and squares x sheet resistance read from
`sky130A.tech`; report-only, '?' where the layer cannot be told.

Planted faults (`tests/test_faults.py`, `test_lvs.py`, `test_audit.py`, `test_extract.py`),
each from a copy (`ugdc.damage`): true and complement inputs swapped in a copy of the layout
source (LVS fails and the post-layout truth table is wrong), OUT's li column slit (LVS fails
naming OUT), hvtp cut off one pull-up (LVS names the device-class mismatch), a `w=0u l=0u`
device injected (audit names device and value), a pin label dropped (extraction fails).

## Characterization (`make char`)
`char/corners.yaml` is the one table of conditions: tt (models tt, 25 C, VPWR 1.80 V) and
ss (ss, -40 C, 1.60 V), as the kit's hd `tt_025C_1v80` and `ss_n40C_1v60`. VDDL is 1.20 V
at tt (the lowest supply the kit characterizes its lpflow shifters at) and 1.08 V at ss
(10 % down, as ss VPWR is from tt); both in each Liberty's `voltage_map`. 5 x 5 NLDM index
(0.01..1.5 ns, 0.5..100 fF), thresholds 50 % / 20-80 %.

`ugdc.char` writes one ngspice deck per corner holding every cell's flattened PEX netlist
on its own bench (own supplies, so currents are per cell), and runs both corners in
parallel: the combined `sky130.lib.spice` is loaded once per corner, then one transient
per (slew, load) point measures every arc of every cell at once (delay, 20-80 transition,
supply charge -> internal energy less C_L V^2 on a rising output, input charge -> pin
capacitance), operating points per input state give leakage, and at ss a VDDL sweep
(0.02 V steps) gives each shifter's lowest VDDL (outputs at 10 %/90 % of their rail
within 5 ns). Results go to `build/char/<corner>.json`; `ugdc.liberty` writes
`lib/ugdc__tt_025C_1v80.lib` and `lib/ugdc__ss_n40C_1v60.lib` (voltage_map, pg_pin,
related_power_pin, input_signal_level, level-shifter and isolation attributes,
power_down_function), `ugdc.verilog` the models with specify blocks.
Tests: post-layout truth table at tt and ss (after every edge and at every operating point)
against the Verilog model run by Icarus; minimum VDDL at ss against the stated one;
each reduced-swing (VDDL-domain) output reaching its stated swing, 0 to VDDL within 1 %,
at the operating points of both corners (printed on the datasheet); the
committed Liberty against a fresh run (table values, capacitances and leakage within 1 %,
all else equal); OpenSTA reading each Liberty with the hs one and timing a path through
every cell. `make bench-char` here: 25 points of 1 cell at tt in one session 9.7 s, one
ngspice process per point 131.1 s, ratio 13.4.

## Kit comparison and datasheets (`make datasheets`)
The kit's nearest cells (`char/kit.yaml`: hd lpflow_lsbuf_lh_isowell_4, inputiso0n_1,
inputiso0p_1, inputiso1p_1, isobufsrc_1, and lpflow_lsbuf_lh_hl_isowell_tap_1 used
high-to-low beside ls_hl: its input side on VPWR, its output side on VDDL) sit on benches in the same ngspice sessions as ours: their
netlists are read in place from the hd CDL (M devices adapted in memory into
build/char/kit_cells.spice), their function, area and pin supplies from the hd Liberty.
Note that they are schematic netlists (no parasitics) while ours are PEX. The hs buffers
buf_1/2/4 and clkbuf_2/4 sit on benches too, as the shifters' leakage reference: no hs
schematic ships here, so Magic extracts them from the hs GDS at build time
(`ugdc.kitextract`, shared with the block's LVS; build/char/hs/). (The hs Liberty's own
leakage figures are not comparable: they come from older models; a pfet_01v8 of W 1 um
alone leaks more here than the Liberty gives buf_1.)

Issue 5's targets are one table, `char/targets.yaml` (area, delay and energy against the
kit cell, clock-pin capacitance, edge balance, duty cycle of a 100 MHz clock over the VDDL
points at tt and ss, minimum VDDL, leakage against the hs buffer of equal drive);
`ugdc.targets` measures each from figures.json and every datasheet and
`reports/summary.md` print measured value, limit and verdict. A missed target needs its
reason in the cell's source (`TARGET_NOTES`), printed beside it, or no datasheet is
written (tests/test_targets.py). `ugdc char`
writes `reports/figures.json` (minimum VDDL, delay and energy over VDDL 0.8..1.3 V at both
corners, the kit figures); `make datasheets` writes `cells/<cell>/ugdc__<cell>.md` with a
KLayout picture of the layout and a matplotlib plot, and `cells/INDEX.md`. Every number
on a page comes from the committed Liberty, figures.json, CDL or LEF; a test regenerates
each page and compares.

## More checks
- `ugdc.lefcheck`: every LEF port lies on a labelled GDS pin shape (VPB/VNB: the kit's
  corner square, and a labelled body pin in the GDS); a pin moved off its shape is named.
- `ugdc.xor` (flow/xor_kit.py, KLayout): diffusion, poly, li1 and met1 of every cell XORed
  against every hs and hd cell of the same width in R0/MX/MY/R180; none may be equal (a
  copied kit inv_1 is found). A rails-only filler equals the kit's fill_1, so fill_vddl
  carries a VDDL decoupling capacitor.
- `tests/test_resim.py`: one point of every arc re-simulated from PEX within 10 % of the
  committed Liberty; a halved Liberty delay is caught.
- `reports/ci-times.md`: seconds per test file of the last `make test`.

## The block (`make block`, issue 7)
`block/` holds a small design for OpenROAD-flow-scripts on sky130hs (`block/config.mk`,
outputs under build/block/) that uses every cell of the library: a VDDL clock `clk_l`
through `lsclk_lh_4` into 32 hs flip-flops (a 4-stage, 8-bit pipeline; CTS builds the tree
after the shifter); the VDDL bus `d_l[7:0]` up through `ls_lh_1` x2, `ls_lh_2` x2, `ls_lh_4`,
`ls_lh_en_1` x2 and `ls_lh_en_2` (SLEEP from the VPWR input `ls_sleep`); `q[7:0]` out through
`isoand_1`/`isoand_2` x2 each (enable `iso_sleep_b`) and `isoor_1`/`isoor_2` x2 each
(`iso_sleep`); two bits back down through `ls_hl_1` and `ls_hl_2` to the VDDL outputs
`q_l[1:0]`; a forwarded clock `clk_o` through `lsclk_lh_2` and `isoclk_2` (`iso_sleep`, timed
off the falling edge). The forwarded clock has its own VDDL input `clkf_l` (the same clock in
the SDC): with two shifters on one VDDL clock net, CTS buffers that net with VPWR buffers
(it skips a one-sink net). Our cells come in through ADDITIONAL_LEFS/LIBS/GDS, are
dont_use for synthesis and dont_touch with their VDDL-swing nets (`block/dont_touch.tcl`).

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
its row end up more than 28 um (2 x the tapcell distance) apart (2 removed). pdngen
(`block/pdn.tcl`, `add_global_connection -net VDDL`, `-secondary_power VDDL`) lays one
0.8 um met2 VDDL stripe on each tap column (`-extend_to_boundary`, else it trims the
stripe to its last met5 via and the end rows' taps lose VDDL) and met5 VDDL stripes
between the VDD/VSS ones; the router draws no VDDL wire.

Checks (`ugdc.block`, tests/test_block.py): every library cell has an instance (read from
6_final.odb); every VDDL pin (57: 21 crossing cells, 2 fillers, 34 taps) reaches pdngen's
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
isolation enables (clamp and clk_o errors), swapped `q_l`. Measured here (pinned to 2 cores
with `taskset -c 0,1`): `make block` 99 s, of which the flow 65 s; `pytest
tests/test_block.py` 133 s (18 tests); issue 7's budget of 15 minutes for flow and checks
is a test.

## Packages
All named packages are served by PyPI and pinned in `requirements.txt`: PDKMaster 0.12.1,
c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7, gdstk, PyYAML, pytest, matplotlib (datasheet
plots).
