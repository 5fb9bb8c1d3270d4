v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* first_sampler.sch   first sampler top with clock inverter and SR latch
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -560 -80 -520 -80 {lab=CLK}
N -560 -80 -560 80 {lab=CLK}
N -560 80 -520 80 {lab=CLK}
N -600 0 -560 0 {lab=CLK}
N -480 -50 -480 50 {lab=clkg}
N -480 -140 -480 -110 {lab=VDD}
N -480 110 -480 140 {lab=VSS}
N -480 -40 -300 -40 {lab=clkg}
N -340 0 -300 0 {lab=INP}
N -340 40 -300 40 {lab=INN}
N -200 -140 -200 -100 {lab=VDD}
N -200 100 -200 140 {lab=VSS}
N -100 -20 -40 -20 {lab=san}
N -40 -100 -40 -20 {lab=san}
N -40 -100 -20 -100 {lab=san}
N -100 20 -40 20 {lab=sap}
N -40 20 -40 100 {lab=sap}
N -40 100 -20 100 {lab=sap}
N 100 -100 220 -100 {lab=san_buf}
N 220 -100 220 -20 {lab=san_buf}
N 220 -20 280 -20 {lab=san_buf}
N 100 100 220 100 {lab=sap_buf}
N 220 20 220 100 {lab=sap_buf}
N 220 20 280 20 {lab=sap_buf}
N 360 -120 360 -80 {lab=VDD}
N 360 80 360 120 {lab=VSS}
N 440 -20 500 -20 {lab=Q}
N 440 20 500 20 {lab=QB}
C {devices/ipin.sym} -700 -260 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -700 -230 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -700 -200 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -700 -170 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -700 -140 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} -700 -110 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -80 0 0 {name=MCKP
W=2
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 80 0 0 {name=MCKN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -600 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -480 -140 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 140 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 80 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {xschem/sampler_core.sym} -200 0 0 0 {name=xcore}
C {devices/lab_wire.sym} -380 -40 0 0 {name=l6 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -340 0 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -340 40 0 0 {name=l8 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 140 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {xschem/buffer.sym} 40 -100 0 0 {name=xbufl}
C {xschem/buffer.sym} 40 100 0 0 {name=xbufr}
C {devices/lab_wire.sym} -70 -20 0 0 {name=l11 sig_type=std_logic lab=san}
C {devices/lab_wire.sym} -70 20 0 0 {name=l12 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 40 -140 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 60 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 140 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {xschem/nor_sr_latch.sym} 360 0 0 0 {name=xsr}
C {devices/lab_wire.sym} 210 -100 0 0 {name=l17 sig_type=std_logic lab=san_buf}
C {devices/lab_wire.sym} 210 100 0 0 {name=l18 sig_type=std_logic lab=sap_buf}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 120 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l21 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 20 0 1 {name=l22 sig_type=std_logic lab=QB}
