// A user's small design, written to try the ORFS fragment (orfs/ugdc.mk) as a new user
// would: a clock from the VDDL domain through a clock shifter into hs flip-flops, four
// data bits up through ls_lh_1, and one isolation cell of each polarity on the outputs.
module ugdc_user (
    input        clk_l,   // VDDL clock
    input  [3:0] d_l,     // VDDL data
    input        iso,     // isolate (active high), VPWR
    input        iso_b,   // isolate (active low), VPWR
    output [3:0] q
);
    wire       clk;
    wire [3:0] d;
    reg  [3:0] r1, r2;

    ugdc__lsclk_lh_4 u_clk (.A(clk_l), .X(clk));
    ugdc__ls_lh_1 u_d0 (.A(d_l[0]), .X(d[0]));
    ugdc__ls_lh_1 u_d1 (.A(d_l[1]), .X(d[1]));
    ugdc__ls_lh_1 u_d2 (.A(d_l[2]), .X(d[2]));
    ugdc__ls_lh_1 u_d3 (.A(d_l[3]), .X(d[3]));

    always @(posedge clk) begin
        r1 <= d;
        r2 <= r1 ^ {r1[2:0], r1[3]};
    end

    ugdc__isoand_1  u_q0 (.A(r2[0]), .SLEEP_B(iso_b), .X(q[0]));  // 0 while iso_b = 0
    ugdc__isoandb_1 u_q1 (.A(r2[1]), .SLEEP(iso),     .X(q[1]));  // 0 while iso = 1
    ugdc__isoor_1   u_q2 (.A(r2[2]), .SLEEP(iso),     .X(q[2]));  // 1 while iso = 1
    ugdc__isoorb_1  u_q3 (.A(r2[3]), .SLEEP_B(iso_b), .X(q[3]));  // 1 while iso_b = 0
endmodule
