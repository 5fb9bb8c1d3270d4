v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* window_core.sch   window core of the chosen sampler
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -500 0 0 {name=p1 lab=clkg}
C {devices/ipin.sym} -1000 -470 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -1000 -440 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -1000 -410 0 0 {name=p4 lab=san}
C {devices/opin.sym} -1000 -380 0 0 {name=p5 lab=sap}
C {devices/ipin.sym} -1000 -350 0 0 {name=p6 lab=san_mid}
C {devices/ipin.sym} -1000 -320 0 0 {name=p7 lab=sap_mid}
C {devices/iopin.sym} -1000 -290 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1000 -260 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MCLK
W=1.74
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l1 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -450 -300 0 1 {name=MPL
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -300 0 1 {name=l5 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} -470 -330 0 0 {name=l6 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} -470 -270 0 0 {name=l7 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -470 -300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -300 0 0 {name=MPR
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l9 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l10 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l11 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 1 {name=MNL
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 0 0 1 {name=l13 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} -220 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l15 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNR
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l17 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} 220 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 1 {name=MINP
W=8
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l21 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -220 -330 0 0 {name=l22 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} -220 -270 0 0 {name=l23 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MINN
W=8
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l25 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l26 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l27 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 1 {name=MSWL
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l29 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l30 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l31 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MSWR
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l33 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l34 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l35 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 0 0 1 {name=MRL
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -430 0 0 1 {name=l37 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -470 30 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -470 -30 0 0 {name=l39 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -470 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MRR
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 0 0 0 {name=l41 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 470 30 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l43 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 470 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MEQ
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l45 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l46 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l47 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -150 0 0 {name=MWLP
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -720 -150 0 0 {name=l49 sig_type=std_logic lab=sap_mid}
C {devices/lab_pin.sym} -680 -180 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -120 0 1 {name=l51 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -680 -150 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 0 0 0 {name=MWLN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -720 0 0 0 {name=l53 sig_type=std_logic lab=sap_mid}
C {devices/lab_pin.sym} -680 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -30 0 1 {name=l55 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -680 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -150 0 1 {name=MWRP
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l57 sig_type=std_logic lab=san_mid}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l59 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 1 {name=MWRN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 0 0 1 {name=l61 sig_type=std_logic lab=san_mid}
C {devices/lab_pin.sym} 680 30 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l63 sig_type=std_logic lab=wr}
C {devices/lab_pin.sym} 680 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MEQS
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -20 100 0 0 {name=l53 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 20 70 0 1 {name=l54 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} 20 130 0 1 {name=l55 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 20 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
