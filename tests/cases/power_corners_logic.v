module hoist_logic (busy,
    clk,
    cmp,
    req,
    rst_n,
    count);
 output busy;
 input clk;
 input cmp;
 input req;
 input rst_n;
 output [1:0] count;

 wire \ctrl.clk ;
 wire net1;

 sky130_fd_sc_hd__or2_1 clock_gate (.A(clk),
    .B(net1),
    .X(\ctrl.clk ));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(req),
    .Q(count[0]),
    .RESET_B(rst_n),
    .CLK(\ctrl.clk ));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(cmp),
    .X(net1));
 sky130_fd_sc_hd__inv_1 _1_ (.A(net1),
    .Y(busy));
endmodule
