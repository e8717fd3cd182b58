v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -154 0 0 0.3 0.3 {}
T {@name} 95 -142 0 0 0.2 0.2 {}
P 4 5 90 -130 -90 -130 -90 130 90 130 90 -130 {}
B 5 107.5 -112.5 112.5 -107.5 {name=VDD dir=inout}
L 4 90 -110 110 -110 {}
T {VDD} 85 -114 0 1 0.2 0.2 {}
B 5 107.5 -92.5 112.5 -87.5 {name=VSS dir=inout}
L 4 90 -90 110 -90 {}
T {VSS} 85 -94 0 1 0.2 0.2 {}
B 5 -112.5 -112.5 -107.5 -107.5 {name=CLK dir=in}
L 4 -110 -110 -90 -110 {}
T {CLK} -85 -114 0 0 0.2 0.2 {}
B 5 107.5 -72.5 112.5 -67.5 {name=P1 dir=out}
L 4 90 -70 110 -70 {}
T {P1} 85 -74 0 1 0.2 0.2 {}
B 5 107.5 -52.5 112.5 -47.5 {name=P1B dir=out}
L 4 90 -50 110 -50 {}
T {P1B} 85 -54 0 1 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=P2 dir=out}
L 4 90 -30 110 -30 {}
T {P2} 85 -34 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=P2B dir=out}
L 4 90 -10 110 -10 {}
T {P2B} 85 -14 0 1 0.2 0.2 {}
B 5 107.5 7.5 112.5 12.5 {name=D1 dir=out}
L 4 90 10 110 10 {}
T {D1} 85 6 0 1 0.2 0.2 {}
B 5 107.5 27.5 112.5 32.5 {name=D1B dir=out}
L 4 90 30 110 30 {}
T {D1B} 85 26 0 1 0.2 0.2 {}
B 5 107.5 47.5 112.5 52.5 {name=D2 dir=out}
L 4 90 50 110 50 {}
T {D2} 85 46 0 1 0.2 0.2 {}
B 5 107.5 67.5 112.5 72.5 {name=D2B dir=out}
L 4 90 70 110 70 {}
T {D2B} 85 66 0 1 0.2 0.2 {}
B 5 107.5 87.5 112.5 92.5 {name=RST dir=out}
L 4 90 90 110 90 {}
T {RST} 85 86 0 1 0.2 0.2 {}
B 5 107.5 107.5 112.5 112.5 {name=RSTB dir=out}
L 4 90 110 110 110 {}
T {RSTB} 85 106 0 1 0.2 0.2 {}
