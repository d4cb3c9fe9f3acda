v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=MID}
C {devices/ipin.sym} -360 -80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RD1
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 30 1 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RT1
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 3 0 {name=l4 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 200 30 1 0 {name=l5 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RB1
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 3 0 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 400 30 1 0 {name=l8 sig_type=std_logic lab=BOT1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RB2
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 3 0 {name=l10 sig_type=std_logic lab=BOT1}
C {devices/lab_pin.sym} 600 30 1 0 {name=l11 sig_type=std_logic lab=BOT2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RT2
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 3 0 {name=l13 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 800 30 1 0 {name=l14 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RT3
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 3 0 {name=l16 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 1000 30 1 0 {name=l17 sig_type=std_logic lab=TOP3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RB3
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 3 0 {name=l19 sig_type=std_logic lab=BOT2}
C {devices/lab_pin.sym} 1200 30 1 0 {name=l20 sig_type=std_logic lab=BOT3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=RB4
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 3 0 {name=l22 sig_type=std_logic lab=BOT3}
C {devices/lab_pin.sym} 1400 30 1 0 {name=l23 sig_type=std_logic lab=BOT4}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RT4
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 3 0 {name=l25 sig_type=std_logic lab=TOP3}
C {devices/lab_pin.sym} 1600 30 1 0 {name=l26 sig_type=std_logic lab=TOP4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RT5
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -30 3 0 {name=l28 sig_type=std_logic lab=TOP4}
C {devices/lab_pin.sym} 1800 30 1 0 {name=l29 sig_type=std_logic lab=TOP5}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RB5
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -30 3 0 {name=l31 sig_type=std_logic lab=BOT4}
C {devices/lab_pin.sym} 2000 30 1 0 {name=l32 sig_type=std_logic lab=BOT5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RB6
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 290 3 0 {name=l34 sig_type=std_logic lab=BOT5}
C {devices/lab_pin.sym} 0 350 1 0 {name=l35 sig_type=std_logic lab=BOT6}
C {devices/lab_pin.sym} -20 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 320 0 0 {name=RT6
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 290 3 0 {name=l37 sig_type=std_logic lab=TOP5}
C {devices/lab_pin.sym} 200 350 1 0 {name=l38 sig_type=std_logic lab=TOP6}
C {devices/lab_pin.sym} 180 320 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 320 0 0 {name=RT7
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 290 3 0 {name=l40 sig_type=std_logic lab=TOP6}
C {devices/lab_pin.sym} 400 350 1 0 {name=l41 sig_type=std_logic lab=TOP7}
C {devices/lab_pin.sym} 380 320 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 320 0 0 {name=RB7
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 290 3 0 {name=l43 sig_type=std_logic lab=BOT6}
C {devices/lab_pin.sym} 600 350 1 0 {name=l44 sig_type=std_logic lab=BOT7}
C {devices/lab_pin.sym} 580 320 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 320 0 0 {name=RB8
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 290 3 0 {name=l46 sig_type=std_logic lab=BOT7}
C {devices/lab_pin.sym} 800 350 1 0 {name=l47 sig_type=std_logic lab=BOT8}
C {devices/lab_pin.sym} 780 320 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 320 0 0 {name=RT8
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 290 3 0 {name=l49 sig_type=std_logic lab=TOP7}
C {devices/lab_pin.sym} 1000 350 1 0 {name=l50 sig_type=std_logic lab=TOP8}
C {devices/lab_pin.sym} 980 320 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 320 0 0 {name=RT9
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 290 3 0 {name=l52 sig_type=std_logic lab=TOP8}
C {devices/lab_pin.sym} 1200 350 1 0 {name=l53 sig_type=std_logic lab=TOP9}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 320 0 0 {name=RB9
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 290 3 0 {name=l55 sig_type=std_logic lab=BOT8}
C {devices/lab_pin.sym} 1400 350 1 0 {name=l56 sig_type=std_logic lab=BOT9}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 320 0 0 {name=RB10
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 290 3 0 {name=l58 sig_type=std_logic lab=BOT9}
C {devices/lab_pin.sym} 1600 350 1 0 {name=l59 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 320 0 0 {name=RT10
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 290 3 0 {name=l61 sig_type=std_logic lab=TOP9}
C {devices/lab_pin.sym} 1800 350 1 0 {name=l62 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 320 0 0 {name=RD2
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 290 3 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 350 1 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 320 0 0 {name=M1
L=0.15
W=8
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 290 3 0 {name=l67 sig_type=std_logic lab=FOOT}
C {devices/lab_pin.sym} 2320 350 1 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 320 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l70 sig_type=std_logic lab=EN}
T {ARRAY ORDER} -20 -330 0 0 0.4 0.4 {}
T {Strips are placed in this order, left to right, row after row. Top half RT and bottom half RB
alternate in pairs (ABBA), so both halves share one centroid. RD1 and RD2 are dummies on VSS.
A 0.4 VREF tap would take 8 strips on top and 12 below without changing the unit.} -20 -270 0 0 0.25 0.25 {}
T {UNIT STRIP} -20 430 0 0 0.4 0.4 {}
T {L = 30 gives about 30.8 k a strip at tt and 27 C, so the string stays above 500 k at ff and 0 C.
Minimum width keeps the strip capacitance low and MID settles in about 20 ns. Width 0.69 would
halve the mismatch but settles about three times slower.} -20 490 0 0 0.25 0.25 {}
T {FOOT SWITCH} 2240 120 0 0 0.4 0.4 {}
T {Its on-resistance adds to the bottom half.
W = 8 keeps it near 100 ohm at 1.62 V, so the
ratio sits 0.013 to 0.016% high and moves by
less than 0.01% over corner, temperature and VDD.
Minimum L for low on-resistance. Off leakage
is about 13 pA at ff and 90 C.} 2240 410 0 0 0.25 0.25 {}
