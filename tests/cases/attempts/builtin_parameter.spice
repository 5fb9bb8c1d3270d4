* buffer cell with a length parameter that ngspice reads as its ln function
.subckt weak_buffer A Y VDD VSS wp=0.42 lp=0.5 wn=1 ln=0.5
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt L={lp} W={wp} nf=1 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L={ln} W={wn} nf=1 m=1
.ends
