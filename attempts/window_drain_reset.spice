* ------------------------------------------------------------------
* window_drain_reset.spice   window core with dl and dr cleared in precharge
* ------------------------------------------------------------------
*
* window_block with an nMOS from each of dl and dr to VSS on clkg (MRDL, MRDR,
* 1/0.5 um each). This reset was dropped for 26.6 mV of kickback at ff_hot on a
* netlist without junction capacitance, and is judged again with junctions.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 m=1
xcore clkg INP INN san sap san_mid sap_mid vlat dl dr VDD VSS VDD VSS window_core_tap wclk=2 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5 win=8 lin=0.35

* precharge path
XMRDL dl clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMRDR dr clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1

xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2 wp2=2
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer wn1=2 wp2=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch wsp=2 wsn=2
.ends
