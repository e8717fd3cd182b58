"""Write the xschem testbench templates of dda_in's CACE datasheet (reference generator; pavo may replace it)."""
import os

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "templates")
HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def esc(s):
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


class Sch:
    def __init__(self, title):
        self.lines = [HDR.rstrip("\n"), f"T {{{esc(title)}}} -560 -560 0 0 0.4 0.4 {{}}"]
        self.nl = 0

    def lab(self, x, y, net, flip=False):
        self.nl += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{self.nl} sig_type=std_logic lab={net}}}")

    def two(self, sym, name, x, y, top, bot, value):
        """two-terminal device, pins at (x,y-30) and (x,y+30)"""
        self.lines.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} value="{esc(value)}" m=1 savecurrent=false}}')
        self.lab(x, y - 30, top)
        self.lab(x, y + 30, bot)

    def vcvs(self, name, x, y, p, m, cp, cm, gain):
        self.lines.append(f'C {{vcvs.sym}} {x} {y} 0 0 {{name={name} value="{esc(gain)}"}}')
        self.lab(x, y - 30, p)
        self.lab(x, y + 30, m)
        self.lab(x - 40, y - 20, cp)
        self.lab(x - 40, y + 20, cm)

    def dut(self, x=0, y=0):
        self.lines.append(f"C {{dda_in.sym}} {x} {y} 0 0 {{name=x1}}")
        for net, dx, dy, fl in [("vdd", 150, -30, 1), ("vss", 150, -10, 1), ("inp", -150, -30, 0),
                                ("inn", -150, -10, 0), ("outp", 150, 10, 1), ("outn", 150, 30, 1)]:
            self.lab(x + dx, y + dy, net, fl)

    def code(self, name, x, y, text):
        self.lines.append(f'C {{code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=false value="{esc(text)}"}}')

    def text(self, x, y, s, size=0.3):
        self.lines.append(f"T {{{esc(s)}}} {x} {y} 0 0 {size} {size} {{}}")

    def write(self, fname):
        with open(os.path.join(OUT, fname), "w") as f:
            f.write("\n".join(self.lines) + "\n")


def supplies(s, y0=-450):
    s.two("vsource.sym", "Vdd", -500, y0, "vdd", "GND", "CACE{vdd}")
    s.two("vsource.sym", "Vss", -400, y0, "vss", "GND", "0")
    s.two("vsource.sym", "Vcm", -300, y0, "vcm", "GND", "CACE{vcm}")


def loads(s):
    s.two("capa.sym", "Clp", 300, 60, "outp", "GND", "CACE{cload}")
    s.two("capa.sym", "Cln", 400, 60, "outn", "GND", "CACE{cload}")


def sensor(s):
    """fully differential sense-cap bridge: +Vm/-Vm drive, C0+-dC, Cp, 1T bias resistor"""
    s.two("vsource.sym", "Vm", -200, -450, "vmp", "GND", "0 ac 1")
    s.vcvs("Em", -60, -450, "vmn", "GND", "vmp", "GND", "-1")
    x = -600
    for name, top, bot, val in [
        ("C1p", "vmp", "inp", "{c0+dc}"), ("C2p", "vmn", "inp", "{c0-dc}"),
        ("Cpp", "inp", "GND", "{cp}"),
        ("C1n", "vmp", "inn", "{c0-dc}"), ("C2n", "vmn", "inn", "{c0+dc}"),
        ("Cpn", "inn", "GND", "{cp}")]:
        s.two("capa.sym", name, x, -250, top, bot, val)
        x += 90
    s.two("res.sym", "Rbp", -60, -250, "inp", "vcm", "1e12 noisy=0")
    s.two("res.sym", "Rbn", 40, -250, "inn", "vcm", "1e12 noisy=0")
    s.text(-600, -330, "sensor: INP = C0+dC from +Vm, C0-dC from -Vm; INN mirrored; Cp to ground; 1T noiseless bias", 0.25)


MODELS = """.lib cornerMOShv.lib mos_CACE{corner}
.lib cornerRES.lib res_CACE{rc_corner}
.lib cornerCAP.lib cap_CACE{rc_corner}
.include CACE{DUT_path}
.temp CACE{temperature}
.param c0=CACE{c0} dc=CACE{dc} cp=CACE{cp}
"""

OUTFILE = "CACE{simpath}/CACE{filename}_CACE{N}.data"

# ---------------------------------------------------------------- op
s = Sch("dda_in CACE bench: operating point (supply current)")
supplies(s); sensor(s); s.dut(); loads(s)
s.code("MODELS", 600, -500, MODELS)
s.code("CONTROL", 600, -250, f""".control
set num_threads=1
set wr_singlescale
op
let idd = -i(Vdd)
let vout_cm = (v(outp)+v(outn))/2
let vout_diff = v(outp)-v(outn)
print idd vout_cm vout_diff v(inp) v(inn)
wrdata {OUTFILE} idd vout_cm vout_diff
.endc
""")
s.write("tb_op.sch")

# ---------------------------------------------------------------- ac
s = Sch("dda_in CACE bench: differential gain (out/in at the DUT pins) and -3 dB bandwidth")
supplies(s); sensor(s); s.dut(); loads(s)
s.code("MODELS", 600, -500, MODELS)
s.code("CONTROL", 600, -250, f""".control
set num_threads=1
set wr_singlescale
op
ac dec 50 1k 1G
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
meas ac gain_1m find hdb at=CACE{{fgain}}
meas ac gain_lf find hdb at=10k
let thr = gain_lf-3
meas ac bw when hdb=thr fall=1
* write from a one-point plot (in the ac plot wrdata repeats scalars per frequency)
op
let gain_1m = ac1.gain_1m
let gain_lf = ac1.gain_lf
let bw = ac1.bw
print gain_1m gain_lf bw
wrdata {OUTFILE} gain_1m gain_lf bw
.endc
""")
s.write("tb_ac.sch")

# ---------------------------------------------------------------- noise
s = Sch("dda_in CACE bench: input-referred noise density (onoise / |H(inp,inn -> outp,outn)|)")
supplies(s); sensor(s); s.dut(); loads(s)
s.code("MODELS", 600, -500, MODELS)
s.code("CONTROL", 600, -250, f""".control
set num_threads=1
set wr_singlescale
op
ac lin 1 CACE{{fnoise}} CACE{{fnoise}}
let hmag = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
noise v(outp,outn) Vm lin 1 CACE{{fnoise}} CACE{{fnoise}}
setplot noise1
let hn = ac1.hmag
let onoise = onoise_spectrum
let vn_in = onoise/hn
print hn onoise vn_in
wrdata {OUTFILE} vn_in onoise hn
.endc
""")
s.write("tb_noise.sch")

# ---------------------------------------------------------------- mc offset
s = Sch("dda_in CACE bench: input offset, fixed-seed mismatch Monte Carlo (|mean|+3 sigma)")
supplies(s)
s.two("vsource.sym", "Vd", -200, -450, "vd", "GND", "0")
s.vcvs("Ep", -60, -250, "inp", "vcm", "vd", "GND", "0.5")
s.vcvs("En", 60, -250, "inn", "vcm", "vd", "GND", "-0.5")
s.text(-600, -330, "inputs both at vcm; vd = differential probe (+-1 mV) for the per-sample gain", 0.25)
s.dut(); loads(s)
s.code("MODELS", 600, -500, """.lib cornerMOShv.lib mos_CACE{corner}_mismatch
.lib cornerRES.lib res_CACE{rc_corner}_mismatch
.lib cornerCAP.lib cap_CACE{rc_corner}_mismatch
.include CACE{DUT_path}
.temp CACE{temperature}
""")
s.code("CONTROL", 600, -250, f""".control
set num_threads=1
set wr_singlescale
setseed CACE{{mc_seed}}
let nmc = CACE{{mc_samples}}
setplot const
let offs = vector(nmc)
let k = 0
while k < nmc
  reset
  dc Vd -1m 1m 1m
  let vo = v(outp)-v(outn)
  let const.offs[k] = vo[1]/((vo[2]-vo[0])/2m)
  destroy all
  setplot const
  let k = k + 1
end
setplot const
let offset_mean = mean(offs)
let offset_sigma = sqrt(mean((offs-offset_mean)^2)*nmc/(nmc-1))
let offset_3s = abs(offset_mean)+3*offset_sigma
let offset_maxabs = vecmax(abs(offs))
print offset_mean offset_sigma offset_3s offset_maxabs
wrdata {OUTFILE} offset_3s offset_mean offset_sigma offset_maxabs
print offs > CACE{{simpath}}/offset_samples.txt
.endc
""")
s.write("tb_mc_offset.sch")
print("ok")
