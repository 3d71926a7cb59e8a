v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=A}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=B}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l175 lab=B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l176 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l177 lab=G}
C {devices/lab_pin.sym} 20 0 0 0 {name=l178 lab=VSS}
T {lvt keeps R on low at ss with VSTEP 0.75 V, minimum size for the least pedestal} 90 40 0 0 0.2 0.2 {}
