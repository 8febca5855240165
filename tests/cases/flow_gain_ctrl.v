module gain_ctrl(phi1, gain, rst_n, x8, ready, preset);
  input phi1;
  wire phi1;
  input gain;
  wire gain;
  input rst_n;
  wire rst_n;
  output x8;
  wire x8;
  output ready;
  wire ready;
  output preset;
  wire preset;
  wire _0_;
  wire \gain_sync[0] ;
  wire \gain_sync[1] ;
  wire \reset_sync[0] ;
  wire \reset_sync[1] ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(\reset_sync[1] ),
    .Y(preset)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 \gain_sync[0]$_DFF_PN0_  (
    .CLK(phi1),
    .D(gain),
    .Q(\gain_sync[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \gain_sync[1]$_DFF_PN0_  (
    .CLK(phi1),
    .D(\gain_sync[0] ),
    .Q(\gain_sync[1] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \ready$_DFF_PN0_  (
    .CLK(phi1),
    .D(\reset_sync[1] ),
    .Q(ready),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \reset_sync[0]$_DFF_PN0_  (
    .CLK(phi1),
    .D(_0_),
    .Q(\reset_sync[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \reset_sync[1]$_DFF_PN0_  (
    .CLK(phi1),
    .D(\reset_sync[0] ),
    .Q(\reset_sync[1] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 \x8$_DFF_PN0_  (
    .CLK(phi1),
    .D(\gain_sync[1] ),
    .Q(x8),
    .RESET_B(rst_n)
  );
endmodule
