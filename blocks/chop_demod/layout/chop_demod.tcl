# chop_demod layout (IHP SG13G2, 3.3 V hv devices), drawn with the kit's Magic
# device generators.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc chop_demod.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR):
#   outdir  where chop_demod.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Circuit: four transmission gates, phase D1: INP->OUTP (MN1/MP1), INN->OUTN (MN2/MP2);
# phase D2: INP->OUTN (MN3/MP3), INN->OUTP (MN4/MP4).
#
# Floorplan (um, origin lower-left; extent 0..5.30 x 0..7.96 = 42.2 um2, nwell included):
#   Two 2-finger strips per row, the OUTP strip (left, centre cL) and the OUTN strip
#   (right, centre cR), a mirror image of each other about x = 2.65 with INP<->INN swapped:
#       left  strip columns  INP | OUTP | INN   gates  D1 (MN1) , D2 (MN4)
#       right strip columns  INP | OUTN | INN   gates  D2 (MN3) , D1 (MN2)
#   so the phase-D1 pair (MN1, MN2) are the two outer fingers and the phase-D2 pair
#   (MN4, MN3) the two inner ones: each phase's pair is a mirror pair, each output its
#   strip's middle column between one D1 and one D2 finger. The pmos row (D1B outer,
#   D2B inner) repeats the pattern above the nmos row, columns aligned (offsets 0.05
#   from the different gate lengths, taken up by the M2 joints).
#     y 0.00..0.36   VSS rail: M1 over a p+ tap strip
#     y 0.70..0.86   D1 strap (M1), contacts on the nmos outer fingers
#     y 1.00..3.00   nmos row (2u / 0.45, strips nf 2)
#     y 3.14..3.30   D2 strap (M1), nmos inner fingers
#     y 3.315..3.515 INP bus (M3): left strip's left column to right strip's left column
#     y 3.725..3.925 INN bus (M3): left strip's right column to right strip's right column
#                    (both buses span x 0.495..4.805, over all six joints: each output
#                    joint is crossed by both, alike; only the via2 differ)
#     y 3.94..4.10   D2B strap (M1), pmos inner fingers
#     y 4.24..6.74   pmos row (2.5u/0.40, strips nf 2), nwell from y 3.62 (NW.c1/NW.d1 0.62)
#     y 6.88..7.04   D1B strap (M1), pmos outer fingers
#     y 7.35..7.71   VDD rail: M1 over an n+ tap strip; nwell to 7.96
#   Every clock strap runs the full cell width (x 0..5.30), symmetric about the axis,
#   and every S/D column joins its partner in the other row with one M2 joint through
#   the channel: OUTP and OUTN cross the same straps with the same geometry.
#   ThickGateOx: the generator cells' own, the 0.70 gap between the rows (minimum nwell
#   channel) bridged by Magic's THKOX rule into one TGO region over both rows.
# Pins: VDD/VSS on the M1 rails, clocks on their M1 straps at the west edge, INP/INN on
# their M3 buses, OUTP/OUTN on M3 pads (via2) over the pmos middle columns.

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell chop_demod

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc RR {layer x1 y1 x2 y2} { R $layer [g $x1] [g $y1] [g $x2] [g $y2] }

# ---------------------------------------------------------------- sizes, grid (um)
set WN 2.0 ; set LN 0.45       ;# MN1..MN4
set WP 2.5 ; set LP 0.40       ;# MP1..MP4
set PN [expr {$LN + 0.38}]     ;# nmos column pitch 0.83
set PP [expr {$LP + 0.38}]     ;# pmos column pitch 0.78
set W  5.30                    ;# cell width (nwell 0.62 around the pmos activ)
set cx [expr {$W / 2.0}]       ;# symmetry axis
set d  1.10                    ;# strip centre offset from the axis
set cL [expr {$cx - $d}] ; set cR [expr {$cx + $d}]
set yNB 1.00 ; set yNT [expr {$yNB + $WN}]          ;# nmos activ
set yPB [expr {$yNT + 1.24}] ; set yPT [expr {$yPB + $WP}]   ;# pmos activ
set yn [expr {($yNB + $yNT) / 2.0}] ; set yp [expr {($yPB + $yPT) / 2.0}]
set yVDD1 [expr {$yPT + 0.61}] ; set yVDD2 [expr {$yVDD1 + 0.36}]
set yNW1 [expr {$yPB - 0.62}] ; set yNW2 [expr {$yVDD2 + 0.25}]

# ---------------------------------------------------------------- devices
set gN [magic::gencell_makecell sg13g2::sg13_hv_nmos w $WN l $LN nf 2 topc 0 botc 0 guard 0 viagate 0]
set gP [magic::gencell_makecell sg13g2::sg13_hv_pmos w $WP l $LP nf 2 topc 0 botc 0 guard 0 viagate 0]
load chop_demod

place $gN XNL $cL $yn
place $gN XNR $cR $yn
place $gP XPL $cL $yp
place $gP XPR $cR $yp

# ---------------------------------------------------------------- rails, wells, TGO
RR psd 0.03 0.03 [expr {$W - 0.03}] 0.36 ; RR m1 0 0 $W 0.36
RR psc 0.2 0.08 [expr {$W - 0.2}] 0.28
RR nsd 0.3 $yVDD1 [expr {$W - 0.3}] $yVDD2 ; RR m1 0 $yVDD1 $W $yVDD2
RR nsc 0.38 [expr {$yVDD1 + 0.08}] [expr {$W - 0.38}] [expr {$yVDD2 - 0.08}]
RR nwell 0 $yNW1 $W $yNW2
# ThickGateOx: the generator cells' own (0.27 around their activ); the 0.70 gap between
# the nmos and the pmos TGO (< TGO.e 0.86) is bridged by Magic's own THKOX rule (bridge
# 860) into a piece in this cell. (A MASKHINTS_THKOX property set by `property` came
# back empty on magic 8.3.629: not used.)

# ---------------------------------------------------------------- gates
# finger x: strip centre c, finger k (0 left, 1 right), pitch p
proc fx {c p k} { return [expr {$c + ($k - 0.5) * $p}] }
# gate contact on a finger: poly from inside the end cap to 0.07 past the contact,
# contact 0.14..0.30 from the activ edge (above: s = 1, below: s = -1)
proc gcon {x ye s l} {
    set h [expr {$l / 2.0}]
    set a [expr {$ye + $s * 0.10}] ; set b [expr {$ye + $s * 0.37}]
    RR poly [expr {$x - $h}] [expr {min($a, $b)}] [expr {$x + $h}] [expr {max($a, $b)}]
    set c [expr {$ye + $s * 0.22}]
    RR pc [expr {$x - 0.08}] [expr {$c - 0.08}] [expr {$x + 0.08}] [expr {$c + 0.08}]
    return $c
}
# outer fingers: nmos D1 below, pmos D1B above; inner: nmos D2 above, pmos D2B below
set yD1  [gcon [fx $cL $PN 0] $yNB -1 $LN] ; gcon [fx $cR $PN 1] $yNB -1 $LN
set yD2  [gcon [fx $cL $PN 1] $yNT  1 $LN] ; gcon [fx $cR $PN 0] $yNT  1 $LN
set yD2B [gcon [fx $cL $PP 1] $yPB -1 $LP] ; gcon [fx $cR $PP 0] $yPB -1 $LP
set yD1B [gcon [fx $cL $PP 0] $yPT  1 $LP] ; gcon [fx $cR $PP 1] $yPT  1 $LP
foreach y [list $yD1 $yD2 $yD2B $yD1B] {
    RR m1 0 [expr {$y - 0.08}] $W [expr {$y + 0.08}]
}

# ---------------------------------------------------------------- S/D columns
# column k (0..2) of a strip: x = c + (k - 1) p; joint nmos <-> pmos column on M2
set yj1 [expr {$yNT - 0.15}] ; set yj2 [expr {$yPB + 0.15}]
foreach c [list $cL $cR] {
    foreach k {0 1 2} {
        set xn [expr {$c + ($k - 1) * $PN}] ; set xp [expr {$c + ($k - 1) * $PP}]
        RR m2 [expr {min($xn, $xp) - 0.1}] $yj1 [expr {max($xn, $xp) + 0.1}] $yj2
        set XJ($c,$k) [expr {($xn + $xp) / 2.0}]
    }
}
# INP bus: left columns of both strips; INN bus: right columns. Both buses span the
# same x (symmetric about the axis, over all six joints), so each output joint is
# crossed by both buses alike; only the via2 positions tell INP from INN.
set yINP [expr {$yD2 + 0.08 + 0.015 + 0.1}]
set yINN [expr {$yD2B - 0.08 - 0.015 - 0.1}]
set xb1 [expr {$XJ($cL,0) - 0.25}] ; set xb2 [expr {$XJ($cR,2) + 0.25}]
foreach {y k} [list $yINP 0 $yINN 2] {
    RR m3 $xb1 [expr {$y - 0.1}] $xb2 [expr {$y + 0.1}]
    foreach x [list $XJ($cL,$k) $XJ($cR,$k)] {
        RR via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
# output pads: via2 + M3 0.2 x 0.75 on the pmos middle columns (mid-row)
foreach c [list $cL $cR] {
    RR via2 [expr {$c - 0.1}] [expr {$yp - 0.1}] [expr {$c + 0.1}] [expr {$yp + 0.1}]
    RR m3 [expr {$c - 0.1}] [expr {$yp - 0.375}] [expr {$c + 0.1}] [expr {$yp + 0.375}]
}

# ---------------------------------------------------------------- pins (.subckt order)
# INP INN D1 D1B D2 D2B VDD VSS OUTP OUTN
set xm $cx
pin INP  m3 [g [expr {$xm - 0.25}]] [g [expr {$yINP - 0.1}]] [g [expr {$xm + 0.25}]] [g [expr {$yINP + 0.1}]]
pin INN  m3 [g [expr {$xm - 0.25}]] [g [expr {$yINN - 0.1}]] [g [expr {$xm + 0.25}]] [g [expr {$yINN + 0.1}]]
pin D1   m1 0 [g [expr {$yD1 - 0.08}]] 0.4 [g [expr {$yD1 + 0.08}]]
pin D1B  m1 0 [g [expr {$yD1B - 0.08}]] 0.4 [g [expr {$yD1B + 0.08}]]
pin D2   m1 0 [g [expr {$yD2 - 0.08}]] 0.4 [g [expr {$yD2 + 0.08}]]
pin D2B  m1 0 [g [expr {$yD2B - 0.08}]] 0.4 [g [expr {$yD2B + 0.08}]]
pin VDD  m1 0 [g $yVDD1] 1.0 [g $yVDD2]
pin VSS  m1 0 0 1.0 0.36
pin OUTP m3 [g [expr {$cL - 0.1}]] [g [expr {$yp - 0.375}]] [g [expr {$cL + 0.1}]] [g [expr {$yp + 0.375}]]
pin OUTN m3 [g [expr {$cR - 0.1}]] [g [expr {$yp - 0.375}]] [g [expr {$cR + 0.1}]] [g [expr {$yp + 0.375}]]

# ---------------------------------------------------------------- outputs
finish_cell chop_demod 0 0 $W $yNW2
