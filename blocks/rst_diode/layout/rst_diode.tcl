# rst_diode layout (IHP SG13G2, 3.3 V hv pMOS), drawn with the kit's Magic device
# generator.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc rst_diode.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR):
#   outdir  where rst_diode.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Two reset pMOS (0.5/0.4, one finger), EACH IN AN N-WELL OF ITS OWN whose only tie is
# an n+ tap abutted to the device's source (the reset level VR): the sense node SP/SN is
# the drain, whose only junction is its p+ (0.34 x 0.5 um, the generator's minimum) to
# its own well at VR. No substrate tap: there is no n+ Activ outside the wells (LU.b
# needs none), each well's P+ Activ is within 1.5 um of its tie (LU.a: 20 um).
#
# Floorplan (um, origin = lower-left of the extent; 6.02 x 1.74 = 10.47 um2, the two
# n-wells are the extent), mirror symmetric about x = 3.01:
#   x 0..2.70     n-well 1: MP1, drain SP (M1 column x 0.62..0.92, pin) at the west,
#                 gate, source (p+ extended to 0.60 past the gate centre) + abutted
#                 n+ tap (0.32 wide, VR) to the east
#   x 2.70..3.32  0.62 gap (NW.b, same net: the wells are both at VR)
#   x 3.32..6.02  n-well 2: MP2 mirrored: source + tap to the west, drain SN to the east
#   RSTB: one M1 strap at the top (y 1.27..1.43) from gate centre to gate centre,
#         only over the sources/taps (VR): it never runs over or beside a drain.
#   VR:   one M1 bar at the device row (y 0.69..1.05) over both sources and taps.
# The sense nodes are the generator's drain M1 columns themselves (no extra wiring;
# no via1/M2 on the S/D columns). Height: 0.62 of n-well (NW.c1) around the 0.5 um
# activ; width per well: 0.62 + drain 0.34 + L 0.4 + source 0.40 + tap 0.32 + 0.62.
# A parent keeps other n-wells 1.8 um away (NW.b1, different net) or 0.62 (same net).

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell rst_diode

# ---------------------------------------------------------------- sizes (um)
set W 0.5 ; set L 0.4
set GAP 0.62                                            ;# NW.b (same net)

# ---------------------------------------------------------------- devices
# gate contact on top (RSTB), no via1/M2 on source or drain
proc mkp {w} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $::L nf 1 guard 0 \
                topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
}
set g1 [mkp $W]
set g2 $g1
load rst_diode

# generator cell frame (w 0.5, l 0.4, top gate contact): activ x -0.54..0.54 (gate
# -0.2..0.2), y -0.345..0.155; S/D contacts x +-(0.31..0.47); D at -x, S at +x;
# poly contact (M1 pad) x -0.18..0.18, y 0.295..0.455; n-well -1.16..1.16, -0.965..0.775.
set ay1 -0.345 ; set ay2 0.155          ;# activ (device row), device frame
# abutted n+ tap east of the source: the source p+ is extended to 0.60 (pSD.i1: pSD
# 0.40 around the thick-oxide gate, the tap cuts the pSD), n+ from 0.60 to 0.90 (pSD.f
# 0.30), its contact 0.69..0.85 (Cnt.g1: 0.09 from the pSD edge), activ 0.07 beyond
set xs2 0.60 ; set xt2 0.92
# well: 0.62 around all P+/N+ Activ (NW.c1, NW.e1, thick oxide)
set nwl -1.16 ; set nwr [expr {$xt2 + 0.62}] ; set nwb -0.965 ; set nwt 0.775
set WW [expr {$nwr - $nwl}]             ;# one well's width
set X1 [expr {-$nwl}]                   ;# MP1 origin x (well 1 from x 0)
set X2 [expr {2 * $WW + $GAP - $X1}]    ;# MP2 origin x (mirror image)
set Y0 [expr {-$nwb}]                   ;# device row origin y
set XW [expr {2 * $WW + $GAP}]          ;# extent
set YH [expr {$nwt - $nwb}]

# the generator cells are flattened into rst_diode: Magic writes the pSD of each cell
# from that cell's paint alone, so a subcell's pSD (0.18 beyond its source) would run
# over the abutted n+ tap drawn in the parent (Cnt.g1/g2, pSD.f); flat, the tap cuts it.
# The generator's D/S/G labels go with the flattening (the pins are the parent's).
foreach {g inst x o} [list $g1 XMP1 $X1 "" $g2 XMP2 $X2 h] {
    place $g $inst $x $Y0 $o
    load rst_diode
    select cell $inst
    flatten -doinplace
    select clear
}
box values -1um -1um [expr {$XW + 1}]um [expr {$YH + 1}]um
erase labels

# ---------------------------------------------------------------- wells and taps
# s = +1 for MP1 (tap to the east), -1 for MP2 (mirrored: tap to the west)
proc xx {x0 s a} { return [expr {$x0 + $s * $a}] }
foreach x0 [list $X1 $X2] s {1 -1} {
    set a [xx $x0 $s $nwl] ; set b [xx $x0 $s $nwr]
    R nwell [expr {min($a,$b)}] [expr {$Y0 + $nwb}] [expr {max($a,$b)}] [expr {$Y0 + $nwt}]
    # source extension 0.54..0.60 (p+)
    set a [xx $x0 $s 0.54] ; set b [xx $x0 $s $xs2]
    R hvpdiff [expr {min($a,$b)}] [expr {$Y0 + $ay1}] [expr {max($a,$b)}] [expr {$Y0 + $ay2}]
    # n+ tap and its contact
    set a [xx $x0 $s $xs2] ; set b [xx $x0 $s $xt2]
    R hvnsd [expr {min($a,$b)}] [expr {$Y0 + $ay1}] [expr {max($a,$b)}] [expr {$Y0 + $ay2}]
    set a [xx $x0 $s 0.69] ; set b [xx $x0 $s 0.85]
    R hvnsc [expr {min($a,$b)}] [expr {$Y0 - 0.275}] [expr {max($a,$b)}] [expr {$Y0 + 0.085}]
}

# ---------------------------------------------------------------- VR: sources + taps
# M1 bar from MP1's source column (0.24) over both taps to MP2's source column
R m1 [expr {$X1 + 0.24}] [expr {$Y0 - 0.275}] [expr {$X2 - 0.24}] [expr {$Y0 + 0.085}]

# ---------------------------------------------------------------- RSTB: gate to gate
# from gate centre to gate centre (never over a drain), 0.01 above the gate pads:
# 0.22 above the VR bar (M1.e: 0.22 beside a line wider than 0.15 over > 1 um)
R m1 $X1 [expr {$Y0 + 0.305}] $X2 [expr {$Y0 + 0.465}]

# ---------------------------------------------------------------- pins (.subckt order)
set xc [expr {$XW / 2.0}]
pin VR   m1 [expr {$xc - 0.15}] [expr {$Y0 - 0.275}] [expr {$xc + 0.15}] [expr {$Y0 + 0.085}]
pin RSTB m1 [expr {$xc - 0.15}] [expr {$Y0 + 0.305}] [expr {$xc + 0.15}] [expr {$Y0 + 0.465}]
# drains: the generator's M1 columns (x -0.54..-0.24 in the device frame), painted
# again in the top cell under the label
foreach {p x0 s} [list SP $X1 1 SN $X2 -1] {
    set a [xx $x0 $s -0.54] ; set b [xx $x0 $s -0.24]
    R m1 [expr {min($a,$b)}] [expr {$Y0 - 0.275}] [expr {max($a,$b)}] [expr {$Y0 + 0.085}]
    pin $p m1 [expr {min($a,$b)}] [expr {$Y0 - 0.275}] [expr {max($a,$b)}] [expr {$Y0 + 0.085}]
}

puts "PAVO-EXTENT $XW x $YH"
finish_cell rst_diode 0 0 $XW $YH
