* attempt top that doubles a buffer with m on its instance
.subckt phase_sampler CLK INP INN Q QB VDD VSS
xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2 m=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
