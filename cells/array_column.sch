v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row switches W 0.42 L 0.5: minimum W keeps the drain junction, the main hot leakage, near 80 fA a switch at ff 70 C. L 0.5 cuts DIBL and gives about 10 kOhm on at ff and 35 kOhm at ss.} 0 -200 0 0 0.2 0.2 {}
T {Column switch W 0.42 L 0.5: both sides sit at the step level, so when off it has almost no voltage across it.} 0 200 0 0 0.2 0.2 {}
T {Clamp switch W 0.42 L 0.5 on the column side, so turning it off injects little charge and adds no chain capacitance to the column line.} 400 200 0 0 0.2 0.2 {}
T {Clamp resistance: six always-on W 0.42 L 10 devices in series, 180 kOhm each at ff, so the clamp path is over 1 MOhm and a pixel shorted to DETCOM draws under 0.25 uA. Their gates never switch. A switched chain kicked its inner nodes below ground at turn-off, which turned the off devices on and leaked into the selected column for tens of microseconds. One L 20 device fails to converge at ss, so the length is split.} 600 200 0 0 0.2 0.2 {}
T {Estimated wire load: a column line of 16 rows at a 30 um pitch is 480 um of met2 at 0.1 fF/um.} 0 500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ROW0}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=ROW1}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=ROW2}
C {devices/ipin.sym} -400 100 0 0 {name=p5 lab=ROW3}
C {devices/ipin.sym} -400 120 0 0 {name=p6 lab=ROW4}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=ROW5}
C {devices/ipin.sym} -400 160 0 0 {name=p8 lab=ROW6}
C {devices/ipin.sym} -400 180 0 0 {name=p9 lab=ROW7}
C {devices/ipin.sym} -400 200 0 0 {name=p10 lab=ROW8}
C {devices/ipin.sym} -400 220 0 0 {name=p11 lab=ROW9}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=ROW10}
C {devices/ipin.sym} -400 260 0 0 {name=p13 lab=ROW11}
C {devices/ipin.sym} -400 280 0 0 {name=p14 lab=ROW12}
C {devices/ipin.sym} -400 300 0 0 {name=p15 lab=ROW13}
C {devices/ipin.sym} -400 320 0 0 {name=p16 lab=ROW14}
C {devices/ipin.sym} -400 340 0 0 {name=p17 lab=ROW15}
C {devices/iopin.sym} -400 360 0 0 {name=p18 lab=PIX0}
C {devices/iopin.sym} -400 380 0 0 {name=p19 lab=PIX1}
C {devices/iopin.sym} -400 400 0 0 {name=p20 lab=PIX2}
C {devices/iopin.sym} -400 420 0 0 {name=p21 lab=PIX3}
C {devices/iopin.sym} -400 440 0 0 {name=p22 lab=PIX4}
C {devices/iopin.sym} -400 460 0 0 {name=p23 lab=PIX5}
C {devices/iopin.sym} -400 480 0 0 {name=p24 lab=PIX6}
C {devices/iopin.sym} -400 500 0 0 {name=p25 lab=PIX7}
C {devices/iopin.sym} -400 520 0 0 {name=p26 lab=PIX8}
C {devices/iopin.sym} -400 540 0 0 {name=p27 lab=PIX9}
C {devices/iopin.sym} -400 560 0 0 {name=p28 lab=PIX10}
C {devices/iopin.sym} -400 580 0 0 {name=p29 lab=PIX11}
C {devices/iopin.sym} -400 600 0 0 {name=p30 lab=PIX12}
C {devices/iopin.sym} -400 620 0 0 {name=p31 lab=PIX13}
C {devices/iopin.sym} -400 640 0 0 {name=p32 lab=PIX14}
C {devices/iopin.sym} -400 660 0 0 {name=p33 lab=PIX15}
C {devices/ipin.sym} -400 680 0 0 {name=p34 lab=COLSEL}
C {devices/ipin.sym} -400 700 0 0 {name=p35 lab=CLAMPSEL}
C {devices/iopin.sym} -400 720 0 0 {name=p36 lab=COL}
C {devices/iopin.sym} -400 740 0 0 {name=p37 lab=BUS}
C {devices/iopin.sym} -400 760 0 0 {name=p38 lab=VCLAMP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=COL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=PIX0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ROW0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=COL}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=PIX1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=ROW1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=COL}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=PIX2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=ROW2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MR3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=COL}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=PIX3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=ROW3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MR4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=COL}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=PIX4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=ROW4}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MR5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=COL}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=PIX5}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=ROW5}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MR6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=COL}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l26 lab=PIX6}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=ROW6}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MR7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=COL}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l30 lab=PIX7}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=ROW7}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MR8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=COL}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l34 lab=PIX8}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=ROW8}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MR9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=COL}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l38 lab=PIX9}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=ROW9}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MR10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=COL}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l42 lab=PIX10}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 lab=ROW10}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MR11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=COL}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l46 lab=PIX11}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l47 lab=ROW11}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MR12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 lab=COL}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l50 lab=PIX12}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l51 lab=ROW12}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MR13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l53 lab=COL}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l54 lab=PIX13}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l55 lab=ROW13}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MR14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l57 lab=COL}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l58 lab=PIX14}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l59 lab=ROW14}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MR15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=COL}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l62 lab=PIX15}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l63 lab=ROW15}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l65 lab=BUS}
C {devices/lab_pin.sym} 20 330 0 0 {name=l66 lab=COL}
C {devices/lab_pin.sym} -20 300 0 0 {name=l67 lab=COLSEL}
C {devices/lab_pin.sym} 20 300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MKS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l69 lab=COL}
C {devices/lab_pin.sym} 420 330 0 0 {name=l70 lab=CLAMP1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l71 lab=CLAMPSEL}
C {devices/lab_pin.sym} 420 300 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MK1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l73 lab=CLAMP1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l74 lab=CLAMP2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MK2 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l77 lab=CLAMP2}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l78 lab=CLAMP3}
C {devices/lab_pin.sym} 980 300 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MK3 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l81 lab=CLAMP3}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l82 lab=CLAMP4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MK4 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l85 lab=CLAMP4}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l86 lab=CLAMP5}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MK5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l89 lab=CLAMP5}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l90 lab=CLAMP6}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MK6 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l93 lab=CLAMP6}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l94 lab=VCLAMP}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 0 600 0 0 {name=CW value=48f m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l97 lab=COL}
C {devices/lab_pin.sym} 0 630 0 0 {name=l98 lab=VSS}
