// ugdc_block: a small mixed-supply block built with ORFS on sky130_fd_sc_hs rows.
// The clock and an 8-bit data bus arrive in the VDDL domain; each crosses into VPWR
// through one of our level shifters, instantiated here by hand (synthesis never picks
// a ugdc cell: they are dont_use in config.mk, and kept through dont_touch).
// A 4-stage pipeline of 32 flip-flops, the third stage mixing neighbouring bits,
// drives the outputs through explicit buffers.
//
// Swapping in the cells that are being made is an edit of the four names below
// (e.g. UGDC_CLK_SHIFTER to ugdc__lsclk_lh_2, UGDC_OUT_CELL to an isolation cell,
// which also needs its enable pin wired in the output generate loop).
`define UGDC_CLK_SHIFTER  ugdc__ls_lh_1
`define UGDC_DATA_SHIFTER ugdc__ls_lh_1
`define UGDC_OUT_CELL     sky130_fd_sc_hs__buf_2

module ugdc_block (
    input  wire       clk_l,   // VDDL-domain clock
    input  wire [7:0] d_l,     // VDDL-domain data
    output wire [7:0] q
);
    wire       clk;
    wire [7:0] d;

    // every instance named u_ls_* / u_out_* is a domain-crossing instance for the flow
    `UGDC_CLK_SHIFTER u_ls_clk (.A(clk_l), .X(clk));

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : g_in
            `UGDC_DATA_SHIFTER u_ls_d (.A(d_l[i]), .X(d[i]));
        end
    endgenerate

    reg [7:0] s1, s2, s3, s4;
    always @(posedge clk) begin
        s1 <= d;
        s2 <= s1;
        s3 <= s2 ^ {s2[6:0], s2[7]};
        s4 <= s3;
    end

    generate
        for (i = 0; i < 8; i = i + 1) begin : g_out
            `UGDC_OUT_CELL u_out (.A(s4[i]), .X(q[i]));
        end
    endgenerate
endmodule
