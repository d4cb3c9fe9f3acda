* PRECHARGE AND ENABLE DRIVERS
* Kit buffers drive PRE_N and EN as the logic's output cells would, with
* precharge for 64 clock periods from t_start.
.param t_start=100n t_release={t_start + 64/fclk}
vpre_input pre_input 0 pwl(0 {supply} {t_start} {supply} {t_start + 1n} 0 {t_release} 0 {t_release + 1n} {supply})
ven_input en_input 0 pwl(0 0 {t_start} 0 {t_start + 1n} {supply})
xpre_buffer pre_input VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2
xen_buffer en_input VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
.csparam t_release={t_release}
.csparam supply={supply}
