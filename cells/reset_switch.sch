v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt keeps R on low at ss with VSTEP 0.75 V} 90 40 0 0 0.2 0.2 {}
T {static inverter, minimum size} -310 -60 0 0 0.2 0.2 {}
T {as MIP} -310 140 0 0 0.2 0.2 {}
T {dummy of M1} 490 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=A}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=B}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l187 lab=B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l188 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l189 lab=G}
C {devices/lab_pin.sym} 20 0 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -70 0 0 {name=l191 lab=G_N}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l192 lab=VDD}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l193 lab=G}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 0 {name=l195 lab=G_N}
C {devices/lab_pin.sym} -380 130 0 0 {name=l196 lab=VSS}
C {devices/lab_pin.sym} -420 100 0 0 {name=l197 lab=G}
C {devices/lab_pin.sym} -380 100 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l199 lab=A}
C {devices/lab_pin.sym} 420 30 0 0 {name=l200 lab=A}
C {devices/lab_pin.sym} 380 0 0 0 {name=l201 lab=G_N}
C {devices/lab_pin.sym} 420 0 0 0 {name=l202 lab=VSS}
