VERSION 5.8 ;
DESIGN hoist_logic ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 10 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 1840 2720 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 2300 2720 ) N ;
    - DECAP_0_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 2760 2720 ) N ;
    - DECAP_0_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 4140 2720 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5520 2720 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 5980 2720 ) N ;
    - clock_gate sky130_fd_sc_hd__or2_1 + PLACED ( 6900 2720 ) N ;
    - count\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 8280 2720 ) N ;
    - hold1 sky130_fd_sc_hd__dlygate4sd3_1 + PLACED ( 17020 2720 ) N ;
END COMPONENTS
END DESIGN
