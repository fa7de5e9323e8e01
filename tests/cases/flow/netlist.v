module wake_control (pd,
    ready,
    track_drive);
 input pd;
 output ready;
 input track_drive;

 wire _02_;
 wire \count[0] ;
 wire [1:0] sum;
 wire net2;

 // reset from pd
 sky130_fd_sc_hd__inv_1 _09_ (.A(pd),
    .Y(_02_));
 sky130_fd_sc_hd__dfrtn_1 \count[0]$_DFFE_NP0P_  (.D(sum[0]),
    .Q(\count[0] ),
    .RESET_B(_02_),
    .CLK_N(track_drive));
 sky130_fd_sc_hd__ha_1 _10_ (.A(\count[0] ),
    .B(\count[0] ),
    .SUM(sum[0]));
 sky130_fd_sc_hd__dfrtn_1 \ready$_DFF_NP0_  (.D(sum[1]),
    .Q(net2),
    .RESET_B(_02_),
    .CLK_N(track_drive));
 sky130_fd_sc_hd__ha_1 _11_ (.A(net2),
    .B(\count[0] ),
    .COUT(),
    .SUM(sum[1]));
 sky130_fd_sc_hd__inv_1 output2 (.A(net2),
    .Y(ready));
 sky130_ef_sc_hd__decap_12 DECAP_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
endmodule
