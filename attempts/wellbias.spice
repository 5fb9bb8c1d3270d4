* ------------------------------------------------------------------
* wellbias.spice   window core with a forward-biased n-well
* ------------------------------------------------------------------
*
* The window_bufn attempt with the n-well of the pair, the switches and the
* latch pMOS in its own well at vnw, below VDD, which lowers their threshold
* at the cold corners. MCLK stays in the VDD well. vnw comes from a divider
* of a diode-connected pMOS and nMOS, each 0.42/4 um, whose current counts in
* the supply. The well node needs the 49 um2 MIM capacitor, because vlat and
* the latch nodes otherwise couple into it and move it by a few hundred mV
* each cycle, which adds to the kickback.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1

* well bias
XMBP vnw vnw VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XMBN vnw vnw VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XCNW vnw VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1

xcore clkg INP INN san sap san_mid sap_mid VDD VSS vnw VSS window_core wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35
xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer wn1=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
