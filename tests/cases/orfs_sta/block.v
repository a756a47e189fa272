// A small block for tests/test_orfs_sta.py, written by hand (not a flow's output): a VDDL
// clock up through a clock shifter into two hs flip-flops, VDDL data up through a data
// shifter, the registered output out through an isolation cell (clamp 0 while
// iso_sleep_b is 0). Supply pins are left out, as in a flow's 6_final.v. The isolation
// cell's instance name is escaped, as a flow writes hierarchical names, and a spare
// cell that no Liberty file has is commented out twice: orfs/ugdc_sta.tcl must see the
// one and not the other.
module ugdc_orfs_sta_case (clk_l, d_l, iso_sleep_b, q);
  input clk_l;          // VDDL swing
  input d_l;            // VDDL swing
  input iso_sleep_b;
  output q;
  wire clk, d, q0, q1;
  ugdc__lsclk_lh_4 u_ls_clk (.A(clk_l), .X(clk));
  ugdc__ls_lh_1 u_ls_d (.A(d_l), .X(d));
  // ugdc__nokit_1 u_spare (.A(d_l), .X());
  sky130_fd_sc_hs__dfxtp_1 u_ff0 (.CLK(clk), .D(d), .Q(q0));
  sky130_fd_sc_hs__dfxtp_1 u_ff1 (.CLK(clk), .D(q0), .Q(q1));
  /* a second spare:
  ugdc__nokit_1 u_spare2 (.A(q1), .X());
  */
  ugdc__isoand_1 \u_out/iso  (.A(q1), .SLEEP_B(iso_sleep_b), .X(q));
endmodule
