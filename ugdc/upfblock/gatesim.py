"""Gate-level simulation (Icarus) of the second block's routed netlist: the VDDL clock
clk_l and reset drive u_l; the test bench keeps its own model of the block at clk_l's
edges (u_l's counter, LFSR and d register; u_h and the top register on the divided clock)
and checks, every clk_l cycle once out of reset: clk_o is the divided clock (through the
clock shifter and the clock tree), q follows the model (data through the inserted
low-to-high shifters, hold back through the inserted high-to-low shifters), and q is 0
wherever the top register took u_h's outputs while iso was 1 (the inserted isoandb
cells). The runner is the first block's (ugdc.block.gatesim.run_sim)."""
from dataclasses import dataclass, field
from pathlib import Path

from ..block.gatesim import run_sim, sim_counts
from .common import BASE, WIDTH

TESTBENCH = """\
`timescale 1ns / 1ps
// ugdc_upf's test bench (written by ugdc.upfblock.gatesim). Inputs change on clk_l's
// falling edge. Phases: reset; running; hold_in (the LFSR stops, through ls_hl); iso
// (u_h's outputs clamped to 0 through isoandb); both; then random hold_in and iso.
module tb;
    localparam W = __W__;
    reg clk_l = 0, rst_l = 1, rst = 1, hold_in = 0, iso = 0;
    wire [W-1:0] q;
    wire clk_o;
    ugdc_upf dut (.clk_l(clk_l), .rst_l(rst_l), .rst(rst), .hold_in(hold_in), .iso(iso),
                  .q(q), .clk_o(clk_o));
    // the model, on clk_l's rising edges
    reg [1:0] cnt;
    reg [W-1:0] lfsr, d_r, qm, qr;
    reg hold_m, iso_at;
    wire fb = lfsr[W-1];
    integer i, checked = 0, clk_edges = 0, isolated = 0, held = 0, changes = 0;
    integer seed = 1;   // the stated seed of every $random (README: fixed seeds)
    integer err_q = 0, err_clamp = 0, err_clk = 0;
    reg [W-1:0] last_q;
    always #5 clk_l = ~clk_l;
    always @(posedge clk_o) clk_edges = clk_edges + 1;
    always @(posedge clk_l) begin
        // u_h and the top register, on the divided clock's rising edge (cnt 1 -> 2)
        if (!rst_l && cnt == 2'd1) begin
            hold_m <= hold_in;
            qm <= rst ? {W{1'b0}} : d_r ^ {qm[W-2:0], qm[W-1]};
            qr <= qm & ~{W{iso}};
            iso_at <= iso;
        end
        if (rst_l) begin
            cnt <= 0; lfsr <= 1; d_r <= 0;
        end else begin
            cnt <= cnt + 2'd1;
            d_r <= lfsr;
            if (cnt == 2'd3 && !hold_m)
                lfsr <= {lfsr[W-2:0], 1'b0} ^ ({W{fb}} & 'h1d);
        end
    end
    initial begin
        for (i = 0; i < 400; i = i + 1) begin
            @(negedge clk_l);
            rst_l   = i < 6;
            rst     = i < 24;
            hold_in = (i >= 120 && i < 160) || (i >= 240 && i < 260) || (i >= 300 && $random(seed) % 2);
            iso     = (i >= 180 && i < 220) || (i >= 240 && i < 260) || (i >= 300 && $random(seed) % 2);
            #1;
            if (i >= 40) begin
                checked = checked + 1;
                if (clk_o !== cnt[1]) begin
                    err_clk = err_clk + 1;
                    if (err_clk < 5) $display("CLK_O cycle %0d: %b, want %b", i, clk_o, cnt[1]);
                end
                if (q !== qr) begin
                    if (iso_at) err_clamp = err_clamp + 1; else err_q = err_q + 1;
                    if (err_q + err_clamp < 5)
                        $display("Q cycle %0d: %h, want %h (isolated %b)", i, q, qr, iso_at);
                end
                if (iso_at) isolated = isolated + 1;
                if (hold_m) held = held + 1;
                if (q !== last_q) changes = changes + 1;
                last_q = q;
            end
        end
        $display("UGDC-SIM checked=%0d errors=%0d clk_edges=%0d isolated=%0d held=%0d changes=%0d",
                 checked, err_q + err_clamp + err_clk, clk_edges, isolated, held, changes);
        $display("UGDC-SIM-ERRORS q=%0d clamp=%0d clk_o=%0d", err_q, err_clamp, err_clk);
        $finish;
    end
endmodule
"""


@dataclass
class SimResult:
    checked: int
    errors: int
    clk_edges: int          # rising edges of clk_o
    isolated: int           # cycles checked with q taken while iso was 1
    held: int               # cycles checked with hold on (the LFSR stopped)
    changes: int            # cycles checked in which q changed
    log: str
    kinds: dict = field(default_factory=dict)   # errors by kind: q, clamp, clk_o

    @property
    def ok(self) -> bool:
        return (self.checked > 0 and self.errors == 0 and self.clk_edges * 4 >= self.checked
                and min(self.isolated, self.held, self.changes) > 0)


def flat_netlist(design=BASE, lay=None) -> Path:
    """The flat netlist of the routed block (layout.flat_verilog: 6_final.v's modules miss
    the inserted cells' nets), <design's build folder>/sim/ugdc_upf.flat.v."""
    from ..fsio import write_text_atomic
    from .layout import dump, flat_verilog
    out = design.out_dir() / "sim" / f"{design.name}.flat.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    write_text_atomic(out, flat_verilog(lay or dump(design)))
    return out


def sim(netlist: Path = None, design=BASE, width: int = None) -> SimResult:
    """The test bench on netlist (default: flat_netlist(design))."""
    netlist = netlist or flat_netlist(design)
    width = width or WIDTH[design.work.rsplit("/", 1)[-1]]
    return parse(run_sim(netlist, TESTBENCH.replace("__W__", str(width)),
                         design.out_dir() / "sim"))


def parse(log: str) -> SimResult:
    """TESTBENCH's log as a SimResult (a log cut short is an error: sim_counts)."""
    counts, kinds = sim_counts(log, ("checked", "errors", "clk_edges", "isolated", "held",
                                     "changes"), ("q", "clamp", "clk_o"))
    return SimResult(log=log, kinds=kinds, **counts)
