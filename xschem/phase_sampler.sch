v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* phase_sampler.sch   phase sampler with the window core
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
N -200 -160 -200 -120 {lab=VDD}
N -200 120 -200 160 {lab=VSS}
N -100 -60 -60 -60 {lab=san}
N -60 -140 -60 -60 {lab=san}
N -60 -140 -30 -140 {lab=san}
N -100 60 -60 60 {lab=sap}
N -60 60 -60 140 {lab=sap}
N -60 140 -30 140 {lab=sap}
N 110 -140 220 -140 {lab=san_buf}
N 220 -140 220 -20 {lab=san_buf}
N 220 -20 280 -20 {lab=san_buf}
N 110 140 220 140 {lab=sap_buf}
N 220 20 220 140 {lab=sap_buf}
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
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 80 0 0 {name=MCKN
W=4
L=0.5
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
C {xschem/window_core.sym} -200 0 0 0 {name=xcore}
C {devices/lab_wire.sym} -380 -40 0 0 {name=l6 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} -340 0 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -340 40 0 0 {name=l8 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 160 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 -20 0 1 {name=l11 sig_type=std_logic lab=san_mid}
C {devices/lab_pin.sym} -100 20 0 1 {name=l12 sig_type=std_logic lab=sap_mid}
C {xschem/tap_buffer.sym} 40 -140 0 0 {name=xbufl}
C {xschem/tap_buffer.sym} 40 140 0 0 {name=xbufr}
C {devices/lab_wire.sym} -80 -60 0 0 {name=l13 sig_type=std_logic lab=san}
C {devices/lab_wire.sym} -80 60 0 0 {name=l14 sig_type=std_logic lab=sap}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l17 sig_type=std_logic lab=san_mid}
C {devices/lab_pin.sym} 20 80 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 80 0 1 {name=l20 sig_type=std_logic lab=sap_mid}
C {xschem/sr_latch.sym} 360 0 0 0 {name=xsr}
C {devices/lab_wire.sym} 170 -140 0 0 {name=l21 sig_type=std_logic lab=san_buf}
C {devices/lab_wire.sym} 170 140 0 0 {name=l22 sig_type=std_logic lab=sap_buf}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 120 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l25 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 20 0 1 {name=l26 sig_type=std_logic lab=QB}
