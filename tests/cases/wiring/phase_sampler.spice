* phase_sampler, every net within its wiring budget, in the form that signoff extract writes
.subckt phase_sampler CLK INP INN Q QB VDD VSS
X0 VDD CLK clkg VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.5
X2 xcore_vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 xcore_dl INP xcore_vlat VDD sky130_fd_pr__pfet_01v8_lvt
+ ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.35
X4 xcore_vlat INN xcore_dr VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.35
X5 san xcore_wl xcore_dl VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X6 xcore_dr xcore_wr sap VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X7 san sap VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X8 VSS san sap VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 san_mid san VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X10 VSS sap sap_mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X11 xcore_wr san_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X12 VSS sap_mid xcore_wl VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X13 san_buf san_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X14 VSS sap_mid sap_buf VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X15 Q san_buf VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X16 VSS sap_buf QB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X17 xcore_dl clkg xcore_dr VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
Cw0 CLK clkg 1.9721e-15
Cw1 CLK VDD 6.113e-16
Cw2 INP xcore_dl 2.1983e-16
Cw3 INN xcore_dr 2.1983e-16
Cw4 INP xcore_vlat 2.239e-16
Cw5 INN xcore_vlat 2.239e-16
Cw6 Q QB 4.117e-16
Cw7 Q VSS 9.082e-16
Cw8 QB VSS 9.082e-16
Cw9 Q VDD 6.64e-16
Cw10 QB VDD 6.64e-16
Cw11 san sap 1.402e-16
Cw12 san VSS 7.315e-16
Cw13 sap VSS 7.315e-16
Cw14 san VDD 4.06e-16
Cw15 sap VDD 4.06e-16
Cw16 clkg san 3.12e-16
Cw17 clkg sap 3.12e-16
Cw18 san xcore_dl 2.84e-16
Cw19 sap xcore_dr 2.84e-16
Cw20 san san_mid 1.9e-16
Cw21 sap sap_mid 1.9e-16
Cw22 san xcore_wl 4.5e-17
Cw23 sap xcore_wr 4.5e-17
Cw24 san_mid VSS 8.11e-16
Cw25 sap_mid VSS 8.11e-16
Cw26 san_mid san_buf 2.2e-16
Cw27 sap_mid sap_buf 2.2e-16
Cw28 sap_mid xcore_wl 3.07e-16
Cw29 san_mid xcore_wr 3.07e-16
Cw30 san_buf VDD 9.5e-16
Cw31 sap_buf VDD 9.5e-16
Cw32 san_buf Q 3.3e-16
Cw33 sap_buf QB 3.3e-16
Cw34 xcore_dl xcore_dr 1.1e-16
Cw35 xcore_dl VDD 9.2e-16
Cw36 xcore_dr VDD 9.2e-16
Cw37 xcore_dl clkg 2.6e-16
Cw38 xcore_dr clkg 2.6e-16
Cw39 xcore_wl VSS 4.4e-16
Cw40 xcore_wr VSS 4.4e-16
Cw41 xcore_vlat VDD 1.21e-15
Cw42 xcore_vlat clkg 5.2e-16
Cw43 clkg VSS 1.43e-15
Cw44 VDD VSS 3.1e-14
.ends phase_sampler
