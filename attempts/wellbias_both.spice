* ------------------------------------------------------------------
* wellbias_both.spice   window core with both wells forward biased
* ------------------------------------------------------------------
*
* The wellbias attempt with the p-well of the latch nMOS and of the buffers'
* first nMOS (isolated in deep n-well) on the same node vnw, so that one bias
* near mid-rail forward biases both wells. With the p-well at VDD and the
* n-well at VDD, the cold corners decide later, because the latch nMOS then
* holds both nodes down against the pair.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1

* well bias
XMBP vnw vnw VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XMBN vnw vnw VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XCNW vnw VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1

xcore clkg INP INN san sap san_mid sap_mid VDD VSS vnw vnw window_core wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35
xbufl san san_mid san_buf VDD VSS vnw tap_buffer wn1=2
xbufr sap sap_mid sap_buf VDD VSS vnw tap_buffer wn1=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
