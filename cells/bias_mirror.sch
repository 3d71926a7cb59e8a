v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-cascode mirror built from one unit. Bottom devices W 4 L 8, top devices W 8 L 1, 16 times the bottom's W/L, so the shared gate holds the bottom drain near 0.07 V. At 125 nA a unit IBIAS stays within 1.2% of IREF from 0.3 V to 1.2 V at every corner, with no self-biased loop to start.} 0 -200 0 0 0.2 0.2 {}
T {Eight units in the reference and IBIAS branches and sixteen in the IDIV branch, so IDIV is 2 uA. Eight reference units halve the mirror's share of the reference sink's mismatch, to about 0.5% sigma, and move IBIAS by less than 0.5%. Every copy keeps the unit's exact sizes. A copy at other sizes falls in other model bins and missed the ratio by over 10%, and one device of twice the width moved 0.5% over the corners, because the kit's corner shift depends on each device's total width.} 600 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=IREF}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=IDIV}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3[7:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=REFMID}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1[7:0] L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=REFMID}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=IREF}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4[7:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 lab=OUTMID}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2[7:0] L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=OUTMID}
C {devices/lab_pin.sym} 320 230 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l15 lab=IREF}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6[15:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=IDIV}
C {devices/lab_pin.sym} 620 30 0 0 {name=l18 lab=DIVMID}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=IREF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5[15:0] L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 lab=DIVMID}
C {devices/lab_pin.sym} 620 230 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l23 lab=IREF}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 lab=VSS}
