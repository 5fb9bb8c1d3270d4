* demo_ptap_ring, in the form that signoff extract writes
.subckt demo_ptap_ring VSS out ref
X0 VSS ref ref VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X1 VSS ref out VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=1.45 ps=12.9 w=1 l=0.5
X3 out ref VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X4 ref ref VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.5
Cw0 VSS out 5.07e-16
Cw1 VSS ref 4.0e-15
.ends demo_ptap_ring
