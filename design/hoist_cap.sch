v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {6.5 x 6.5 um, about 89 fF nominal. Lifts the pulse at ff, 90 C
from the drain floor into the 8 to 12 us window.} 60 -60 0 0 0.3 0.3 {}
C {devices/iopin.sym} -160 -60 0 1 {name=p1 lab=SENSE}
C {devices/iopin.sym} -160 0 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p3 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 0 30 0 1 {name=p4 sig_type=std_logic lab=VSS}
