* ------------------------------------------------------------------
* pmos_matched.spice   the sizing study's recommended sizing, no window
* ------------------------------------------------------------------
*
* The review's reference: pMOS pair 6/0.5 um on vlat, latch pMOS 0.42/1 um,
* latch nMOS 2/0.5 um, MCLK 1/0.5 um, and the block's reset, clock inverter,
* buffers and SR latch as drawn (nMOS at L = 0.15 um, pMOS at 0.35 um).

.subckt phase_sampler CLK INP INN Q QB VDD VSS
XMCKP clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMCKN clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=1
xcore clkg INP INN san sap VDD VSS plain_core wclk=1 lclk=0.5 wlp=0.42 llp=1 wln=2 lln=0.5
+ win=6 lin=0.5 wr=1 lr=0.15
xbufl san san_mid san_buf VDD VSS VSS tap_buffer lp1=0.35 ln1=0.15 lp2=0.35 ln2=0.15
xbufr sap sap_mid sap_buf VDD VSS VSS tap_buffer lp1=0.35 ln1=0.15 lp2=0.35 ln2=0.15
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch lsp=0.35 lsn=0.15
.ends
