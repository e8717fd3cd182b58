v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -74 0 0 0.3 0.3 {}
T {@name} 95 -62 0 0 0.2 0.2 {}
P 4 5 90 -50 -90 -50 -90 50 90 50 90 -50 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=D dir=in}
L 4 -110 -30 -90 -30 {}
T {D} -85 -34 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=CK dir=in}
L 4 -110 -10 -90 -10 {}
T {CK} -85 -14 0 0 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=Q dir=out}
L 4 90 -30 110 -30 {}
T {Q} 85 -34 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=QB dir=out}
L 4 90 -10 110 -10 {}
T {QB} 85 -14 0 1 0.2 0.2 {}
B 5 107.5 7.5 112.5 12.5 {name=VDD dir=inout}
L 4 90 10 110 10 {}
T {VDD} 85 6 0 1 0.2 0.2 {}
B 5 107.5 27.5 112.5 32.5 {name=VSS dir=inout}
L 4 90 30 110 30 {}
T {VSS} 85 26 0 1 0.2 0.2 {}
