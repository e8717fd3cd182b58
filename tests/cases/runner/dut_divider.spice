* a trivial DUT for the runner's own tests
.subckt divider a b
R1 a b 1k
R2 b 0 1k
.ends
