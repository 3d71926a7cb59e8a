v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT SAMPLING} -20 -140 0 0 0.4 0.4 {}
T {STRONGARM} 580 -140 0 0 0.4 0.4 {}
T {SET RESET LATCH} 580 460 0 0 0.4 0.4 {}
T {CLOCK PHASES} -20 960 0 0 0.4 0.4 {}
T {Switches open before CLKD turns the tail on and close only after
TAIL is back at VDD, so the channel charge of the pair stays off INP.} -20 1420 0 0 0.25 0.25 {}
T {lvt switches pass 0.40 to 1.05 V at ss and 1.62 V.
Minimum size keeps the step on INP near 3 mV.} -20 -90 0 0 0.2 0.2 {}
T {0.52 pF is several times the pair gate
and limits the droop of HOLD to 0.1 V} 290 40 0 0 0.2 0.2 {}
T {W 0.84 lifts TAIL within 1 ns} 560 -80 0 0 0.2 0.2 {}
T {A weak tail lets SB and RB split before
either reaches the inverter threshold.} 560 260 0 0 0.2 0.2 {}
T {20 um2 each gives about 1 mV sigma of offset.
nfet_01v8 still conducts at 0.70 V, ss, 0 C.} 810 260 0 0 0.2 0.2 {}
T {2 um2 latch devices keep the latch
share of the offset near 0.7 mV sigma} 1060 260 0 0 0.2 0.2 {}
T {minimum precharge devices
suffice for a 500 ns phase} 1560 260 0 0 0.2 0.2 {}
T {A long PMOS puts the threshold low and keeps
S and R low while SB and RB fall together.} 560 860 0 0 0.2 0.2 {}
T {minimum NOR pair that holds the decision
and drives one logic input} 1060 860 0 0 0.2 0.2 {}
T {minimum inverters square up
the ns edges of CLK} -20 1020 0 0 0.2 0.2 {}
T {L 0.5 puts CLKD about
0.5 ns behind CLKS} 480 1020 0 0 0.2 0.2 {}
T {L 1 holds TRACK low until TAIL
has settled at VDD} 980 1020 0 0 0.2 0.2 {}
T {minimum NOR and inverter,
loaded only by the switch gates} 1480 1020 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TRACK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=HOLD_P}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MSPP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=TRACK_B}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=HOLD_P}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 100 0 0 {name=CHP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 0 {name=l9 lab=HOLD_P}
C {devices/lab_pin.sym} 250 130 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=TRACK}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 lab=HOLD_N}
C {devices/lab_pin.sym} 20 400 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MSPN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 lab=TRACK_B}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=HOLD_N}
C {devices/lab_pin.sym} 20 600 0 0 {name=l18 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 500 0 0 {name=CHN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 470 0 0 {name=l19 lab=HOLD_N}
C {devices/lab_pin.sym} 250 530 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCTAIL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=CLKD}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MTAIL L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=CLKD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=MINP L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l29 lab=XP}
C {devices/lab_pin.sym} 830 0 0 0 {name=l30 lab=HOLD_P}
C {devices/lab_pin.sym} 870 30 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 870 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 0 {name=MINN L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 170 0 0 {name=l33 lab=XN}
C {devices/lab_pin.sym} 830 200 0 0 {name=l34 lab=HOLD_N}
C {devices/lab_pin.sym} 870 230 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 870 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MLNP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l37 lab=SB}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l38 lab=RB}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l39 lab=XP}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MLNN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l41 lab=RB}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l42 lab=SB}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l43 lab=XN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MLPP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 0 {name=l45 lab=SB}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l46 lab=RB}
C {devices/lab_pin.sym} 1370 -30 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=MLPN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 230 0 0 {name=l49 lab=RB}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l50 lab=SB}
C {devices/lab_pin.sym} 1370 170 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MCSB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l53 lab=SB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l54 lab=CLKD}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MCRB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l57 lab=RB}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l58 lab=CLKD}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 0 0 0 {name=MCXP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 30 0 0 {name=l61 lab=XP}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l62 lab=CLKD}
C {devices/lab_pin.sym} 1870 -30 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1870 0 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 200 0 0 {name=MCXN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 230 0 0 {name=l65 lab=XN}
C {devices/lab_pin.sym} 1830 200 0 0 {name=l66 lab=CLKD}
C {devices/lab_pin.sym} 1870 170 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1870 200 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MISN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l69 lab=S}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 lab=SB}
C {devices/lab_pin.sym} 620 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MISP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l73 lab=S}
C {devices/lab_pin.sym} 580 800 0 0 {name=l74 lab=SB}
C {devices/lab_pin.sym} 620 770 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=MIRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 570 0 0 {name=l77 lab=R}
C {devices/lab_pin.sym} 830 600 0 0 {name=l78 lab=RB}
C {devices/lab_pin.sym} 870 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 870 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 800 0 0 {name=MIRP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 830 0 0 {name=l81 lab=R}
C {devices/lab_pin.sym} 830 800 0 0 {name=l82 lab=RB}
C {devices/lab_pin.sym} 870 770 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 870 800 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l86 lab=R}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1370 630 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1370 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MQP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l93 lab=Q_PU}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l94 lab=R}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 800 0 0 {name=MQP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 830 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l98 lab=QB}
C {devices/lab_pin.sym} 1370 770 0 0 {name=l99 lab=Q_PU}
C {devices/lab_pin.sym} 1370 800 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MQBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l102 lab=S}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1850 600 0 0 {name=MQBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 570 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} 1830 600 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 1870 630 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1870 600 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MQBP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l109 lab=QB_PU}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l110 lab=S}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 800 0 0 {name=MQBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 830 0 0 {name=l113 lab=QB}
C {devices/lab_pin.sym} 1830 800 0 0 {name=l114 lab=Q}
C {devices/lab_pin.sym} 1870 770 0 0 {name=l115 lab=QB_PU}
C {devices/lab_pin.sym} 1870 800 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MK0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l117 lab=CLKB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l118 lab=CLK}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MK0P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l121 lab=CLKB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=CLK}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 1100 0 0 {name=MK1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1070 0 0 {name=l125 lab=CLKS}
C {devices/lab_pin.sym} 230 1100 0 0 {name=l126 lab=CLKB}
C {devices/lab_pin.sym} 270 1130 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 270 1100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 1300 0 0 {name=MK1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1330 0 0 {name=l129 lab=CLKS}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l130 lab=CLKB}
C {devices/lab_pin.sym} 270 1270 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 270 1300 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MD0N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l133 lab=CLKD1}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l134 lab=CLKS}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1300 0 0 {name=MD0P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l137 lab=CLKD1}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l138 lab=CLKS}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 1100 0 0 {name=MD1N L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1070 0 0 {name=l141 lab=CLKD}
C {devices/lab_pin.sym} 730 1100 0 0 {name=l142 lab=CLKD1}
C {devices/lab_pin.sym} 770 1130 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 770 1100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 1300 0 0 {name=MD1P L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1330 0 0 {name=l145 lab=CLKD}
C {devices/lab_pin.sym} 730 1300 0 0 {name=l146 lab=CLKD1}
C {devices/lab_pin.sym} 770 1270 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 770 1300 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=ML0N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l149 lab=LATE1}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l150 lab=CLKD}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1300 0 0 {name=ML0P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l153 lab=LATE1}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l154 lab=CLKD}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1100 0 0 {name=ML1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1070 0 0 {name=l157 lab=LATE}
C {devices/lab_pin.sym} 1230 1100 0 0 {name=l158 lab=LATE1}
C {devices/lab_pin.sym} 1270 1130 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1270 1100 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1300 0 0 {name=ML1P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1330 0 0 {name=l161 lab=LATE}
C {devices/lab_pin.sym} 1230 1300 0 0 {name=l162 lab=LATE1}
C {devices/lab_pin.sym} 1270 1270 0 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1270 1300 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MTN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l165 lab=TRACK}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l166 lab=CLKS}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1100 0 0 {name=MTN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1070 0 0 {name=l169 lab=TRACK}
C {devices/lab_pin.sym} 1730 1100 0 0 {name=l170 lab=LATE}
C {devices/lab_pin.sym} 1770 1130 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1770 1100 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MTP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l173 lab=TRACK_PU}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l174 lab=CLKS}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1300 0 0 {name=MTP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1330 0 0 {name=l177 lab=TRACK}
C {devices/lab_pin.sym} 1730 1300 0 0 {name=l178 lab=LATE}
C {devices/lab_pin.sym} 1770 1270 0 0 {name=l179 lab=TRACK_PU}
C {devices/lab_pin.sym} 1770 1300 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MTBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l181 lab=TRACK_B}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l182 lab=TRACK}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=MTBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l185 lab=TRACK_B}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l186 lab=TRACK}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l188 lab=VDD}
