"""Gate-level simulation (Icarus) of the routed netlist against TESTBENCH, with our cells'
Verilog models and functional models of the hs cells written from the kit Liberty."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths
from ..errors import UgdcError
from ..fsio import write_text_atomic
from .common import HS_LIB, _masters, _run, final, out_dir

def _vexpr(f: str) -> str:
    """A Liberty function as a Verilog expression (! * + ^ & | and juxtaposed AND)."""
    f = f.replace("!", "~").replace("*", "&").replace("+", "|")
    f = re.sub(r"(\w|\))\s+(?=[\w(~])", r"\1 & ", f.strip())
    return f


def liberty_models(masters, lib: Path) -> str:
    """Zero-delay functional Verilog models of kit cells, written from the kit Liberty's
    function and ff groups: the sky130 hs Verilog models are not installed here (only hd's
    under $PDK_ROOT/libs.ref), so these stand in for them."""
    from ..libread import parse
    top = parse(lib.read_text())
    cells = {g.args[0]: g for g in top.groups("cell")}
    out = ["// Functional models from the kit Liberty; written by ugdc.block; do not edit.",
           "`timescale 1ns / 1ps"]
    for m in masters:
        g = cells.get(m)
        if g is None:
            raise UgdcError(f"{m} not in {lib.name}")
        pins = [(p.args[0], p.attr("direction")) for p in g.groups("pin")]
        body = []
        ffs = g.groups("ff")
        for ff in ffs:
            iq, iqn = ff.args[0], ff.args[1]
            clk = ff.attr("clocked_on")
            edge = "negedge" if clk.strip().startswith("!") else "posedge"
            clk = clk.strip().lstrip("!")
            if ff.attr("clear") or ff.attr("preset"):
                raise UgdcError(f"{m}: ff with clear/preset not modelled")
            body += [f"    reg {iq};", f"    wire {iqn} = ~{iq};",
                     f"    always @({edge} {clk}) {iq} <= {_vexpr(ff.attr('next_state'))};"]
        if g.groups("latch") or g.groups("statetable"):
            raise UgdcError(f"{m}: latch/statetable not modelled")
        for p in g.groups("pin"):
            fn = p.attr("function")
            if p.attr("direction") == "output":
                if fn is None:
                    raise UgdcError(f"{m}/{p.args[0]}: output with no function")
                body.append(f"    assign {p.args[0]} = {_vexpr(fn)};")
        ports = ", ".join(n for n, _ in pins)
        decl = [f"    {d} {n};" for n, d in pins]
        out += [f"module {m} ({ports});"] + decl + body + ["endmodule", ""]
    return "\n".join(out)


TESTBENCH = """\
`timescale 1ns / 1ps
// Drives ugdc_block: the VDDL-side clock (clk_l, and the same clock on clkf_l) and data,
// and the VPWR enables, in phases: all awake; the enabled shifters asleep (d[7:5] = 0);
// all outputs isolated; each isolation enable alone; then random enables. Stimulus
// changes just after the falling clock edge (isoclk_2: SLEEP only while CLK is low).
// Checked every cycle once the pipeline d -> s1 -> s2 -> s3 = s2 ^ rotl(s2) -> s4 is full:
//   q[2,0] = s4 & iso_sleep_b (isoand), q[3,1] = s4 & !iso_sleep (isoandb),
//   q[6,4] = s4 | iso_sleep (isoor), q[7,5] = s4 | !iso_sleep_b (isoorb),
//   q_l = {s4[4], s4[3], s4[2], s4[5], s4[0]} (ls_hl, lsclk_hl), clk_o = clk & !iso_sleep (isoclk, high phase and low).
module tb;
    reg clk_l = 0;
    wire clkf_l = clk_l;
    reg [7:0] d_l = 0;
    reg ls_sleep = 0, iso_sleep = 0, iso_sleep_b = 1;
    wire [7:0] q;
    wire clk_o;
    wire [4:0] q_l;
    ugdc_block dut (.clk_l(clk_l), .clkf_l(clkf_l), .d_l(d_l), .ls_sleep(ls_sleep),
                    .iso_sleep(iso_sleep), .iso_sleep_b(iso_sleep_b),
                    .q(q), .clk_o(clk_o), .q_l(q_l));
    reg [7:0] e1, e2, e3, e4, eq;
    integer i, checked = 0, clk_edges = 0, clamped = 0, fwd = 0, held = 0, slept = 0;
    integer seed = 1;   // the stated seed of every $random (README: fixed seeds)
    integer err_q = 0, err_clamp = 0, err_ql = 0, err_clk = 0;
    always #5 clk_l = ~clk_l;
    always @(posedge dut.clk) clk_edges = clk_edges + 1;   // the shifted clock
    initial begin
        e1 = 0; e2 = 0; e3 = 0; e4 = 0;
        for (i = 0; i < 240; i = i + 1) begin
            @(negedge clk_l) begin
                d_l = $random(seed);
                ls_sleep    = (i >= 40 && i < 70)  || (i >= 200 && $random(seed) % 2);
                iso_sleep   = (i >= 90 && i < 120) || (i >= 150 && i < 170)
                              || (i >= 200 && $random(seed) % 2);
                iso_sleep_b = !((i >= 90 && i < 120) || (i >= 130 && i < 150)
                              || (i >= 200 && $random(seed) % 2));
            end
            #1 if (clk_o !== 1'b0) begin
                err_clk = err_clk + 1;
                if (err_clk < 5) $display("CLK_O cycle %0d: %b while clk_l is low", i, clk_o);
            end
            @(posedge clk_l) begin
                e4 = e3; e3 = e2 ^ {e2[6:0], e2[7]}; e2 = e1;
                e1 = ls_sleep ? (d_l & 8'h1f) : d_l;
                slept = slept + (ls_sleep && (d_l & 8'he0) != 0);
            end
            #1;
            if (clk_o !== !iso_sleep) begin
                err_clk = err_clk + 1;
                if (err_clk < 5) $display("CLK_O cycle %0d: %b, iso_sleep %b", i, clk_o, iso_sleep);
            end
            if (iso_sleep) held = held + 1; else fwd = fwd + 1;
            if (i >= 4) begin
                checked = checked + 1;
                // bits 0, 2, 5, 7 isolated by iso_sleep_b = 0, bits 1, 3, 4, 6 by
                // iso_sleep = 1; bits 3:0 clamp to 0, bits 7:4 to 1
                eq = (e4 & ~({8{!iso_sleep_b}} & 8'ha5) & ~({8{iso_sleep}} & 8'h5a))
                     | (8'hf0 & (({8{!iso_sleep_b}} & 8'ha5) | ({8{iso_sleep}} & 8'h5a)));
                if (!iso_sleep_b || iso_sleep) begin
                    clamped = clamped + 1;
                    if ((!iso_sleep_b && (q & 8'ha5) !== 8'ha0)
                        || (iso_sleep && (q & 8'h5a) !== 8'h50)) begin
                        err_clamp = err_clamp + 1;
                        if (err_clamp < 5) $display("CLAMP cycle %0d: q=%h sleep=%b sleep_b=%b",
                                                    i, q, iso_sleep, iso_sleep_b);
                    end
                end
                if (q !== eq) begin
                    err_q = err_q + 1;
                    if (err_q < 5) $display("MISMATCH cycle %0d: q=%h expected %h", i, q, eq);
                end
                if (q_l !== {e4[4], e4[3], e4[2], e4[5], e4[0]}) begin
                    err_ql = err_ql + 1;
                    if (err_ql < 5) $display("Q_L cycle %0d: q_l=%b expected %b", i, q_l,
                                             {e4[4], e4[3], e4[2], e4[5], e4[0]});
                end
            end
        end
        $display("UGDC-SIM checked=%0d errors=%0d clk_edges=%0d clamped=%0d fwd=%0d held=%0d slept=%0d",
                 checked, err_q + err_clamp + err_ql + err_clk, clk_edges, clamped, fwd, held, slept);
        $display("UGDC-SIM-ERRORS q=%0d clamp=%0d q_l=%0d clk_o=%0d", err_q, err_clamp, err_ql, err_clk);
        $finish;
    end
endmodule
"""


@dataclass
class SimResult:
    checked: int
    errors: int
    clk_edges: int
    log: str
    clamped: int = 0       # cycles checked with an output isolated
    fwd: int = 0           # cycles clk_o was checked to follow the clock
    held: int = 0          # cycles clk_o was checked held low
    slept: int = 0         # cycles the enabled shifters blocked a 1
    kinds: dict = field(default_factory=dict)   # errors by kind: q, clamp, q_l, clk_o

    @property
    def ok(self) -> bool:
        return (self.checked > 0 and self.errors == 0 and self.clk_edges >= self.checked
                and min(self.clamped, self.fwd, self.held, self.slept) > 0)


def run_sim(netlist: Path, testbench: str, d: Path) -> str:
    """Icarus Verilog in folder d: netlist, our cells' models (cells/*/ugdc__*.v) and
    Liberty-derived hs models, against testbench (Verilog text); the simulation's log."""
    d.mkdir(parents=True, exist_ok=True)
    masters = _masters(netlist)
    hs = [m for m in masters if m.startswith("sky130_fd_sc_hs__")]
    models = d / "hs_models.v"
    write_text_atomic(models, liberty_models(hs, paths.kit_file(HS_LIB)))
    ours = []
    for m in masters:
        if m.startswith("ugdc__"):
            v = paths.CELLS / m.split("__", 1)[1] / f"{m}.v"
            if not v.is_file():
                raise UgdcError(f"no Verilog model for {m} at {v}")
            ours.append(v)
    tb = d / "tb.v"
    write_text_atomic(tb, testbench)
    vvp = d / f"{netlist.stem}.vvp"
    vvp.unlink(missing_ok=True)
    p = _run([paths.tool("iverilog"), "-g2005", "-o", str(vvp), str(tb), str(netlist),
              str(models)] + [str(v) for v in ours], "iverilog")
    if p.returncode != 0 or not vvp.is_file():
        raise UgdcError(f"iverilog failed: {(p.stdout + p.stderr).strip().splitlines()[:3]}")
    r = _run([paths.tool("vvp"), "-n", str(vvp)], "vvp", cwd=d)
    log = r.stdout + r.stderr
    write_text_atomic(d / f"{netlist.stem}.sim.log", log)
    if r.returncode != 0:
        raise UgdcError(f"vvp exit {r.returncode}: {log.strip().splitlines()[-3:]}")
    return log


def sim_counts(log: str, fields, kinds) -> tuple:
    """({field: n}, {kind: n}) of a simulation log's two result lines, UGDC-SIM with
    `fields` and UGDC-SIM-ERRORS with `kinds`, each in that order. A log without either
    line (the simulation stopped short), with another shape of it, or whose errors by
    kind do not add up to its errors is an error: never a count of 0."""
    lines = {}
    for tag, names in (("UGDC-SIM", fields), ("UGDC-SIM-ERRORS", kinds)):
        got = re.findall(rf"^{tag} (.*)$", log, re.M)
        m = re.fullmatch(" ".join(rf"{n}=(\d+)" for n in names), got[0].strip()) \
            if len(got) == 1 else None
        if not m:
            raise UgdcError(f"simulation gave no readable {tag} line (want "
                            f"{' '.join(n + '=N' for n in names)}): "
                            f"{got or log.strip().splitlines()[-3:]}")
        lines[tag] = dict(zip(names, map(int, m.groups())))
    counts, by_kind = lines["UGDC-SIM"], lines["UGDC-SIM-ERRORS"]
    if sum(by_kind.values()) != counts["errors"]:
        raise UgdcError(f"simulation: errors={counts['errors']} but by kind {by_kind}")
    return counts, by_kind


FIELDS = ("checked", "errors", "clk_edges", "clamped", "fwd", "held", "slept")
KINDS = ("q", "clamp", "q_l", "clk_o")


def parse(log: str) -> SimResult:
    """TESTBENCH's log as a SimResult (sim_counts: a log cut short is an error)."""
    counts, kinds = sim_counts(log, FIELDS, KINDS)
    return SimResult(log=log, kinds=kinds, **counts)


def sim(netlist: Path = None) -> SimResult:
    """Icarus Verilog: the routed netlist (6_final.v), our cells' models (cells/*/ugdc__*.v)
    and Liberty-derived hs models, against TESTBENCH."""
    netlist = netlist or final("6_final.v")
    return parse(run_sim(netlist, TESTBENCH, out_dir() / "sim"))
