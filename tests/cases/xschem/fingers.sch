v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* fingers.sch   multi-finger devices for the junction-area test
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -220 0 0 {name=p1 lab=G}
C {devices/opin.sym} -240 -190 0 0 {name=p2 lab=D}
C {devices/iopin.sym} -240 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 -130 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP3
W=3
L=0.35
nf=3
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN4
W=8
L=0.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l4 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 80 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -20 80 0 0 {name=l8 sig_type=std_logic lab=G}
