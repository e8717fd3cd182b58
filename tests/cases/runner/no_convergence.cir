* runner test: a node with only a current source and a capacitor has no DC solution;
* ngspice fails gmin and source stepping, then "succeeds" by transient op and exits 0
* expect: v_b
.include dut.spice
V1 a 0 1
X1 a b divider
I1 0 c 1m
C1 c 0 1p
.control
op
let v_b = v(b)
echo PAVO v_b = $&v_b
.endc
.end
