* ------------------------------------------------------------------
* window_strong.spice   window core with a strong latch
* ------------------------------------------------------------------
*
* Window core with the strong latch of the review's variant: latch pMOS 1/0.35 um,
* latch nMOS 4/0.5 um, MCLK 4/0.35 um, pMOS pair 8/0.35 um, switches 2/0.35 um.
* Reset, clock path and logic at L = 0.5 um.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1
xcore clkg INP INN san sap san_mid sap_mid VDD VSS VDD VSS window_core wclk=4 lclk=0.35 wlp=1 llp=0.35 wln=4 lln=0.5 win=8 lin=0.35
xbufl san san_mid san_buf VDD VSS VSS tap_buffer
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
