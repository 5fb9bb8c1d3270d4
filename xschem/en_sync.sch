v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* en_sync.sch   enable latch, transparent on CLK low, cleared by EN
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 20 -70 20 70 {lab=enb}
N 320 -290 320 -250 {lab=pc1}
N 320 -190 320 -150 {lab=pc}
N 320 -90 320 70 {lab=ENS}
N 320 130 320 170 {lab=nk}
N 580 -90 580 70 {lab=ENS}
N 320 0 580 0 {lab=ENS}
N 840 -70 840 70 {lab=ensb}
N 1100 -70 1100 70 {lab=enc}
C {devices/ipin.sym} -240 -220 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -240 -190 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -240 -160 0 0 {name=p3 lab=ENS}
C {devices/iopin.sym} -240 -130 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPI
W=12
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNI
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -100 0 0 {name=MPJ
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 100 0 0 {name=MNJ
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -320 0 0 {name=MPC1
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -220 0 0 {name=MPC2
W=4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=MPK
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNK
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNH
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -120 0 0 {name=MPH
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=MNC
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -100 0 0 {name=MPF
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 100 0 0 {name=MNF
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l12 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l15 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l17 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l20 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l21 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l23 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l24 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l25 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l27 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l28 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 70 0 1 {name=l31 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 320 130 0 1 {name=l32 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 280 200 0 0 {name=l33 sig_type=std_logic lab=ensb}
C {devices/lab_pin.sym} 320 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 170 0 1 {name=l35 sig_type=std_logic lab=nk}
C {devices/lab_pin.sym} 320 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l37 sig_type=std_logic lab=ensb}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l39 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l40 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 540 100 0 0 {name=l41 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 100 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 70 0 1 {name=l43 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 580 130 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l45 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l48 sig_type=std_logic lab=ensb}
C {devices/lab_pin.sym} 800 100 0 0 {name=l49 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 840 100 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 70 0 1 {name=l51 sig_type=std_logic lab=ensb}
C {devices/lab_pin.sym} 840 130 0 1 {name=l52 sig_type=std_logic lab=VSS}
