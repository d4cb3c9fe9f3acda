v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -900 -260 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} -900 -220 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -900 -180 0 1 {name=p4 lab=IBIAS}
C {devices/opin.sym} -900 -140 0 1 {name=p5 lab=CMP}
C {devices/iopin.sym} -900 -100 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -900 -60 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -300 0 0 {name=MB L=4 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l1 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {two 1 um fingers at L = 4 carry the 1 uA reference;
unit finger shared with MT and M6} -640 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MU L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {parks PB at VDD in idle} -330 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -120 0 0 {name=MS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -120 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -580 -150 0 1 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -580 -90 0 1 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -580 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {opens the diode leg in idle,
so IBIAS falls to VSS and the sink carries nothing} -520 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 0 {name=MT L=4 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {1:1 with MB, 1 uA tail} -30 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -120 0 0 {name=M1 L=2 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l17 sig_type=std_logic lab=INM}
C {devices/lab_pin.sym} -180 -90 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M2 L=2 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l21 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l22 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l24 sig_type=std_logic lab=TAIL}
T {W/L = 15 keeps the pair near weak inversion at 0.5 uA;
60 um2 each sets sigma Vth near 2 mV (Avt 10.9 mV um).
The n-well sits on TAIL, so no body effect at ss, 0 C} 90 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=M4 L=6 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 60 0 0 {name=l25 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} -180 30 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -180 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 L=6 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l29 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 30 0 1 {name=l30 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {3 x 6 um: strong inversion keeps its gm and mismatch low against the pair,
and the high knee starts OUT close to the gain-stage trip.
A larger area adds triode gate charge on OUT and slows the edge} 90 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=MC L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 60 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -380 30 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -380 90 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {holds OUT low in idle.
For about 0.2 us after EN rises, TAIL charges and lifts OUT through
the drain junctions of M1, so CMP can pulse high inside precharge} -620 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l37 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l38 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {one unit finger, 0.5 uA,
drawn only after the trip} 460 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l41 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l42 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {X high in idle, so CMP is low} 770 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -120 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l46 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {small lvt device: trips at 0.5 to 0.62 V over corners,
below NM, with little load on OUT} 570 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M8 L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l50 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=M7 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l54 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {L = 0.35 against leakage at ff, 90 C} 1070 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 60 0 0 {name=l57 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l58 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 240 0 0 {name=l61 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l62 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l64 sig_type=std_logic lab=VSS}
