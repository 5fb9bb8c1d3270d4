v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* level_shifter.sym   symbol for the VDD to VSTBY level shifter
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=AB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 77.5 17.5 82.5 22.5 {name=YB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VSTBY dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -55 -26 0 0 0.2 0.2 {}
T {AB} -55 14 0 0 0.2 0.2 {}
T {Y} 55 -26 0 1 0.2 0.2 {}
T {YB} 55 14 0 1 0.2 0.2 {}
T {VSTBY} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 64 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -80 0 0 0.25 0.25 {}
