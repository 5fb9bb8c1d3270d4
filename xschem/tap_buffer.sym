v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* tap_buffer.sym   symbol for the tapped latch-node buffer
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
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -40 -40 -40 40 {}
L 4 -70 0 -40 0 {}
L 4 40 0 70 0 {}
L 4 20 -60 20 -10 {}
L 4 -20 -60 -20 -30 {}
L 4 -20 30 -20 60 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=A dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=mid dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=Y dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
T {A} -65 -14 0 0 0.2 0.2 {}
T {mid} 25 -50 0 0 0.2 0.2 {}
T {Y} 65 -14 0 1 0.2 0.2 {}
T {@name} -60 -80 0 0 0.25 0.25 {}
T {@symname} -10 40 0 0 0.2 0.2 {}
