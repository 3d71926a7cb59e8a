v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror: 33 diode units W 16 L 2 at 61 nA each and a stack of four in the output, which gives NDIODE about 20 nA. In the kit's models a stack of four carries 28% (ff) to 35% (ss) more than a quarter of a unit, and that excess falls with temperature while the NMOS stack's rises. At L 2 the product of the two stays within 0.5% over the corners. With 33 units IDIV sits at 0.67 V at ss, where the bias branch is still within 0.1%.} 0 -300 0 0 0.2 0.2 {}
T {NMOS mirror: 25 diode units W 2 L 20 and a stack of eight in the output, 1/200 of the diode current before the stack's excess, which brings it to 122 pA. L 20 is the longest length in one model bin. W 2 gives the output stack 320 um^2 of gate, about 0.6% sigma, while the junctions on the sink node stay at 0.45 pA at ff 70 C. The stack holds the output within 0.35% from 0.45 V to 0.65 V.} 0 650 0 0 0.2 0.2 {}
T {Steering switches W 0.42 L 0.15. The BUS switch's drain junction is on BUS in every read, so it is the smallest device. When off, its gate is at least 0.45 V below both sides, so 5 mV across it leaks far below a femtoampere at ff 70 C.} 800 650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=IDIV}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=BUS}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VCLAMP}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=SINK_BUS}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=SINK_CLAMP}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1[32:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=IDIV}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IDIV}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=PSTACK1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=IDIV}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l9 lab=PSTACK1}
C {devices/lab_pin.sym} 320 130 0 0 {name=l10 lab=PSTACK2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l11 lab=IDIV}
C {devices/lab_pin.sym} 320 100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=PSTACK2}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=PSTACK3}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 lab=IDIV}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l17 lab=PSTACK3}
C {devices/lab_pin.sym} 320 330 0 0 {name=l18 lab=NDIODE}
C {devices/lab_pin.sym} 280 300 0 0 {name=l19 lab=IDIV}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN1[24:0] L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=NDIODE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l23 lab=NDIODE}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MN2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l25 lab=SINK}
C {devices/lab_pin.sym} 320 830 0 0 {name=l26 lab=NSTACK1}
C {devices/lab_pin.sym} 280 800 0 0 {name=l27 lab=NDIODE}
C {devices/lab_pin.sym} 320 800 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MN3 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l29 lab=NSTACK1}
C {devices/lab_pin.sym} 320 930 0 0 {name=l30 lab=NSTACK2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l31 lab=NDIODE}
C {devices/lab_pin.sym} 320 900 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN4 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l33 lab=NSTACK2}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l34 lab=NSTACK3}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l35 lab=NDIODE}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MN5 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l37 lab=NSTACK3}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l38 lab=NSTACK4}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l39 lab=NDIODE}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MN6 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l41 lab=NSTACK4}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l42 lab=NSTACK5}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l43 lab=NDIODE}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MN7 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l45 lab=NSTACK5}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l46 lab=NSTACK6}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l47 lab=NDIODE}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MN8 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l49 lab=NSTACK6}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l50 lab=NSTACK7}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l51 lab=NDIODE}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MN9 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l53 lab=NSTACK7}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l55 lab=NDIODE}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l57 lab=BUS}
C {devices/lab_pin.sym} 820 830 0 0 {name=l58 lab=SINK}
C {devices/lab_pin.sym} 780 800 0 0 {name=l59 lab=SINK_BUS}
C {devices/lab_pin.sym} 820 800 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l61 lab=VCLAMP}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l62 lab=SINK}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l63 lab=SINK_CLAMP}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l64 lab=VSS}
