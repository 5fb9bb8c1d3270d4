v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* buffer.sym   symbol for the latch-node buffer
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
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 -30 -30 -30 30 {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -55 -14 0 0 0.2 0.2 {}
T {Y} 55 -14 0 1 0.2 0.2 {}
T {@name} 5 -40 0 0 0.25 0.25 {}
T {@symname} 5 26 0 0 0.2 0.2 {}
