v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror: 22 diode units W 16 L 2 at 91 nA each and a stack of sixteen in the output, which gives NDIODE about 8.4 nA. The stack's 512 um^2 of gate keeps this mirror near 0.6% sigma. In the kit's models the stack carries 39% (ff) to 51% (ss) more than a sixteenth of a unit, and that excess falls with temperature while the NMOS stacks' rises. The diode count sets the density at which the two trends and the bias mirror's cancel, and IDIV sits at 0.65 V at ss.} 0 -300 0 0 0.2 0.2 {}
T {NMOS mirror: 31 diode units W 2 L 20 and three stacks of eight in the output, 3/248 of the diode current before the stacks' excess of 17% (ss) to 25% (ff), which brings it to 122 pA. L 20 is the longest length in one model bin. Three stacks rather than one give 960 um^2 of output gate, about 0.45% sigma, and turn the NMOS ratio's change over the corners against the PMOS stack's. Each stack holds the output within 0.35% from 0.45 V to 0.65 V. The junctions on the sink node and its two switches draw 0.86 pA at ff 70 C, which the ff figure includes.} 0 1750 0 0 0.2 0.2 {}
T {Steering switches W 0.42 L 0.15. The BUS switch's drain junction is on BUS in every read, so it is the smallest device. When off, its gate is at least 0.45 V below both sides, so 5 mV across it leaks far below a femtoampere at ff 70 C.} 2000 1750 0 0 0.2 0.2 {}
T {Trim: twelve units in series, diode-connected beside the NMOS diode, add about a tenth of a unit and lower the sink by 0.3%, which centres it over the corners.} 1200 3200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=IDIV}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=BUS}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VCLAMP}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=SINK_BUS}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=SINK_CLAMP}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1[21:0] L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} 320 330 0 0 {name=l18 lab=PSTACK4}
C {devices/lab_pin.sym} 280 300 0 0 {name=l19 lab=IDIV}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MP6 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 lab=PSTACK4}
C {devices/lab_pin.sym} 320 430 0 0 {name=l22 lab=PSTACK5}
C {devices/lab_pin.sym} 280 400 0 0 {name=l23 lab=IDIV}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP7 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l25 lab=PSTACK5}
C {devices/lab_pin.sym} 320 530 0 0 {name=l26 lab=PSTACK6}
C {devices/lab_pin.sym} 280 500 0 0 {name=l27 lab=IDIV}
C {devices/lab_pin.sym} 320 500 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP8 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l29 lab=PSTACK6}
C {devices/lab_pin.sym} 320 630 0 0 {name=l30 lab=PSTACK7}
C {devices/lab_pin.sym} 280 600 0 0 {name=l31 lab=IDIV}
C {devices/lab_pin.sym} 320 600 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MP9 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l33 lab=PSTACK7}
C {devices/lab_pin.sym} 320 730 0 0 {name=l34 lab=PSTACK8}
C {devices/lab_pin.sym} 280 700 0 0 {name=l35 lab=IDIV}
C {devices/lab_pin.sym} 320 700 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP10 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l37 lab=PSTACK8}
C {devices/lab_pin.sym} 320 830 0 0 {name=l38 lab=PSTACK9}
C {devices/lab_pin.sym} 280 800 0 0 {name=l39 lab=IDIV}
C {devices/lab_pin.sym} 320 800 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MP11 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l41 lab=PSTACK9}
C {devices/lab_pin.sym} 320 930 0 0 {name=l42 lab=PSTACK10}
C {devices/lab_pin.sym} 280 900 0 0 {name=l43 lab=IDIV}
C {devices/lab_pin.sym} 320 900 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MP12 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l45 lab=PSTACK10}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l46 lab=PSTACK11}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l47 lab=IDIV}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MP13 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l49 lab=PSTACK11}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l50 lab=PSTACK12}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l51 lab=IDIV}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP14 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l53 lab=PSTACK12}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l54 lab=PSTACK13}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l55 lab=IDIV}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MP15 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l57 lab=PSTACK13}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l58 lab=PSTACK14}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l59 lab=IDIV}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MP16 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l61 lab=PSTACK14}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l62 lab=PSTACK15}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l63 lab=IDIV}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MP17 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l65 lab=PSTACK15}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l66 lab=NDIODE}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l67 lab=IDIV}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MN1[30:0] L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l69 lab=NDIODE}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l71 lab=NDIODE}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=MN2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l73 lab=SINK}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l74 lab=NSTACK1}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l75 lab=NDIODE}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MN3 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l77 lab=NSTACK1}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l78 lab=NSTACK2}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l79 lab=NDIODE}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2100 0 0 {name=MN4 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l81 lab=NSTACK2}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l82 lab=NSTACK3}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l83 lab=NDIODE}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MN5 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l85 lab=NSTACK3}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l86 lab=NSTACK4}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l87 lab=NDIODE}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2300 0 0 {name=MN6 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2270 0 0 {name=l89 lab=NSTACK4}
C {devices/lab_pin.sym} 320 2330 0 0 {name=l90 lab=NSTACK5}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l91 lab=NDIODE}
C {devices/lab_pin.sym} 320 2300 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MN7 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l93 lab=NSTACK5}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l94 lab=NSTACK6}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l95 lab=NDIODE}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2500 0 0 {name=MN8 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l97 lab=NSTACK6}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l98 lab=NSTACK7}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l99 lab=NDIODE}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MN9 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l101 lab=NSTACK7}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l103 lab=NDIODE}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MN10 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l105 lab=SINK}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l106 lab=NSTACK8}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l107 lab=NDIODE}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MN11 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l109 lab=NSTACK8}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l110 lab=NSTACK9}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l111 lab=NDIODE}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MN12 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l113 lab=NSTACK9}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l114 lab=NSTACK10}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l115 lab=NDIODE}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MN13 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l117 lab=NSTACK10}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l118 lab=NSTACK11}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l119 lab=NDIODE}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2300 0 0 {name=MN14 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l121 lab=NSTACK11}
C {devices/lab_pin.sym} 620 2330 0 0 {name=l122 lab=NSTACK12}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l123 lab=NDIODE}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MN15 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l125 lab=NSTACK12}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l126 lab=NSTACK13}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l127 lab=NDIODE}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=MN16 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 0 {name=l129 lab=NSTACK13}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l130 lab=NSTACK14}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l131 lab=NDIODE}
C {devices/lab_pin.sym} 620 2500 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MN17 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l133 lab=NSTACK14}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l135 lab=NDIODE}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=MN18 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1870 0 0 {name=l137 lab=SINK}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l138 lab=NSTACK15}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l139 lab=NDIODE}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MN19 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l141 lab=NSTACK15}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l142 lab=NSTACK16}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l143 lab=NDIODE}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MN20 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l145 lab=NSTACK16}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l146 lab=NSTACK17}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l147 lab=NDIODE}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MN21 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l149 lab=NSTACK17}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l150 lab=NSTACK18}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l151 lab=NDIODE}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2300 0 0 {name=MN22 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 0 {name=l153 lab=NSTACK18}
C {devices/lab_pin.sym} 920 2330 0 0 {name=l154 lab=NSTACK19}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l155 lab=NDIODE}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MN23 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l157 lab=NSTACK19}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l158 lab=NSTACK20}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l159 lab=NDIODE}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=MN24 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l161 lab=NSTACK20}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l162 lab=NSTACK21}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l163 lab=NDIODE}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MN25 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l165 lab=NSTACK21}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l167 lab=NDIODE}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MN26 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l169 lab=NDIODE}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l170 lab=NTRIM1}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l171 lab=NDIODE}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MN27 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l173 lab=NTRIM1}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l174 lab=NTRIM2}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l175 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MN28 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l177 lab=NTRIM2}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l178 lab=NTRIM3}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l179 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MN29 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l181 lab=NTRIM3}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l182 lab=NTRIM4}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l183 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2300 0 0 {name=MN30 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l185 lab=NTRIM4}
C {devices/lab_pin.sym} 1220 2330 0 0 {name=l186 lab=NTRIM5}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l187 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MN31 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l189 lab=NTRIM5}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l190 lab=NTRIM6}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l191 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2500 0 0 {name=MN32 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l193 lab=NTRIM6}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l194 lab=NTRIM7}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l195 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MN33 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l197 lab=NTRIM7}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l198 lab=NTRIM8}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l199 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MN34 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l201 lab=NTRIM8}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l202 lab=NTRIM9}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l203 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MN35 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l205 lab=NTRIM9}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l206 lab=NTRIM10}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l207 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2900 0 0 {name=MN36 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 0 {name=l209 lab=NTRIM10}
C {devices/lab_pin.sym} 1220 2930 0 0 {name=l210 lab=NTRIM11}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l211 lab=NDIODE}
C {devices/lab_pin.sym} 1220 2900 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MN37 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l213 lab=NTRIM11}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l215 lab=NDIODE}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1900 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l217 lab=BUS}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l218 lab=SINK}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l219 lab=SINK_BUS}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1900 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1870 0 0 {name=l221 lab=VCLAMP}
C {devices/lab_pin.sym} 2320 1930 0 0 {name=l222 lab=SINK}
C {devices/lab_pin.sym} 2280 1900 0 0 {name=l223 lab=SINK_CLAMP}
C {devices/lab_pin.sym} 2320 1900 0 0 {name=l224 lab=VSS}
