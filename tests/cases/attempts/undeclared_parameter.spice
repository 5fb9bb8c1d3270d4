* attempt top whose buffer is passed a parameter that tap_buffer does not declare
.subckt phase_sampler CLK INP INN Q QB VDD VSS
xbufl san san_mid san_buf VDD VSS VSS tap_buffer wn1=2
+ wnl=2
xsr sap_buf san_buf Q QB VDD VSS sized_sr_latch
.ends
