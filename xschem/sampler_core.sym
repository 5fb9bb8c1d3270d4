v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* sampler_core.sym   symbol for the latch core
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clkg dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=san dir=out}
B 5 97.5 17.5 102.5 22.5 {name=sap dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {clkg} -75 -46 0 0 0.2 0.2 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
T {INN} -75 34 0 0 0.2 0.2 {}
T {san} 75 -26 0 1 0.2 0.2 {}
T {sap} 75 14 0 1 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 84 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -100 0 0 0.25 0.25 {}
