v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 -60 200 -60 {}
L 4 -200 60 200 60 {}
L 4 -200 -60 -200 60 {}
L 4 200 -60 200 60 {}
L 4 -220 -20 -200 -20 {}
L 4 -220 20 -200 20 {}
L 4 -160 60 -160 80 {}
L 4 -120 60 -120 80 {}
L 4 -80 60 -80 80 {}
L 4 -40 60 -40 80 {}
L 4 0 60 0 80 {}
L 4 40 60 40 80 {}
L 4 -160 -80 -160 -60 {}
L 4 80 60 80 80 {}
B 5 -222.5 -22.5 -217.5 -17.5 {name=TOP dir=inout}
B 5 -222.5 17.5 -217.5 22.5 {name=BOT dir=inout}
B 5 -162.5 77.5 -157.5 82.5 {name=RST dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM2 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=TRIM1 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=TRIM0 dir=in}
B 5 37.5 77.5 42.5 82.5 {name=VREFB dir=inout}
B 5 -162.5 -82.5 -157.5 -77.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {TOP} -195 -26 0 0 0.15 0.15 {}
T {BOT} -195 14 0 0 0.15 0.15 {}
T {RST} -164 45 0 0 0.15 0.15 {}
T {TRIM3} -124 45 0 0 0.15 0.15 {}
T {TRIM2} -84 45 0 0 0.15 0.15 {}
T {TRIM1} -44 45 0 0 0.15 0.15 {}
T {TRIM0} -4 45 0 0 0.15 0.15 {}
T {VREFB} 36 45 0 0 0.15 0.15 {}
T {VDD} -164 -55 0 0 0.15 0.15 {}
T {VSS} 76 45 0 0 0.15 0.15 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
