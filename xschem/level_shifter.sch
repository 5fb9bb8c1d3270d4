v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* level_shifter.sch   DCVS level shifter from VDD to VSTBY
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -190 20 -150 {lab=pyb}
N 20 -90 20 70 {lab=YB}
N 320 -190 320 -150 {lab=py}
N 320 -90 320 70 {lab=Y}
C {devices/ipin.sym} -240 -220 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -240 -190 0 0 {name=p2 lab=AB}
C {devices/opin.sym} -240 -160 0 0 {name=p3 lab=Y}
C {devices/opin.sym} -240 -130 0 0 {name=p4 lab=YB}
C {devices/iopin.sym} -240 -100 0 0 {name=p5 lab=VSTBY}
C {devices/iopin.sym} -240 -70 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=MP1
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MPG1
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=MP2
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=MPG2
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 sig_type=std_logic lab=VSTBY}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l3 sig_type=std_logic lab=VSTBY}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l4 sig_type=std_logic lab=pyb}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=VSTBY}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=pyb}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l8 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l13 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l14 sig_type=std_logic lab=VSTBY}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 sig_type=std_logic lab=VSTBY}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l16 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l17 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l18 sig_type=std_logic lab=VSTBY}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l19 sig_type=std_logic lab=py}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l20 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 280 100 0 0 {name=l21 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 320 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 70 0 1 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 320 130 0 1 {name=l24 sig_type=std_logic lab=VSS}
