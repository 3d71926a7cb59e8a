v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=G dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
T {A} -55 -26 0 0 0.15 0.15 {}
T {B} 55 -26 0 1 0.15 0.15 {}
T {G} -24 -55 0 0 0.15 0.15 {}
T {VDD} 16 -55 0 0 0.15 0.15 {}
T {VSS} -24 45 0 0 0.15 0.15 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
