* demo_nwell_ring, in the form that signoff extract writes
.subckt demo_nwell_ring VDD out ref
X0 VDD ref out VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=1.45 ps=12.9 w=1 l=0.5
X2 out ref VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X3 ref ref VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.5
X5 VDD ref ref VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
Cw0 VDD out 5.0e-16
.ends demo_nwell_ring
