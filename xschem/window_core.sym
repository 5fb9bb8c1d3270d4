v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* window_core.sym   symbol for the window core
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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clkg dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=san dir=out}
B 5 97.5 57.5 102.5 62.5 {name=sap dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=san_mid dir=in}
B 5 97.5 17.5 102.5 22.5 {name=sap_mid dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {clkg} -75 -46 0 0 0.2 0.2 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
T {INN} -75 34 0 0 0.2 0.2 {}
T {san} 75 -66 0 1 0.2 0.2 {}
T {san_mid} 75 -26 0 1 0.2 0.2 {}
T {sap_mid} 75 14 0 1 0.2 0.2 {}
T {sap} 75 54 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 104 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 -120 0 0 0.25 0.25 {}
