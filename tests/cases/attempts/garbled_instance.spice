* attempt top whose buffer instance names no subcircuit
.subckt phase_sampler CLK INP INN Q QB VDD VSS
xbufl san san_mid san_buf VDD VSS VSS wn1=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
