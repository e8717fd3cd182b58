* expect: idd_ua idd_clk_ua
.control
set num_threads=1
set filetype=ascii
* Supply current of the whole front end over one frame: bench/framed.cir, the mean of the
* VDD source's current over 5-21 us (one whole 16 us frame, reset included). The clock's
* stand-in sources drive the switches' gates from ideal levels: the charge each delivers on
* its rising edges over the frame, which a driver takes from VDD, is added (idd_clk_ua).
* clkgen's own logic current is its block's figure (its idd row), not counted here.
tran 20n 21u
meas tran iavg avg i(vdd) from=5u to=21u
let idd_core = -iavg*1e6
let ic = 0
foreach s vp1 vp1b vp2 vp2b vd1 vd1b vd2 vd2b vrst vrstb
  let is = -i(v.x1.xck.$s)
  let isp = is*(is gt 0)
  meas tran q integ isp from=5u to=21u
  let ic = ic + q/16u*1e6
end
let idd_clk_ua = ic
let idd_ua = idd_core + ic
echo PAVO idd_clk_ua = $&idd_clk_ua
echo PAVO idd_ua = $&idd_ua
.endc
