* ------------------------------------------------------------------
* window_fastclk.spice   window core with a faster clkg edge
* ------------------------------------------------------------------
*
* The window_bufn attempt with the clock inverter nMOS at 4/0.5 um and the SR
* latch nMOS at 2/0.5 um, for a faster clkg fall at the cold corners.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=1
xcore clkg INP INN san sap san_mid sap_mid VDD VSS VDD VSS window_core wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35
xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer wn1=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch wsn=2
.ends
