* tgate front end `static` (op, ron): the gate held on (EN at vdd, ENB at 0, ideal sources),
* A driven by an ideal source at vcm (ron sweeps it), B into cload; Ib draws the ron bench's
* test current from B (0 here: the op bench sees the gate unloaded at DC)
Ven en 0 {vdd}
Venb enb 0 0
Va a 0 {vcm}
X1 vdd vss a b en enb tgate
CL b 0 {cload}
Ib b 0 0
