v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 -40 60 -40 80 {}
L 4 -40 -80 -40 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=IBIAS dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -75 -26 0 0 0.15 0.15 {}
T {INN} -75 14 0 0 0.15 0.15 {}
T {OUT} 75 -26 0 1 0.15 0.15 {}
T {IBIAS} -44 45 0 0 0.15 0.15 {}
T {VDD} -44 -55 0 0 0.15 0.15 {}
T {VSS} -4 45 0 0 0.15 0.15 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
