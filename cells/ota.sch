v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS FROM IBIAS} -400 -620 0 0 0.2 0.2 {}
T {1 uA reference diode, Vov near 0.2 V keeps the tail out of triode at ss} -310 -460 0 0 0.2 0.2 {}
T {1 uA into the cascode bias diode} -310 -260 0 0 0.2 0.2 {}
T {weak diode puts the folding nodes near 0.25 V} -310 -60 0 0 0.2 0.2 {}
T {copy of MB3, sinks the VCP stack} -310 140 0 0 0.2 0.2 {}
T {replica of M6 at equal current density} -310 340 0 0 0.2 0.2 {}
T {triode device, holds about 0.4 V across M5} -310 540 0 0 0.2 0.2 {}
T {INPUT PAIR} 400 -620 0 0 0.2 0.2 {}
T {2 uA tail} 490 -460 0 0 0.2 0.2 {}
T {lvt for input headroom, W L 100 um2 for offset, well on the tail} 390 -260 0 0 0.2 0.2 {}
T {matches M1} 790 -260 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 1200 -620 0 0 0.2 0.2 {}
T {0.5 uA, long device keeps its offset share small} 1190 -460 0 0 0.2 0.2 {}
T {matches M5A} 1590 -460 0 0 0.2 0.2 {}
T {cascode, same density as MB5} 1190 -260 0 0 0.2 0.2 {}
T {matches M6A} 1590 -260 0 0 0.2 0.2 {}
T {L 1.5 um trades cascode gain against the folding pole} 1190 -10 0 0 0.2 0.2 {}
T {matches M4A} 1590 -10 0 0 0.2 0.2 {}
T {mirror, area traded between offset and the mirror pole} 1190 240 0 0 0.2 0.2 {}
T {matches M3A} 1590 240 0 0 0.2 0.2 {}
T {COMPENSATION} 1900 -160 0 0 0.2 0.2 {}
T {400 fF keeps reset crossover near 4 MHz with the light condition-1 bus} 1990 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -400 20 0 0 {name=p1 lab=INN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -500 0 0 {name=MB1 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -470 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -380 -530 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} -380 -500 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=MB2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l5 lab=VCN}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=MB3 L=8 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l9 lab=VCN}
C {devices/lab_pin.sym} -380 -70 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l11 lab=VCN}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MB4 L=8 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=l13 lab=VCP}
C {devices/lab_pin.sym} -380 130 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -420 100 0 0 {name=l15 lab=VCN}
C {devices/lab_pin.sym} -380 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 300 0 0 {name=MB5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 330 0 0 {name=l17 lab=VCP}
C {devices/lab_pin.sym} -380 270 0 0 {name=l18 lab=CASCODE_REF}
C {devices/lab_pin.sym} -420 300 0 0 {name=l19 lab=VCP}
C {devices/lab_pin.sym} -380 300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 500 0 0 {name=MB6 L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 530 0 0 {name=l21 lab=CASCODE_REF}
C {devices/lab_pin.sym} -380 470 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -420 500 0 0 {name=l23 lab=VCP}
C {devices/lab_pin.sym} -380 500 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MT L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l27 lab=IBIAS}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M1 L=2.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l29 lab=FOLD_A}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l30 lab=TAIL}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l31 lab=INP}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l32 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M2 L=2.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l33 lab=FOLD_B}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l36 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -500 0 0 {name=M5A L=12 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l37 lab=TOP_A}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l39 lab=IBIAS}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=M5B L=12 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l41 lab=TOP_B}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l43 lab=IBIAS}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M6A L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l45 lab=MIRROR}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l46 lab=TOP_A}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l47 lab=VCP}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M6B L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l50 lab=TOP_B}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l51 lab=VCP}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=M4A L=1.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l53 lab=MIRROR}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l54 lab=FOLD_A}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l55 lab=VCN}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -50 0 0 {name=M4B L=1.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -80 0 0 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=l58 lab=FOLD_B}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l59 lab=VCN}
C {devices/lab_pin.sym} 1520 -50 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M3A L=7 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l61 lab=FOLD_A}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l63 lab=MIRROR}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M3B L=7 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l65 lab=FOLD_B}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l67 lab=MIRROR}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CC model=cap_mim_m3_1 W=13.99 L=13.99 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l70 lab=VSS}
