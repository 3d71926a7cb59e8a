v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {String: 20 res_high_po segments W 1.41 L 7.5, 2.0 kOhm each at tt (0.23 kOhm/um plus 0.28 kOhm of heads), 25 uA from VREF. Each tap's source stays under 10 kOhm, so a pixel shorted to DETCOM moves a tap by under 2.5 mV.} 0 -300 0 0 0.2 0.2 {}
T {DETCOM is tap 8 (0.40 V), taken straight from the string.} 0 -100 0 0 0.2 0.2 {}
T {Muxes: one transmission gate a step and output, W 0.42 L 0.5 both ways. VSTEP drives only the OTA gate. VCLAMP has its own gates from the same tap, so clamp current never flows in the VSTEP path. L 0.5 keeps the off gates' leakage out of the taps at ff 70 C.} 0 0 0 0 0.2 0.2 {}
T {Decoupling MIM plates of 20 x 20 um (about 0.85 pF) on DETCOM, VSTEP and VCLAMP hold them through select edges and the integrator's reset kicks.} 0 800 0 0 0.2 0.2 {}
T {Select inverters, minimum size: they drive only the mux gates of their own step.} -310 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VREF}
C {devices/ipin.sym} -400 20 0 0 {name=p1 lab=SEL0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=SEL1}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=SEL2}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=SEL3}
C {devices/ipin.sym} -400 100 0 0 {name=p5 lab=SEL4}
C {devices/ipin.sym} -400 120 0 0 {name=p6 lab=SEL5}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=SEL6}
C {devices/ipin.sym} -400 160 0 0 {name=p8 lab=SEL7}
C {devices/opin.sym} -400 180 0 0 {name=p9 lab=VSTEP}
C {devices/opin.sym} -400 200 0 0 {name=p10 lab=VCLAMP}
C {devices/opin.sym} -400 220 0 0 {name=p11 lab=DETCOM}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 260 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RS1 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1 lab=TAP1}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RS2 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l4 lab=TAP2}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l5 lab=TAP1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RS3 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l7 lab=TAP3}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l8 lab=TAP2}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=RS4 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l10 lab=TAP4}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l11 lab=TAP3}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=RS5 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l13 lab=TAP5}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l14 lab=TAP4}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RS6 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l16 lab=TAP6}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l17 lab=TAP5}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RS7 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l19 lab=TAP7}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l20 lab=TAP6}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=RS8 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l22 lab=DETCOM}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l23 lab=TAP7}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RS9 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l25 lab=TAP9}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l26 lab=DETCOM}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=RS10 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l28 lab=TAP10}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l29 lab=TAP9}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RS11 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l31 lab=TAP11}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l32 lab=TAP10}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=RS12 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l34 lab=TAP12}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l35 lab=TAP11}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=RS13 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l37 lab=TAP13}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l38 lab=TAP12}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RS14 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l40 lab=TAP14}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l41 lab=TAP13}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=RS15 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l43 lab=TAP15}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l44 lab=TAP14}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=RS16 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l46 lab=TAP16}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l47 lab=TAP15}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -200 0 0 {name=RS17 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l49 lab=TAP17}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l50 lab=TAP16}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=RS18 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l52 lab=TAP18}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l53 lab=TAP17}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -200 0 0 {name=RS19 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l55 lab=TAP19}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l56 lab=TAP18}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -200 0 0 {name=RS20 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l58 lab=VREF}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l59 lab=TAP19}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l61 lab=SEL_N0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l63 lab=SEL0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l65 lab=SEL_N0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l67 lab=SEL0}
C {devices/lab_pin.sym} 20 100 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MSN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l69 lab=DETCOM}
C {devices/lab_pin.sym} 220 430 0 0 {name=l70 lab=VSTEP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l71 lab=SEL0}
C {devices/lab_pin.sym} 220 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MSP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l73 lab=DETCOM}
C {devices/lab_pin.sym} 420 370 0 0 {name=l74 lab=VSTEP}
C {devices/lab_pin.sym} 380 400 0 0 {name=l75 lab=SEL_N0}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MCN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l77 lab=DETCOM}
C {devices/lab_pin.sym} 220 630 0 0 {name=l78 lab=VCLAMP}
C {devices/lab_pin.sym} 180 600 0 0 {name=l79 lab=SEL0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MCP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l81 lab=DETCOM}
C {devices/lab_pin.sym} 420 570 0 0 {name=l82 lab=VCLAMP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l83 lab=SEL_N0}
C {devices/lab_pin.sym} 420 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l85 lab=SEL_N1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l87 lab=SEL1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l89 lab=SEL_N1}
C {devices/lab_pin.sym} 620 70 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l91 lab=SEL1}
C {devices/lab_pin.sym} 620 100 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l93 lab=TAP9}
C {devices/lab_pin.sym} 820 430 0 0 {name=l94 lab=VSTEP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l95 lab=SEL1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MSP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l97 lab=TAP9}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l98 lab=VSTEP}
C {devices/lab_pin.sym} 980 400 0 0 {name=l99 lab=SEL_N1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MCN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l101 lab=TAP9}
C {devices/lab_pin.sym} 820 630 0 0 {name=l102 lab=VCLAMP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l103 lab=SEL1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MCP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l105 lab=TAP9}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l106 lab=VCLAMP}
C {devices/lab_pin.sym} 980 600 0 0 {name=l107 lab=SEL_N1}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l109 lab=SEL_N2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l111 lab=SEL2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l113 lab=SEL_N2}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l115 lab=SEL2}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l117 lab=TAP10}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l118 lab=VSTEP}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l119 lab=SEL2}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MSP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l121 lab=TAP10}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l122 lab=VSTEP}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l123 lab=SEL_N2}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MCN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l125 lab=TAP10}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l126 lab=VCLAMP}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l127 lab=SEL2}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MCP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l129 lab=TAP10}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l130 lab=VCLAMP}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l131 lab=SEL_N2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l133 lab=SEL_N3}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l135 lab=SEL3}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l137 lab=SEL_N3}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l139 lab=SEL3}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MSN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l141 lab=TAP11}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l142 lab=VSTEP}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l143 lab=SEL3}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MSP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l145 lab=TAP11}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l146 lab=VSTEP}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l147 lab=SEL_N3}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MCN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l149 lab=TAP11}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l150 lab=VCLAMP}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l151 lab=SEL3}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MCP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l153 lab=TAP11}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l154 lab=VCLAMP}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l155 lab=SEL_N3}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l157 lab=SEL_N4}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l159 lab=SEL4}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MIP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l161 lab=SEL_N4}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l163 lab=SEL4}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MSN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l165 lab=TAP12}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l166 lab=VSTEP}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l167 lab=SEL4}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MSP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l169 lab=TAP12}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l170 lab=VSTEP}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l171 lab=SEL_N4}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MCN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l173 lab=TAP12}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l174 lab=VCLAMP}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l175 lab=SEL4}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MCP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l177 lab=TAP12}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l178 lab=VCLAMP}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l179 lab=SEL_N4}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MIN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l181 lab=SEL_N5}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l183 lab=SEL5}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MIP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l185 lab=SEL_N5}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l187 lab=SEL5}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MSN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l189 lab=TAP13}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l190 lab=VSTEP}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l191 lab=SEL5}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 0 0 {name=MSP5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l193 lab=TAP13}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l194 lab=VSTEP}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l195 lab=SEL_N5}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MCN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l197 lab=TAP13}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l198 lab=VCLAMP}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l199 lab=SEL5}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MCP5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l201 lab=TAP13}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l202 lab=VCLAMP}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l203 lab=SEL_N5}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MIN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l205 lab=SEL_N6}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l207 lab=SEL6}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=MIP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l209 lab=SEL_N6}
C {devices/lab_pin.sym} 3620 70 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l211 lab=SEL6}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=MSN6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 0 {name=l213 lab=TAP14}
C {devices/lab_pin.sym} 3820 430 0 0 {name=l214 lab=VSTEP}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l215 lab=SEL6}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=MSP6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 430 0 0 {name=l217 lab=TAP14}
C {devices/lab_pin.sym} 4020 370 0 0 {name=l218 lab=VSTEP}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l219 lab=SEL_N6}
C {devices/lab_pin.sym} 4020 400 0 0 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=MCN6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 0 {name=l221 lab=TAP14}
C {devices/lab_pin.sym} 3820 630 0 0 {name=l222 lab=VCLAMP}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l223 lab=SEL6}
C {devices/lab_pin.sym} 3820 600 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MCP6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l225 lab=TAP14}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l226 lab=VCLAMP}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l227 lab=SEL_N6}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MIN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 0 {name=l229 lab=SEL_N7}
C {devices/lab_pin.sym} 4220 230 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l231 lab=SEL7}
C {devices/lab_pin.sym} 4220 200 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MIP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 130 0 0 {name=l233 lab=SEL_N7}
C {devices/lab_pin.sym} 4220 70 0 0 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 4180 100 0 0 {name=l235 lab=SEL7}
C {devices/lab_pin.sym} 4220 100 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=MSN7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l237 lab=TAP15}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l238 lab=VSTEP}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l239 lab=SEL7}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 400 0 0 {name=MSP7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 430 0 0 {name=l241 lab=TAP15}
C {devices/lab_pin.sym} 4620 370 0 0 {name=l242 lab=VSTEP}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l243 lab=SEL_N7}
C {devices/lab_pin.sym} 4620 400 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MCN7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l245 lab=TAP15}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l246 lab=VCLAMP}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l247 lab=SEL7}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 600 0 0 {name=MCP7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 630 0 0 {name=l249 lab=TAP15}
C {devices/lab_pin.sym} 4620 570 0 0 {name=l250 lab=VCLAMP}
C {devices/lab_pin.sym} 4580 600 0 0 {name=l251 lab=SEL_N7}
C {devices/lab_pin.sym} 4620 600 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l253 lab=DETCOM}
C {devices/lab_pin.sym} 0 930 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l255 lab=VSTEP}
C {devices/lab_pin.sym} 200 930 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l257 lab=VCLAMP}
C {devices/lab_pin.sym} 400 930 0 0 {name=l258 lab=VSS}
