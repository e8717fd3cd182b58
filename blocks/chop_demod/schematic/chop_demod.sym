v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -94.0 0 0 0.3 0.3 {}
T {@name} 95 -82.0 0 0 0.2 0.2 {}
P 4 5 90 -70.0 -90 -70.0 -90 70.0 90 70.0 90 -70.0 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=INP dir=in}
L 4 -90 -50.0 -110 -50.0 {}
T {INP} -85 -54.0 0 0 0.2 0.2 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=INN dir=in}
L 4 -90 -30.0 -110 -30.0 {}
T {INN} -85 -34.0 0 0 0.2 0.2 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=D1 dir=in}
L 4 -90 -10.0 -110 -10.0 {}
T {D1} -85 -14.0 0 0 0.2 0.2 {}
B 5 -112.5 7.5 -107.5 12.5 {name=D1B dir=in}
L 4 -90 10.0 -110 10.0 {}
T {D1B} -85 6.0 0 0 0.2 0.2 {}
B 5 -112.5 27.5 -107.5 32.5 {name=D2 dir=in}
L 4 -90 30.0 -110 30.0 {}
T {D2} -85 26.0 0 0 0.2 0.2 {}
B 5 -112.5 47.5 -107.5 52.5 {name=D2B dir=in}
L 4 -90 50.0 -110 50.0 {}
T {D2B} -85 46.0 0 0 0.2 0.2 {}
B 5 107.5 -52.5 112.5 -47.5 {name=VDD dir=inout}
L 4 90 -50.0 110 -50.0 {}
T {VDD} 85 -54.0 0 1 0.2 0.2 {}
B 5 107.5 -32.5 112.5 -27.5 {name=VSS dir=inout}
L 4 90 -30.0 110 -30.0 {}
T {VSS} 85 -34.0 0 1 0.2 0.2 {}
B 5 107.5 -12.5 112.5 -7.5 {name=OUTP dir=out}
L 4 90 -10.0 110 -10.0 {}
T {OUTP} 85 -14.0 0 1 0.2 0.2 {}
B 5 107.5 7.5 112.5 12.5 {name=OUTN dir=out}
L 4 90 10.0 110 10.0 {}
T {OUTN} 85 6.0 0 1 0.2 0.2 {}
