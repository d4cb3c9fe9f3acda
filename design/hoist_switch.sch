v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Minimum size, because its overlap and channel charge land on SENSE at release.
It still settles SENSE to 0.1 mV in about 0.25 us at ss, 0 C.
The n-well sits on VREF, not VDD, to avoid body effect at ss, 0 C.} 80 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -160 -60 0 0 {name=p1 lab=PRE_N}
C {devices/iopin.sym} -160 0 0 1 {name=p2 lab=VREF}
C {devices/iopin.sym} -160 60 0 1 {name=p3 lab=SENSE}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p4 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p5 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=p6 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=p7 sig_type=std_logic lab=SENSE}
