v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 -100 180 100 180 {}
L 4 -100 -180 -100 180 {}
L 4 100 -180 100 180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -140 120 -140 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 -60 180 -60 200 {}
L 4 -60 -200 -60 -180 {}
L 4 -20 180 -20 200 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=BUS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INN dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSTEP dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=OUT dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RST dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM3 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM1 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM0 dir=in}
B 5 -62.5 197.5 -57.5 202.5 {name=IBIAS dir=inout}
B 5 -62.5 -202.5 -57.5 -197.5 {name=VDD dir=inout}
B 5 -22.5 197.5 -17.5 202.5 {name=VSS dir=inout}
T {BUS} -95 -146 0 0 0.15 0.15 {}
T {INN} -95 -106 0 0 0.15 0.15 {}
T {VSTEP} -95 -66 0 0 0.15 0.15 {}
T {OUT} 95 -146 0 1 0.15 0.15 {}
T {RST} -95 -26 0 0 0.15 0.15 {}
T {TRIM3} -95 14 0 0 0.15 0.15 {}
T {TRIM2} -95 54 0 0 0.15 0.15 {}
T {TRIM1} -95 94 0 0 0.15 0.15 {}
T {TRIM0} -95 134 0 0 0.15 0.15 {}
T {IBIAS} -64 165 0 0 0.15 0.15 {}
T {VDD} -64 -175 0 0 0.15 0.15 {}
T {VSS} -24 165 0 0 0.15 0.15 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
