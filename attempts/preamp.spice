* ------------------------------------------------------------------
* preamp.spice   pre-amplifier latch ahead of the sense amplifier
* ------------------------------------------------------------------
*
* Two plain cores in cascade, after Section III.C of "Exploring Speed
* Maximization of Frequency-to-Digital Conversion for Ultra-Low-Voltage
* VCO-Based ADCs". The first samples INP and INN on clkg, and the second
* senses its outputs from clkg2, which falls a two-inverter delay after clkg
* and rises with it, so that both stages reset together. The second stage's
* pair takes the first stage's outputs crossed, so that san wins for a low INP
* as in the block.

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1

* clkg delayed
XMD1P clkb clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1
XMD1N clkb clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMD2P clkd clkb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMD2N clkd clkb VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 m=1

* clkg2 = clkg or clkd
XMO1P orp clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMO2P clkn clkd orp VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMO1N clkn clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMO2N clkn clkd VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMO3P clkg2 clkn VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 m=1
XMO3N clkg2 clkn VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=1

* pre-amplifier and sense amplifier
xpre clkg INP INN pan pap VDD VSS plain_core wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5
+ win=6 lin=0.5 wr=1 lr=0.5
xcore clkg2 pap pan san sap VDD VSS plain_core wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5
+ win=2 lin=0.5 wr=1 lr=0.5

xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer wn1=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
