v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIXED PART} -200 -420 0 0 0.2 0.2 {}
T {one 48.1 fF plate, the least perimeter, so the least spread over the cap corners; Cf 50.6 fF at code 0 once extracted} -110 -260 0 0 0.2 0.2 {}
T {BINARY BITS} 400 -420 0 0 0.2 0.2 {}
T {unit plate, 3.7 fF, sized for code 15 to reach the trim target at ff} 590 -260 0 0 0.2 0.2 {}
T {bit 0, two units in series} 3390 -260 0 0 0.2 0.2 {}
T {resets the series node with TOP, minimum size for least charge} 3990 -160 0 0 0.2 0.2 {}
T {static inverter, minimum size} 4390 -260 0 0 0.2 0.2 {}
T {as MIRP} 4390 -60 0 0 0.2 0.2 {}
T {dummy of MMID} 4790 -160 0 0 0.2 0.2 {}
T {BOTTOM PLATE SWITCHES} -200 20 0 0 0.2 0.2 {}
T {as MI3P} 2590 190 0 0 0.2 0.2 {}
T {as MI3N} 2590 390 0 0 0.2 0.2 {}
T {as MS3N} 2990 190 0 0 0.2 0.2 {}
T {as MS3P} 2990 390 0 0 0.2 0.2 {}
T {as MR3} 2990 590 0 0 0.2 0.2 {}
T {as MI3P} 1690 190 0 0 0.2 0.2 {}
T {as MI3N} 1690 390 0 0 0.2 0.2 {}
T {as MS3N} 2090 190 0 0 0.2 0.2 {}
T {as MS3P} 2090 390 0 0 0.2 0.2 {}
T {as MR3} 2090 590 0 0 0.2 0.2 {}
T {as MI3P} 790 190 0 0 0.2 0.2 {}
T {as MI3N} 790 390 0 0 0.2 0.2 {}
T {as MS3N} 1190 190 0 0 0.2 0.2 {}
T {as MS3P} 1190 390 0 0 0.2 0.2 {}
T {as MR3} 1190 590 0 0 0.2 0.2 {}
T {static inverter, minimum size} -110 190 0 0 0.2 0.2 {}
T {static inverter, minimum size} -110 390 0 0 0.2 0.2 {}
T {NMOS half of the gate to BOT, minimum size} 290 190 0 0 0.2 0.2 {}
T {PMOS half, passes OUT above 0.9 V at ss} 290 390 0 0 0.2 0.2 {}
T {parks an unused bit on VREFB} 290 590 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=TOP}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=BOT}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=RST}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=TRIM3}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -400 100 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -400 120 0 0 {name=p6 lab=TRIM0}
C {devices/iopin.sym} -400 140 0 0 {name=p7 lab=VREFB}
C {devices/iopin.sym} -400 160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=C0 model=cap_mim_m3_1 W=4.755 L=4.755 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l71 lab=TOP}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l72 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=C3A model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l73 lab=TOP}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l74 lab=PLATE3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C3B model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l75 lab=TOP}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l76 lab=PLATE3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=C3C model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l77 lab=TOP}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l78 lab=PLATE3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=C3D model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l79 lab=TOP}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l80 lab=PLATE3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=C2A model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l81 lab=TOP}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l82 lab=PLATE2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -300 0 0 {name=C2B model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -330 0 0 {name=l83 lab=TOP}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l84 lab=PLATE2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -300 0 0 {name=C1A model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l85 lab=TOP}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l86 lab=PLATE1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -300 0 0 {name=C0A model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -330 0 0 {name=l87 lab=TOP}
C {devices/lab_pin.sym} 3300 -270 0 0 {name=l88 lab=MIDDLE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -150 0 0 {name=C0B model=cap_mim_m3_1 W=1.21 L=1.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -180 0 0 {name=l89 lab=MIDDLE}
C {devices/lab_pin.sym} 3300 -120 0 0 {name=l90 lab=PLATE0}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -200 0 0 {name=MMID L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -230 0 0 {name=l91 lab=MIDDLE}
C {devices/lab_pin.sym} 3920 -170 0 0 {name=l92 lab=TOP}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l93 lab=RST}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -300 0 0 {name=MIRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -270 0 0 {name=l95 lab=RST_N}
C {devices/lab_pin.sym} 4320 -330 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=l97 lab=RST}
C {devices/lab_pin.sym} 4320 -300 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -100 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -130 0 0 {name=l99 lab=RST_N}
C {devices/lab_pin.sym} 4320 -70 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 4280 -100 0 0 {name=l101 lab=RST}
C {devices/lab_pin.sym} 4320 -100 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -200 0 0 {name=MMIDD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -230 0 0 {name=l103 lab=TOP}
C {devices/lab_pin.sym} 4720 -170 0 0 {name=l104 lab=TOP}
C {devices/lab_pin.sym} 4680 -200 0 0 {name=l105 lab=RST_N}
C {devices/lab_pin.sym} 4720 -200 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 150 0 0 {name=MI0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l107 lab=TRIM0_N}
C {devices/lab_pin.sym} 2520 120 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2480 150 0 0 {name=l109 lab=TRIM0}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 350 0 0 {name=MI0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l111 lab=TRIM0_N}
C {devices/lab_pin.sym} 2520 380 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l113 lab=TRIM0}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=MS0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 120 0 0 {name=l115 lab=PLATE0}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l116 lab=BOT}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l117 lab=TRIM0}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 350 0 0 {name=MS0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 380 0 0 {name=l119 lab=PLATE0}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l120 lab=BOT}
C {devices/lab_pin.sym} 2880 350 0 0 {name=l121 lab=TRIM0_N}
C {devices/lab_pin.sym} 2920 350 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 550 0 0 {name=MR0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 520 0 0 {name=l123 lab=PLATE0}
C {devices/lab_pin.sym} 2920 580 0 0 {name=l124 lab=VREFB}
C {devices/lab_pin.sym} 2880 550 0 0 {name=l125 lab=TRIM0_N}
C {devices/lab_pin.sym} 2920 550 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l127 lab=TRIM1_N}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l129 lab=TRIM1}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l131 lab=TRIM1_N}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l133 lab=TRIM1}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l135 lab=PLATE1}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l136 lab=BOT}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l137 lab=TRIM1}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 350 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l139 lab=PLATE1}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l140 lab=BOT}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l141 lab=TRIM1_N}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 550 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l143 lab=PLATE1}
C {devices/lab_pin.sym} 2020 580 0 0 {name=l144 lab=VREFB}
C {devices/lab_pin.sym} 1980 550 0 0 {name=l145 lab=TRIM1_N}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=MI2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 180 0 0 {name=l147 lab=TRIM2_N}
C {devices/lab_pin.sym} 720 120 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 680 150 0 0 {name=l149 lab=TRIM2}
C {devices/lab_pin.sym} 720 150 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l151 lab=TRIM2_N}
C {devices/lab_pin.sym} 720 380 0 0 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 680 350 0 0 {name=l153 lab=TRIM2}
C {devices/lab_pin.sym} 720 350 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MS2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l155 lab=PLATE2}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l156 lab=BOT}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l157 lab=TRIM2}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 350 0 0 {name=MS2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l159 lab=PLATE2}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l160 lab=BOT}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l161 lab=TRIM2_N}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l163 lab=PLATE2}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l164 lab=VREFB}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l165 lab=TRIM2_N}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 150 0 0 {name=MI3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 180 0 0 {name=l167 lab=TRIM3_N}
C {devices/lab_pin.sym} -180 120 0 0 {name=l168 lab=VDD}
C {devices/lab_pin.sym} -220 150 0 0 {name=l169 lab=TRIM3}
C {devices/lab_pin.sym} -180 150 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 350 0 0 {name=MI3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 320 0 0 {name=l171 lab=TRIM3_N}
C {devices/lab_pin.sym} -180 380 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} -220 350 0 0 {name=l173 lab=TRIM3}
C {devices/lab_pin.sym} -180 350 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MS3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l175 lab=PLATE3}
C {devices/lab_pin.sym} 220 180 0 0 {name=l176 lab=BOT}
C {devices/lab_pin.sym} 180 150 0 0 {name=l177 lab=TRIM3}
C {devices/lab_pin.sym} 220 150 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=MS3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 380 0 0 {name=l179 lab=PLATE3}
C {devices/lab_pin.sym} 220 320 0 0 {name=l180 lab=BOT}
C {devices/lab_pin.sym} 180 350 0 0 {name=l181 lab=TRIM3_N}
C {devices/lab_pin.sym} 220 350 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 0 {name=l183 lab=PLATE3}
C {devices/lab_pin.sym} 220 580 0 0 {name=l184 lab=VREFB}
C {devices/lab_pin.sym} 180 550 0 0 {name=l185 lab=TRIM3_N}
C {devices/lab_pin.sym} 220 550 0 0 {name=l186 lab=VSS}
