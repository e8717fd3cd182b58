* expect: ron_ohm
.control
set num_threads=1
* on-resistance (V(a) - V(b))/I with 10 uA drawn from B (Ib of the static front end), the
* input level swept from 0.2 V to VDD - 0.2 V in 10 mV steps; the row holds the worst
* (largest) value over the sweep
let vstop = @vdd[dc] - 0.2
alter ib dc = 10u
dc va 0.2 $&vstop 0.01
let ron = (v(a) - v(b))/10u
let ron_ohm = vecmax(ron)
echo PAVO ron_ohm = $&ron_ohm
.endc
