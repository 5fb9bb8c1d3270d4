* ------------------------------------------------------------------
* window_node_equal_narrow.spice   latch node equaliser at 0.42 um
* ------------------------------------------------------------------
*
* window_block with an nMOS between san and sap on clkg (MEQS, 0.42/0.5 um). In precharge
* the losing node is held low by its reset and its latch nMOS, so MEQS gives the
* winning node, and with it vlat and the closed switch's inner node, a second
* path to VSS.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=1
xcore clkg INP INN san sap san_mid sap_mid vlat dl dr VDD VSS VDD VSS window_core_tap wclk=2 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35

* precharge path
XMEQS san clkg sap VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1

xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2 wp2=2
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer wn1=2 wp2=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch wsp=2 wsn=2
.ends
