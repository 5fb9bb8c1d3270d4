v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* tap_buffer.sch   latch-node buffer with its first-inverter output
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -60 -80 -20 -80 {lab=A}
N -60 -80 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
N 20 -50 20 50 {lab=mid}
N 220 -80 260 -80 {lab=mid}
N 220 -80 220 80 {lab=mid}
N 220 80 260 80 {lab=mid}
N 300 -50 300 50 {lab=Y}
N -100 0 -60 0 {lab=A}
N 20 0 220 0 {lab=mid}
N 300 0 360 0 {lab=Y}
N 20 -140 300 -140 {lab=VDD}
N 20 -140 20 -110 {lab=VDD}
N 300 -140 300 -110 {lab=VDD}
N 20 140 300 140 {lab=VSS}
N 20 110 20 140 {lab=VSS}
N 300 110 300 140 {lab=VSS}
C {devices/ipin.sym} -240 -220 0 0 {name=p1 lab=A}
C {devices/opin.sym} -240 -190 0 0 {name=p2 lab=mid}
C {devices/opin.sym} -240 -160 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -240 -130 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN1
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 80 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -80 0 0 {name=MP2
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 80 0 0 {name=MN2
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 140 0 0 {name=l9 sig_type=std_logic lab=VSS}
