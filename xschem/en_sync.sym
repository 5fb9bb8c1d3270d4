v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* en_sync.sym   symbol for the enable latch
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
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ENS dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -55 14 0 0 0.2 0.2 {}
T {EN} -55 -26 0 0 0.2 0.2 {}
T {ENS} 55 -6 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 64 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -80 0 0 0.25 0.25 {}
