v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* strongarm_sampler.sch   four-stack StrongARM comparison sampler
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -500 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -1000 -470 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -1000 -440 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -1000 -410 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -1000 -380 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -1000 -350 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1000 -320 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -80 0 0 {name=MCKP
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -820 -80 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -780 -110 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l3 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -780 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 80 0 0 {name=MCKN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -820 80 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -780 50 0 1 {name=l6 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -780 110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -450 0 0 {name=MCLK
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l9 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 40 -480 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -420 0 1 {name=l11 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} 40 -450 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 1 {name=MINP
W=4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -220 -330 0 0 {name=l14 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} -220 -270 0 0 {name=l15 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MINN
W=4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l18 sig_type=std_logic lab=vlat}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l19 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -150 0 1 {name=MPL
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l21 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l22 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l23 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MPR
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l25 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l26 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l27 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 1 {name=MNL
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 0 0 1 {name=l29 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l30 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -220 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNR
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l33 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l34 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 220 30 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 0 0 1 {name=MRL
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -430 0 0 1 {name=l37 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -470 -30 0 0 {name=l38 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -470 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -470 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MRR
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 0 0 0 {name=l41 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l42 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 470 30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 -300 0 1 {name=MTL
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -430 -300 0 1 {name=l45 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -470 -330 0 0 {name=l46 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} -470 -270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -470 -300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -300 0 0 {name=MTR
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l49 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l50 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {xschem/buffer.sym} 0 200 0 0 {name=xbufl}
C {devices/lab_pin.sym} -60 200 0 0 {name=l53 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} 60 200 0 1 {name=l54 sig_type=std_logic lab=san_buf}
C {devices/lab_pin.sym} 0 160 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 240 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {xschem/buffer.sym} 0 350 0 0 {name=xbufr}
C {devices/lab_pin.sym} -60 350 0 0 {name=l57 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 60 350 0 1 {name=l58 sig_type=std_logic lab=sap_buf}
C {devices/lab_pin.sym} 0 310 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 390 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {xschem/nor_sr_latch.sym} 350 275 0 0 {name=xsr}
C {devices/lab_pin.sym} 270 295 0 0 {name=l61 sig_type=std_logic lab=sap_buf}
C {devices/lab_pin.sym} 270 255 0 0 {name=l62 sig_type=std_logic lab=san_buf}
C {devices/lab_pin.sym} 430 255 0 1 {name=l63 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 430 295 0 1 {name=l64 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 350 195 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 355 0 1 {name=l66 sig_type=std_logic lab=VSS}
