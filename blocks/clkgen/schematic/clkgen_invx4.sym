v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -64 0 0 0.3 0.3 {}
T {@name} 95 -52 0 0 0.2 0.2 {}
P 4 5 90 -40 -90 -40 -90 40 90 40 90 -40 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=A dir=in}
L 4 -110 -20 -90 -20 {}
T {A} -85 -24 0 0 0.2 0.2 {}
B 5 107.5 -22.5 112.5 -17.5 {name=Y dir=out}
L 4 90 -20 110 -20 {}
T {Y} 85 -24 0 1 0.2 0.2 {}
B 5 107.5 -2.5 112.5 2.5 {name=VDD dir=inout}
L 4 90 0 110 0 {}
T {VDD} 85 -4 0 1 0.2 0.2 {}
B 5 107.5 17.5 112.5 22.5 {name=VSS dir=inout}
L 4 90 20 110 20 {}
T {VSS} 85 16 0 1 0.2 0.2 {}
