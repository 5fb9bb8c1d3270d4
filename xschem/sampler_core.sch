v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sampler_core.sch   latch core of the phase sampler
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 0 -360 0 -330 {lab=VDD}
N 0 -270 0 -240 {lab=vlat}
N -200 -240 200 -240 {lab=vlat}
N -200 -240 -200 -190 {lab=vlat}
N -200 -130 -200 -30 {lab=san}
N -160 -160 -140 -160 {lab=sap}
N -140 -160 140 -110 {lab=sap}
N 140 -110 200 -110 {lab=sap}
N -160 0 -140 0 {lab=sap}
N -140 0 140 -50 {lab=sap}
N 140 -50 200 -50 {lab=sap}
N -640 -70 -200 -70 {lab=san}
N -420 -70 -420 -30 {lab=san}
N -640 -70 -640 -30 {lab=san}
N -640 60 0 60 {lab=VSS}
N -200 30 -200 60 {lab=VSS}
N -420 30 -420 60 {lab=VSS}
N -640 30 -640 60 {lab=VSS}
N 200 -240 200 -190 {lab=vlat}
N 200 -130 200 -30 {lab=sap}
N 140 -160 160 -160 {lab=san}
N -140 -110 140 -160 {lab=san}
N -200 -110 -140 -110 {lab=san}
N 140 0 160 0 {lab=san}
N -140 -50 140 0 {lab=san}
N -200 -50 -140 -50 {lab=san}
N 200 -70 640 -70 {lab=sap}
N 420 -70 420 -30 {lab=sap}
N 640 -70 640 -30 {lab=sap}
N 0 60 640 60 {lab=VSS}
N 200 30 200 60 {lab=VSS}
N 420 30 420 60 {lab=VSS}
N 640 30 640 60 {lab=VSS}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=clkg}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -700 -340 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -700 -310 0 0 {name=p4 lab=san}
C {devices/opin.sym} -700 -280 0 0 {name=p5 lab=sap}
C {devices/iopin.sym} -700 -250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -300 0 0 {name=MCLK
W=4
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 0 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 100 -240 0 0 {name=l4 sig_type=std_logic lab=vlat}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -160 0 1 {name=MPL
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 0 0 1 {name=MNL
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 1 {name=MINP
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 0 0 1 {name=MRL
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -640 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 0 0 1 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -600 0 0 1 {name=l10 sig_type=std_logic lab=clkg}
C {devices/lab_wire.sym} -310 -70 0 0 {name=l11 sig_type=std_logic lab=san}
C {devices/lab_pin.sym} -640 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -160 0 0 {name=MPR
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=MNR
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MINN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 0 {name=MRR
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 600 0 0 0 {name=l18 sig_type=std_logic lab=clkg}
C {devices/lab_wire.sym} 310 -70 0 0 {name=l19 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 640 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
