# Shifter design studies (issue 18, schematic level)

Schematic-level SPICE benches for new low-to-high shifter topologies. Nothing here is part
of the library build or of `make test`; every figure quoted comes from a file in
`results/`, written by the command named at its top. Run from the repo root after
`make venv` (commands use `.venv/bin/python`; `cd studies` first, the scripts import
each other by name).

Plumbing (`common.py`): a trimmed copy of the kit's combined model lib is written at run
time to `build/studies/models/` (same `.lib` sections, absolute includes, `corners/*` and
`rescap/*` dropped, `models_fet.spice` cut to nfet_01v8, pfet_01v8, pfet_01v8_hvt and
nfet_01v8_lvt, which the hs inverters use); the hs inv/buf cells are extracted by Magic
from `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds` into `build/studies/hs/`
(`ugdc.kitextract`, kit files read in place). Decks run as separate ngspice processes,
`OMP_NUM_THREADS=1`, `taskset -c 2-7`, at most 3 at once, at most `bench.CHUNK` copies
per deck (ngspice's cost grows faster than linearly with copies). Model note: the
pfet_01v8_hvt bin L 0.25-0.5 um (W 0.42-0.55) stops ngspice with a fatal BSIM4
parameter check at ss (seen at L 0.45, 0.50, 0.60 W 0.42): the candidates use L 0.15,
0.35 or 1.0 only.

Candidates live in `cells/*.cdl` (ports A VDDL VGND VNB VPB VPWR X like ugdc's cells;
`{NAME}` placeholders with `* default NAME=v` lines; the benches resolve them into
`build/studies/cells/`).

## driverfloor.py: how fast can a real VDDL gate move A?
Question: with A driven by an hs inverter on VDDL (the brief's driver), is "X within 5 ns
of A's 50 % edge at VDDL 0.80 V" reachable at all at every corner? The driver alone, its
output loaded by a fixed capacitor, rising edge (the hs inverter's pfet_01v8 at
|Vgs| = VDDL): ns from the input edge to A = 50 %, and from A = 50 % to 70 % / 80 %.

    cd studies && ../.venv/bin/python driverfloor.py --vddl 0.80 --load 2

Result: `results/driverfloor.md`. What it shows: at -40 C in the ss and sf sections the
hs inverter's own rising edge is so slow at 0.80 V that any receiver whose input device
turns on at 70 % of VDDL or above is late by more than 5 ns from A's 50 % point even
before it switches; an hs inv_4 driver shortens it but does not remove it at sf. An
nfet_01v8 input (the only input device allowed; lvt excluded) turns on near that level
at -40 C, so the 0.80 V target at ss/sf -40 C is bounded by the VDDL domain's own gate,
not by the shifter.

## bench.py / minvddl.py: driven minimum-VDDL sweep with static currents
Question: the lowest VDDL at which a candidate switches both edges within 5 ns of A's
50 % edge, per (model section, temperature, VPWR), with A driven by an hs inverter on VDDL
(Magic-extracted), and the static current in each settled state (DC operating point,
input held, cell's VPWR + VDDL current plus the current into A; the hs buf_1 leakage at
the same corner beside it), and the current a point draws when it is left in the wrong
state.

    cd studies && ../.venv/bin/python minvddl.py cells/<cand>.cdl --driver inv_1 \
        [--sections tt,ss,ff,sf,fs] [--temps -40,25,125] [--vpwr 1.6,1.8,1.95]
    # today's cell as the reference (a negative control: it must fail where the issue says)
    cd studies && ../.venv/bin/python minvddl.py ../cells/ls_lh_1/ugdc__ls_lh_1.cdl

Result: `results/minvddl_<cand>_<driver>.md` (the exact command is at its top).
`--driver ideal` drives A straight from the pulse; its results say so in their title.

## explore.py: quick W/L exploration at the hard corners
Question: which W/L of a candidate gives the lowest minimum VDDL at the hardest corners
(default fs -40 C 1.95 V, fs -40 C 1.6 V, ss -40 C 1.6 V, sf -40 C 1.95 V, tt -40 C 1.95 V,
fs 125 C 1.95 V). Every combination of `--set NAME=v1,v2` values is one subckt.

    cd studies && ../.venv/bin/python explore.py cells/c2_starved.cdl --set LL=0.15,0.35,1.0 \
        --set WN1=1.0,2.0 --corners fs:-40:1.95,ss:-40:1.6,sf:-40:1.95

Prints one line per variant (not written to results/: a steering tool, not a figure).

## mc.py: Monte Carlo with device mismatch
Question: at the worst corner and the stated minimum VDDL, do >= 200 mismatch samples all
switch? Uses the kit's `<section>_mm` sections (per-instance AGAUSS in each X device);
each deck of `bench.CHUNK` copies has its own `.options seed`.

    cd studies && ../.venv/bin/python mc.py cells/<cand>.cdl --section fs_mm --temp -40 \
        --vpwr 1.95 --vddl <min> --n 200

Result: `results/mc_<cell>_<section>_<temp>_<vpwr>_<vddl>_<driver>_s<seed>.md`; the
distinct-delay count in it shows the samples differ. `--full-lib` runs the kit's full
combined lib instead of the trimmed copy (identity check of the trim).

## probe.py, dbg.py
Debug helpers: `probe.py CDL SUBCKT SECTION TEMP VPWR VDDL [nodes]` prints A, internal
nodes and X around the measured edges for one copy; `dbg.py` prints per-VDDL delays of one
explore variant. Not figure producers.

## ret/ret.py: retention of an enabled low-to-high shifter (issue 19)
Question: which latch keeps X through SLEEP = 1 at every corner (tt, ss, ff, sf, fs x
-40, 25, 125 C x VPWR 1.6, 1.95 V; VDDL 1.08 V and up to the lower of VPWR and 1.65 V),
with A toggling, VDDL ramped to 0 and back, A at 0 or left at VPWR / 2, and lets X follow
A again when SLEEP falls, without a glitch and with no static current beyond leakage?
Candidates (`ret/cells/`, ports as ugdc's ls_lh_en cells): ret_a (ls_lh_en's latch, both
input devices gated by SB, no clamp, no keeper: the brief's natural topology), ret_n
(ret_a plus nfet keepers on SLEEP), ret_b (ret_n plus hvt pfet keepers on SB: the
staged ls_lh_en_ret cells below); ls_lh_en_1 as the negative control (it clamps). Two
benches per corner: the transient sequence, A driven by an hs inv_1 on VDDL (an
unpowered inverter leaves A at 0) or by an ideal source; and a DC continuation (a dc
sweep stepping every source through the same states, each solved from the one before, so
the latch stays on its branch: a state that only a node's capacitance keeps is not a DC
state and is lost there), with the static current beside the hs buf_1 leakage.

    cd studies && ../.venv/bin/python ret/ret.py ret/cells/ret_b.cdl ret/cells/ret_n.cdl \
        ret/cells/ret_a.cdl ../cells/ls_lh_en_1/ugdc__ls_lh_en_1.cdl

Result: `ret/results/ret_ret_b_ret_n_ret_a_ugdc__ls_lh_en_1.md` (the command at its top).
What it shows: ret_a loses the hold (in the transient where VDDL is near VPWR, and in the
DC continuation nearly everywhere, with an output-stage crowbar current: its low latch
node floats); ret_n holds while A keeps the value it had but loses it at about half the corners
once A changes (its high side then hangs on MP1S / MP2S, whose gates are A and VDDL);
ret_b holds in every state at every corner and draws only leakage, the same order as
the hs buf_1's; ls_lh_en_1 drops a held 1. The transient alone would not have told ret_a
and ret_n from ret_b everywhere: a floating node keeps its charge over the tens of ns
simulated. (`--no-tran` runs the DC continuation only.)

### The staged cells: ret/cells/ls_lh_en_ret_1, ls_lh_en_ret_2
ret_b drawn with the cellkit (`ugdc.cellkit.shifter.draw(retention=...)`; every library
cell's GDS is unchanged by that parameter), with hand-written CDLs. When drawn in cells/
they passed Magic and KLayout DRC (0 between kit taps and in the abutment array), LVS,
extraction and audit, and `ret/retention_check.py` (PEX, tt and ss: X held through SLEEP
with A moving and VDDL off, released without a glitch; ls_lh_en_1 as the negative
control, failing the hold of a 1). They are kept here, outside cells/, because the
library cannot yet describe a cell that holds: to join it (and move the test back to
tests/), `ugdc.spec` must read `RETENTION`; the characterization plan needs the latch's
arcs (A -> X while SLEEP = 0, SLEEP falling -> X, setup/hold of A to SLEEP rising) and
must reach the SLEEP = 1 states from SLEEP = 0 (a fresh operating point of a bistable
lands anywhere); the truth table must expect the held value; the Verilog views must be a
latch; the Liberty a `latch ("IQ","IQN") { enable : "!SLEEP"; data_in : "A"; }` with X =
IQ and a power_down_function without VDDL; then an instance in the block.
