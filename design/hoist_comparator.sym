v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -20 80 -20 100 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 20 80 20 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INM dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=IBIAS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=CMP dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {INP} -75 -45 0 0 0.2 0.2 {}
T {INM} -75 -5 0 0 0.2 0.2 {}
T {EN} -75 35 0 0 0.2 0.2 {}
T {IBIAS} -25 55 0 0 0.2 0.2 {}
T {CMP} 75 -5 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 25 55 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.2 0.2 {}
T {@name} 10 -100 0 0 0.2 0.2 {}
