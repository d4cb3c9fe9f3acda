v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {400 um of width in all sets the leakage. The drains alone add about 0.46 fF per um,
a floor near 6.8 us at ff, 90 C, and the MIM lifts the pulse to about 10 us.} -160 -220 0 0 0.3 0.3 {}
T {W = 100, nf = 20: 5 um fingers, ten shared drain strips and eleven source strips.
L = 0.5 rather than minimum, for less DIBL and more gate area against mismatch.
Four wide devices, not many small ones, so the gmin shunts stay far below the leakage at ss, 0 C.} -160 140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -220 -60 0 1 {name=p1 lab=SENSE}
C {devices/iopin.sym} -220 0 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p11 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 0 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=0.5 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=p21 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 0 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 30 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M3 L=0.5 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=p31 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 460 0 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 30 0 1 {name=p34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M4 L=0.5 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=p41 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 700 0 0 0 {name=p42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 30 0 1 {name=p44 sig_type=std_logic lab=VSS}
