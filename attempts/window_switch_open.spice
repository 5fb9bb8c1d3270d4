* ------------------------------------------------------------------
* window_switch_open.spice   window core with both switches open in precharge
* ------------------------------------------------------------------
*
* window_block with the switch-gate inverters MWL and MWR made NAND gates of
* the buffer tap and CLK (added MWLC, MWRC pull-ups and MWLS, MWRS in series,
* 0.42/0.5 um each), so that the winning node is cut from dl and vlat while
* MRL or MRR clears it. dl and dr are left joined by MEQ, so they start the
* next evaluation equal.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=1
xcore CLK clkg INP INN san sap san_mid sap_mid vlat dl dr VDD VSS VDD VSS window_core_gated wclk=2 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35
xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2 wp2=2
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer wn1=2 wp2=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch wsp=2 wsn=2
.ends
