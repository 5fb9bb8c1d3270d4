v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sr_latch.sch   NOR SR latch at the window sampler sizes
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -170 20 -130 {lab=pa}
N 20 -260 20 -230 {lab=VDD}
N 20 -70 20 50 {lab=QL}
N 20 30 240 30 {lab=QL}
N 240 30 240 50 {lab=QL}
N 20 -20 100 -20 {lab=QL}
N 20 110 20 140 {lab=VSS}
N 20 140 240 140 {lab=VSS}
N 240 110 240 140 {lab=VSS}
N 740 -170 740 -130 {lab=pb}
N 740 -260 740 -230 {lab=VDD}
N 740 -70 740 50 {lab=QLB}
N 520 30 740 30 {lab=QLB}
N 520 30 520 50 {lab=QLB}
N 660 -20 740 -20 {lab=QLB}
N 740 110 740 140 {lab=VSS}
N 520 140 740 140 {lab=VSS}
N 520 110 520 140 {lab=VSS}
C {devices/ipin.sym} -160 -300 0 0 {name=p1 lab=S}
C {devices/ipin.sym} -160 -270 0 0 {name=p2 lab=R}
C {devices/opin.sym} -160 -240 0 0 {name=p3 lab=QL}
C {devices/opin.sym} -160 -210 0 0 {name=p4 lab=QLB}
C {devices/iopin.sym} -160 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPA1
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPA2
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MNA1
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 80 0 0 {name=MNA2
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 200 80 0 0 {name=l4 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l11 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 20 140 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -200 0 1 {name=MPB1
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -100 0 1 {name=MPB2
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 80 0 1 {name=MNB1
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 80 0 1 {name=MNB2
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 780 80 0 1 {name=l14 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l15 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 560 80 0 1 {name=l16 sig_type=std_logic lab=QL}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 80 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l23 sig_type=std_logic lab=QLB}
C {devices/lab_pin.sym} 740 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
