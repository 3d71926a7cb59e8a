v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=BUS}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=INN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VSTEP}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -400 100 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -400 120 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -400 160 0 0 {name=p8 lab=TRIM0}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=IBIAS}
C {devices/iopin.sym} -400 200 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 220 0 0 {name=p11 lab=VSS}
C {ota.sym} 0 0 0 0 {name=xota}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l203 lab=VSTEP}
C {devices/lab_pin.sym} -100 20 0 0 {name=l204 lab=INN}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l205 lab=OUT}
C {devices/lab_pin.sym} -40 80 0 0 {name=l206 lab=IBIAS}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 0 80 0 0 {name=l208 lab=VSS}
C {trim_array.sym} 0 -400 0 0 {name=xtrim}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l209 lab=BUS}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l210 lab=OUT}
C {devices/lab_pin.sym} -160 -320 0 0 {name=l211 lab=RST}
C {devices/lab_pin.sym} -120 -320 0 0 {name=l212 lab=TRIM3}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l213 lab=TRIM2}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l214 lab=TRIM1}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l215 lab=TRIM0}
C {devices/lab_pin.sym} 40 -320 0 0 {name=l216 lab=VSTEP}
C {devices/lab_pin.sym} -160 -480 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l218 lab=VSS}
C {reset_switch.sym} 0 -700 0 0 {name=xreset}
C {devices/lab_pin.sym} -80 -720 0 0 {name=l219 lab=BUS}
C {devices/lab_pin.sym} 80 -720 0 0 {name=l220 lab=OUT}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l221 lab=RST}
C {devices/lab_pin.sym} 20 -780 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l223 lab=VSS}
