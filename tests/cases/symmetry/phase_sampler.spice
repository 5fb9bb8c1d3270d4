* phase_sampler, balanced and light, in the form that signoff extract writes
.subckt phase_sampler CLK INP INN Q QB VDD VSS
X0 san_buf san_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X1 VDD sap_buf xsr_pb VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X2 VDD clkg xcore_vlat VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 san sap xcore_vlat VDD sky130_fd_pr__pfet_01v8_lvt
+ ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=5.8 ps=51.6 w=1 l=0.15
X5 san_mid san VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 VDD sap sap_mid VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X7 Q QB xsr_pa VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X8 xcore_vlat san sap VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X9 VSS CLK clkg VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=5.1272 ps=43.48 w=2 l=0.35
X11 xsr_pa san_buf VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X12 xsr_pb Q QB VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X13 xcore_vlat clkg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X14 san sap VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X15 san_buf san_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X16 clkg CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X17 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.35
X18 VDD CLK clkg VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X19 san INP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X20 VSS clkg sap VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X21 VSS sap sap_mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X22 Q san_buf VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X23 VSS INN sap VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X24 VSS sap_mid sap_buf VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X25 VSS san sap VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X26 clkg CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X27 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
X28 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X29 VSS sap_buf QB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X30 san_mid san VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X31 san clkg VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X32 VDD sap_mid sap_buf VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X33 VSS Q QB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X34 xcore_dl xcore_wl san VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X35 xcore_dr xcore_wr sap VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X36 xcore_dl clkg xcore_dr VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X37 xcore_wl sap_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X38 xcore_wr san_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw0 CLK clkg 1.57158e-15
Cw1 CLK san 2.08e-18
Cw2 CLK sap 2.08e-18
Cw3 INP san 6.103e-17
Cw4 INN sap 6.103e-17
Cw5 INN san 4.602e-17
Cw6 INP sap 4.602e-17
Cw7 Q san 1.2e-16
Cw8 QB sap 1.2e-16
Cw9 QB san 3.0e-17
Cw10 Q sap 3.0e-17
Cw11 VDD san 3.1e-16
Cw12 VDD sap 3.1e-16
Cw13 VSS san 4.1e-16
Cw14 VSS sap 4.1e-16
Cw15 clkg san 1.8e-16
Cw16 clkg sap 1.8e-16
Cw17 san san_buf 1.3e-16
Cw18 sap sap_buf 1.3e-16
Cw19 san sap_buf 2.0e-18
Cw20 sap san_buf 2.0e-18
Cw21 san san_mid 3.2e-17
Cw22 sap sap_mid 3.2e-17
Cw23 san xcore_vlat 5.9e-17
Cw24 sap xcore_vlat 5.9e-17
Cw25 san xsr_pa 1.23e-18
Cw26 sap xsr_pb 1.23e-18
Cw27 san sap 1.4e-16
Cw28 VDD VSS 4.6869e-14
Cw29 san xcore_dl 8.4e-17
Cw30 sap xcore_dr 8.4e-17
Cw31 san xcore_dr 1.1e-17
Cw32 sap xcore_dl 1.1e-17
Cw33 san xcore_wl 4.5e-17
Cw34 sap xcore_wr 4.5e-17
.ends phase_sampler
