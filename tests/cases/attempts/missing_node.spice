* attempt top whose buffer instance lacks the mid node
.subckt phase_sampler CLK INP INN Q QB VDD VSS
xbufl san san_buf VDD VSS VSS tap_buffer wn1=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
