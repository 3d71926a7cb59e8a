v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=BUS dir=inout}
L 4 -120 -120 -100 -120 {}
T {BUS} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSTEP dir=in}
L 4 -120 -80 -100 -80 {}
T {VSTEP} -95 -86 0 0 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=OUT dir=out}
L 4 120 -120 100 -120 {}
T {OUT} 95 -126 0 1 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RST dir=in}
L 4 -120 -40 -100 -40 {}
T {RST} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM3 dir=in}
L 4 -120 0 -100 0 {}
T {TRIM3} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TRIM2 dir=in}
L 4 -120 40 -100 40 {}
T {TRIM2} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM1 dir=in}
L 4 -120 80 -100 80 {}
T {TRIM1} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM0 dir=in}
L 4 -120 120 -100 120 {}
T {TRIM0} -95 114 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=IBIAS dir=inout}
L 4 -60 180 -60 160 {}
T {IBIAS} -64 145 0 0 0.15 0.15 {}
B 5 -62.5 -182.5 -57.5 -177.5 {name=VDD dir=inout}
L 4 -60 -180 -60 -160 {}
T {VDD} -64 -155 0 0 0.15 0.15 {}
B 5 -22.5 177.5 -17.5 182.5 {name=VSS dir=inout}
L 4 -20 180 -20 160 {}
T {VSS} -24 145 0 0 0.15 0.15 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
