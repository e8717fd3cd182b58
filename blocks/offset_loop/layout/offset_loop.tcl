# offset_loop layout (IHP SG13G2, 3.3 V hv devices), drawn with the kit's Magic
# device generators.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc offset_loop.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR, else the working folder):
#   outdir  where offset_loop.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Floorplan (um, origin = lower-left; extent 0..53.0 x 0..45.58 = 2416 um2, the
# width set by the two 25x25 MIM plates side by side, the height by the rhigh columns;
# mirror-symmetric about x = 26.5 except MT/MBN and the pmos diode row):
#   x 0..9.08, 43.92..53.0   the two rhigh strings, 8 x 0.5/43 each (b=0 bodies wired
#                 in series by M1/M2 jumpers, both ends at the bottom: SP/SN outer,
#                 TAIL inner), each in its generator's p+ guard ring (VSS)
#   x 9.6..43.4   y 0.03..14.61  one p+ guard ring (VSS) holding four nmos rows,
#                 bottom to top: MT (centre) | MBN; the input pair M1A M2A M2B M1B
#                 (A B B A, 2-finger units); MCTA | MCTB; MC1A MC2A MC2B MC1B
#   x 9.3..43.7   y 15.0..45.58  one nwell with an n+ ring (VDD): MPC | MPX,
#                 MLC1 | MLC2, then the matched loads MLP and MLN in the rows on
#                 either side of MPB (one 2.5/25 device per row)
#   MIM (BEOL only, over the devices): C1 (top left) and C2 (top right), 25x25, with
#                 M5 bottom plates 0.6 apart; CC1/CC2 10x10 below them at the outer
#                 edges. Top plates (TM1) of C1+CC1 (OUTP) and C2+CC2 (OUTN) joined by
#                 TM1 L shapes that drop through TopVia1 islands onto the M4 output
#                 risers; bottom plates reached from M4 with via4.
# Routing: M1/M2 inside the generators, M1 gate straps, M2 doglegs between rows,
# M3 horizontal buses, M4 vertical risers (OUTP x 19.03, OUTN x 33.97).
# Pins: VDD/VSS on the rings (M1), INP INN NB VCM on M4 at the bottom edge, OUTP/OUTN
# on M4 at the top edge. PCM (the CMFB mirror node) is a plain label on MPC's gate poly.

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell offset_loop

# via2 on a generator's 0.2 um M2 column, M3 pad; v3: via3 with M3/M4 pads
proc v2 {x y} { C via2 $x $y 0.2 0.4 ; C m3 $x $y 0.5 }
proc v3 {x y} { C m3 $x $y 0.5 ; C via3 $x $y 0.3 ; C m4 $x $y 0.5 }

# ---------------------------------------------------------------- devices
proc nmos {w l nf t b} {
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf topc $t botc $b viagate 0]
}
proc pmos {w l nf t b} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf $nf topc $t botc $b guard 0 viagate 0]
}
set gPA  [nmos 2.5 2 2 1 0]    ;# M1 unit (INP strap on top), 2 x 2.5/2
set gPB  [nmos 2.5 2 2 0 1]    ;# M2 unit (INN strap at the bottom)
set gMT  [nmos 2.6 8 1 1 0]    ;# MT
set gMBN [nmos 1 8 1 1 0]      ;# MBN
set gCT  [nmos 0.58 12 1 1 0]  ;# MCTA, MCTB
set gCt  [nmos 2 4 1 1 0]      ;# MC1A, MC1B (gate on top)
set gCb  [nmos 2 4 1 0 1]      ;# MC2A, MC2B (gate at the bottom)
set gPt  [pmos 1 10 1 1 0]     ;# MPC, MPX (gate on top)
set gPb  [pmos 1 10 1 0 1]     ;# MLC1, MLC2 (gate at the bottom)
set gPL  [pmos 2.5 25 1 1 0]   ;# MLP, MPB, MLN
# rhigh: separate b=0 bodies (no snake); res_diff/end spacing 0.6 as dda_in's rppd
set gR   [magic::gencell_makecell sg13g2::rhigh w 0.5 l 43.0 nx 8 res_diff_spacing 0.6 end_spacing 0.6]
set gC25 [magic::gencell_makecell sg13g2::cap_cmim w 25 l 25]
set gC10 [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
load offset_loop

set cx 26.5

# ---------------------------------------------------------------- rhigh strings
# array bbox (drawn, pSD) 9.08 x 45.58; terminal i at x0 + (i - 3.5) 0.98, heads at
# y0 +- 21.74. P string left, N string right (mirror: RN body j = RP body 7 - j).
set ry 22.79
set rxP 4.54 ; set rxN [expr {53.0 - 4.54}]
place $gR RP $rxP $ry
place $gR RN $rxN $ry
set rtop [expr {$ry + 21.74}]
set rbot [expr {$ry - 21.74}]
proc rtx {x0 i} { return [rppd_x $x0 8 $i] }
# jumpers: top 0-1 2-3 4-5 6-7, bottom 1-2 3-4 5-6; free ends at the bottom of 0 and 7
foreach x0 [list $rxP $rxN] {
    foreach {a b y} [list 0 1 $rtop 2 3 $rtop 4 5 $rtop 6 7 $rtop 1 2 $rbot 3 4 $rbot 5 6 $rbot] {
        R m1 [expr {[rtx $x0 $a] - 0.23}] [expr {$y - 0.2}] [expr {[rtx $x0 $b] + 0.23}] [expr {$y + 0.2}]
        R m2 [expr {[rtx $x0 $a] - 0.18}] [expr {$y - 0.185}] [expr {[rtx $x0 $b] + 0.18}] [expr {$y + 0.185}]
    }
}
# string ends: M2 pad + via2 + M3 (SP: RP body 0, TAIL: RP body 7 / RN body 0, SN: RN body 7)
set xSP [rtx $rxP 0] ; set xTP [rtx $rxP 7] ; set xTN [rtx $rxN 0] ; set xSN [rtx $rxN 7]
foreach x [list $xSP $xTP $xTN $xSN] {
    R m1 [expr {$x - 0.23}] [expr {$rbot - 0.2}] [expr {$x + 0.23}] [expr {$rbot + 0.2}]
    C m2 $x $rbot 0.5
    C via2 $x $rbot 0.3
    C m3 $x $rbot 0.5
}

# ---------------------------------------------------------------- nmos
set XL 9.6 ; set XR 43.4 ; set YNT 14.61
ring $XL 0.03 $XR $YNT psd psc
# ties to the rhigh rings (M1)
foreach y {2.0 12.0} {
    R m1 8.9 $y 9.7 [expr {$y + 1.0}]
    R m1 [expr {53.0 - 9.7}] $y [expr {53.0 - 8.9}] [expr {$y + 1.0}]
}

# --- N1: MT (centre, columns VSS | TAIL), MBN right (columns VSS | PB)
set o1 2.4 ; set oMBN 3.2
set xMBN 35.6
place $gMT  MT  $cx   $o1
place $gMBN MBN $xMBN $oMBN
# NB strap over both gate pads (3.745..3.905)
R m1 [expr {$cx - 3.98}] 3.745 [expr {$xMBN + 3.98}] 4.165
# VSS columns down into the ring
set xMTs [col $cx 1 8 0] ; set xMTd [col $cx 1 8 1]
set xMBs [col $xMBN 1 8 0] ; set xMBd [col $xMBN 1 8 1]
R m1 [expr {$xMTs - 0.15}] 0.1 [expr {$xMTs + 0.15}] 1.2
R m1 [expr {$xMBs - 0.15}] 0.1 [expr {$xMBs + 0.15}] 2.8
# TAIL: MT drain column M2 down to the TAIL bus (M3, y 1.05) that joins both strings
R m2 [expr {$xMTd - 0.1}] 0.8 [expr {$xMTd + 0.1}] 1.2
C via2 $xMTd $rbot 0.2 0.4
H m3 $rbot $xTP $xTN

# --- N2: input pair, units A B B A (2 fingers of 2.5/2 each; columns S D S)
# A = M1 (gate INP, drain OUTN, source SP), B = M2 (gate INN, drain OUTP, source SN)
set y2 6.4
set xA1 [expr {$cx - 8.04}] ; set xB1 [expr {$cx - 2.68}]
set xB2 [expr {$cx + 2.68}] ; set xA2 [expr {$cx + 8.04}]
place $gPA M1A $xA1 $y2
place $gPB M2A $xB1 $y2
place $gPB M2B $xB2 $y2
place $gPA M1B $xA2 $y2
# INP strap on top of the A pads (kept 0.18 off the B column tops), INN strap under
# the B pads, run on east under A2 to its exit stack
R m1 [expr {[fin $xA1 2 2 0] - 0.98}] [expr {$y2 + 1.455}] [expr {[fin $xA2 2 2 1] + 0.98}] [expr {$y2 + 1.875}]
set xinn 38.0
R m1 [expr {[fin $xB1 2 2 0] - 0.98}] [expr {$y2 - 1.875}] [expr {$xinn + 0.3}] [expr {$y2 - 1.455}]
# buses: SP (A outer columns, M2 run down) y2-2.1, OUTP (B middle) y2-0.55,
# OUTN (A middle) y2+0.55, SN (B outer columns, M2 run up) y2+2.1
set ySP [expr {$y2 - 2.1}] ; set yOP [expr {$y2 - 0.55}] ; set yON [expr {$y2 + 0.55}] ; set ySN [expr {$y2 + 2.1}]
foreach c [list $xA1 $xA2] {
    foreach k {0 2} {
        set x [col $c 2 2 $k]
        R m2 [expr {$x - 0.1}] [expr {$ySP - 0.25}] [expr {$x + 0.1}] [expr {$y2 - 1.2}]
        C via2 $x $ySP 0.2 0.4
    }
    v2 $c $yON
}
foreach c [list $xB1 $xB2] {
    foreach k {0 2} {
        set x [col $c 2 2 $k]
        R m2 [expr {$x - 0.1}] [expr {$y2 + 1.2}] [expr {$x + 0.1}] [expr {$ySN + 0.25}]
        C via2 $x $ySN 0.2 0.4
    }
    v2 $c $yOP
}
set xOP 19.03 ; set xON 33.97
H m3 $yON $xA1 $xA2
H m3 $yOP $xOP $xB2
# SP: bus west over the P string to its outer end, SN: bus east to the N string's
H m3 $ySP $xSP [col $xA2 2 2 2]
V m3 $xSP $rbot $ySP
H m3 $ySN [col $xB1 2 2 0] $xSN
V m3 $xSN $rbot $ySN

# --- N3: MCTA | MCTB (0.58/12), columns VSS CTA | CTB VSS, NB strap on top
set y3 9.6
set xCTA [expr {$cx - 6.49}] ; set xCTB [expr {$cx + 6.49}]
place $gCT MCTA $xCTA $y3
place $gCT MCTB $xCTB $y3
R m1 [expr {$xCTA - 5.98}] [expr {$y3 + 0.335}] [expr {$xCTB + 6.1}] [expr {$y3 + 0.755}]
# sources to the ring sides
R m1 [expr {$XL + 0.2}] [expr {$y3 - 0.315}] [expr {[col $xCTA 1 12 0] + 0.15}] [expr {$y3 + 0.125}]
R m1 [expr {[col $xCTB 1 12 1] - 0.15}] [expr {$y3 - 0.315}] [expr {$XR - 0.2}] [expr {$y3 + 0.125}]
# the source columns' M2 stubs (0.2 x 0.52) are below M2.d's 0.144 um2: lengthen them
foreach x [list [col $xCTA 1 12 0] [col $xCTB 1 12 1]] {
    R m2 [expr {$x - 0.1}] [expr {$y3 - 0.6}] [expr {$x + 0.1}] [expr {$y3 + 0.1}]
}

# --- N4: MC1A MC2A MC2B MC1B (2/4, one finger each); topc cells 0.19 up so all activ align
# columns: X CTA | CTA PCM | PCM CTB | CTB X
set y4 12.15 ; set y4t [expr {$y4 + 0.19}]
set xC1A [expr {$cx - 7.47}] ; set xC2A [expr {$cx - 2.49}]
set xC2B [expr {$cx + 2.49}] ; set xC1B [expr {$cx + 7.47}]
place $gCt MC1A $xC1A $y4t
place $gCb MC2A $xC2A $y4
place $gCb MC2B $xC2B $y4
place $gCt MC1B $xC1B $y4t
# bridges between neighbouring columns of one net: CTA, PCM, CTB
foreach x [list [expr {$cx - 4.98}] $cx [expr {$cx + 4.98}]] {
    R m1 [expr {$x - 0.45}] [expr {$y4 - 0.2}] [expr {$x + 0.45}] [expr {$y4 + 0.3}]
}
# VCM strap under the MC2A/MC2B pads
R m1 [expr {$xC2A - 1.98}] [expr {$y4 - 1.465}] [expr {$xC2B + 1.98}] [expr {$y4 - 1.045}]
# CTA/CTB: MCT drain columns -> M2 doglegs -> MC2A/MC2B outer columns
set yj [expr {$y3 + 0.3}]
foreach {xd xm} [list [col $xCTA 1 12 1] [col $xC2A 1 4 0] [col $xCTB 1 12 0] [col $xC2B 1 4 1]] {
    R m2 [expr {$xd - 0.1}] [expr {$y3 + 0.1}] [expr {$xd + 0.1}] [expr {$yj + 0.1}]
    R m2 [expr {min($xd,$xm) - 0.1}] [expr {$yj - 0.1}] [expr {max($xd,$xm) + 0.1}] [expr {$yj + 0.1}]
    R m2 [expr {$xm - 0.1}] [expr {$yj - 0.1}] [expr {$xm + 0.1}] [expr {$y4 - 0.8}]
}
# X: MC1A/MC1B outer columns -> X bus (M3) y4-0.35, out to both CC bottom plates
set yX [expr {$y4 - 0.35}]
set xXL 10.6 ; set xXR [expr {53.0 - 10.6}]
v2 [col $xC1A 1 4 0] $yX
v2 [col $xC1B 1 4 1] $yX
H m3 $yX $xXL $xXR
# OUTP/OUTN gate pads (MC1A/MC1B top) -> stacks onto the output risers
set yg [expr {$y4t + 1.46}]
foreach x [list $xC1A $xC1B] {
    R m1 [expr {$x - 0.33}] [expr {$y4t + 1.045}] [expr {$x + 0.33}] [expr {$yg + 0.25}]
    sstack $x $yg 4
}

# ---------------------------------------------------------------- pmos
set YNW 15.0 ; set YTOP 45.58
R nwell 9.3 $YNW 43.7 $YTOP
ring 9.61 [expr {$YNW + 0.31}] 43.39 [expr {$YTOP - 0.31}] nsd nsc
set xPL [expr {9.61 + 0.2}] ; set xPR [expr {43.39 - 0.2}]

# --- P1: MPC | MPX (1/10), columns VDD PCM | X VDD, gates on top (diodes)
set yP1 16.85
set xMPC [expr {$cx - 5.49}] ; set xMPX [expr {$cx + 5.49}]
place $gPt MPC $xMPC $yP1
place $gPt MPX $xMPX $yP1
set p1a [expr {$yP1 + 0.545}] ; set p1b [expr {$yP1 + 0.965}]
R m1 [expr {$xMPC - 4.98}] $p1a [expr {[col $xMPC 1 10 1] + 0.15}] $p1b
R m1 [expr {[col $xMPC 1 10 1] - 0.15}] [expr {$yP1 + 0.25}] [expr {[col $xMPC 1 10 1] + 0.15}] $p1b
R m1 [expr {[col $xMPX 1 10 0] - 0.15}] $p1a [expr {$xMPX + 4.98}] $p1b
R m1 [expr {[col $xMPX 1 10 0] - 0.15}] [expr {$yP1 + 0.25}] [expr {[col $xMPX 1 10 0] + 0.15}] $p1b
R m1 $xPL [expr {$yP1 - 0.525}] [expr {[col $xMPC 1 10 0] + 0.15}] [expr {$yP1 + 0.335}]
R m1 [expr {[col $xMPX 1 10 1] - 0.15}] [expr {$yP1 - 0.525}] $xPR [expr {$yP1 + 0.335}]
# PCM: MC2A drain column straight up in M2 to MPC's drain column
R m2 [expr {$cx - 0.4}] [expr {$y4 + 0.9}] [expr {$cx - 0.2}] [expr {$yP1 - 0.4}]
# X: bus -> M4 riser x 27.3 -> MPX drain column
set xXr 27.3
v3 $xXr $yX
V m4 $xXr $yX $yP1
v3 $xXr $yP1
v2 [col $xMPX 1 10 0] $yP1
H m3 $yP1 [col $xMPX 1 10 0] $xXr

# --- P2: MLC1 | MLC2 (1/10), columns VDD OUTP | OUTN VDD, PCM strap under both pads
set yP2 19.1
set xLC1 $xMPC ; set xLC2 $xMPX
place $gPb MLC1 $xLC1 $yP2
place $gPb MLC2 $xLC2 $yP2
set p2a [expr {$yP2 - 0.965}] ; set p2b [expr {$yP2 - 0.545}]
R m1 [expr {$xLC1 - 4.98}] $p2a [expr {$xLC2 + 4.98}] $p2b
# PCM link: MPC's strap up to the MLC strap
R m1 20.0 [expr {$p1b - 0.05}] 20.5 [expr {$p2a + 0.05}]
R m1 $xPL [expr {$yP2 - 0.335}] [expr {[col $xLC1 1 10 0] + 0.15}] [expr {$yP2 + 0.525}]
R m1 [expr {[col $xLC2 1 10 1] - 0.15}] [expr {$yP2 - 0.335}] $xPR [expr {$yP2 + 0.525}]
# drains -> output risers (narrow M3: the two columns are 0.6 apart)
set yo2 [expr {$yP2 + 0.1}]
foreach {x xr} [list [col $xLC1 1 10 1] $xOP [col $xLC2 1 10 0] $xON] {
    C via2 $x $yo2 0.2 0.4
    C m3 $x $yo2 0.3 0.5
    R m3 [expr {min($x,$xr) - 0.15}] [expr {$yo2 - 0.15}] [expr {max($x,$xr) + 0.15}] [expr {$yo2 + 0.15}]
    v3 $xr $yo2
}

# --- P3 MLP, P4 MPB, P5 MLN (2.5/25): PB straps on top, out east to the PB riser
set yP3 22.6 ; set yP4 26.6 ; set yP5 30.6
place $gPL MLP $cx $yP3
place $gPL MPB $cx $yP4
place $gPL MLN $cx $yP5
set xc0 [col $cx 1 25 0] ; set xc1 [col $cx 1 25 1]
set xPB 40.8
foreach y [list $yP3 $yP4 $yP5] {
    R m1 [expr {$cx - 12.48}] [expr {$y + 1.295}] [expr {$xPB + 0.3}] [expr {$y + 1.715}]
    sstack $xPB [expr {$y + 1.505}] 4
}
# MLP: OUTP | VDD ; MPB: VDD | PB (diode) ; MLN: VDD | OUTN
R m1 [expr {$xc1 - 0.15}] [expr {$yP3 - 1.275}] $xPR [expr {$yP3 + 1.085}]
R m1 $xPL [expr {$yP4 - 1.275}] [expr {$xc0 + 0.15}] [expr {$yP4 + 1.085}]
R m1 [expr {$xc1 - 0.15}] [expr {$yP4 + 1.0}] [expr {$xc1 + 0.15}] [expr {$yP4 + 1.4}]
R m1 $xPL [expr {$yP5 - 1.275}] [expr {$xc0 + 0.15}] [expr {$yP5 + 1.085}]
v2 $xc0 $yP3 ; H m3 $yP3 $xc0 $xOP ; v3 $xOP $yP3
v2 $xc1 $yP5 ; H m3 $yP5 $xON $xc1 ; v3 $xON $yP5
# PB: MBN drain -> M3 east -> M4 riser x 40.8 up to the three straps
set yPBb [expr {$oMBN - 0.1}]
v2 $xMBd $yPBb
H m3 $yPBb $xMBd $xPB
v3 $xPB $yPBb
V m4 $xPB $yPBb [expr {$yP5 + 1.505}]

# ---------------------------------------------------------------- output risers (M4)
# OUTP x 19.03: pair bus, MC1A gate, MLC1, MLP, C1/CC1 top plates, C2 bottom plate
# OUTN x 33.97: pair bus, MC1B gate, MLC2, MLN, C2/CC2 top plates, C1 bottom plate
v3 $xOP $yOP
v3 $xON $yON
V m4 $xOP $yOP [expr {$YTOP - 0.25}]
V m4 $xON $yON [expr {$YTOP - 0.25}]

# ---------------------------------------------------------------- MIM caps
# C1 (OUTP top, OUTN bottom) | C2 (OUTN top, OUTP bottom): M5 plates 0..26.2 | 26.8..53.0
set yC [expr {$YTOP - 13.1}]
place $gC25 C1 13.1 $yC
place $gC25 C2 [expr {53.0 - 13.1}] $yC
# CC1 (OUTP top, X bottom) | CC2 (OUTN top, X bottom): M5 plates 0..11.2 | 41.8..53.0
set yCC 10.9
place $gC10 CC1 5.6 $yCC
place $gC10 CC2 [expr {53.0 - 5.6}] $yCC
# X onto the CC bottom plates
stack $xXL $yX 3 5
stack $xXR $yX 3 5
# top plates: TM1 L (C1 plate down, CC1 plate east) over a TopVia1 island on the riser
set yis 17.4
foreach {s xr} [list 1 $xOP -1 $xON] {
    set a [expr {$xr - 0.9}] ; set b [expr {$xr + 0.9}]
    R m6 $a 12.0 $b [expr {$yC - 12.0}]
    if {$s == 1} { R m6 10.0 12.0 $b 13.8 } else { R m6 $a 12.0 43.0 13.8 }
    C m5 $xr $yis 1.8
    C via5 $xr $yis 0.62
    C via4 $xr $yis 0.3
    C m4 $xr $yis 0.5
}
# bottom plates: M3 jogs off the other output's riser, via3 + via4 into the plate
set yJN 36.0 ; set yJP 37.0
set xbN 22.5 ; set xbP 30.5
v3 $xON $yJN ; H m3 $yJN $xbN $xON ; stack $xbN $yJN 3 5
v3 $xOP $yJP ; H m3 $yJP $xOP $xbP ; stack $xbP $yJP 3 5

# ---------------------------------------------------------------- gate exits, pins
# INP: strap west end -> M4 down to the bottom edge; INN: strap east end -> M4 down
set xinp 16.6
set yinp [expr {$y2 + 1.665}] ; set yinn [expr {$y2 - 1.665}]
sstack $xinp $yinp 4
V m4 $xinp 0.25 $yinp
sstack $xinn $yinn 4
V m4 $xinn 0.25 $yinn
# VCM: strap stack -> M4 down
set xvcm 24.0 ; set yvcm [expr {$y4 - 1.255}]
sstack $xvcm $yvcm 4
V m4 $xvcm 0.25 $yvcm
# NB: N1 strap (east end) -> M4 x 38.8 up to the MCT strap and down to the edge
set xnb 38.8
set ynb1 3.955 ; set ynb3 [expr {$y3 + 0.545}]
sstack $xnb $ynb1 4
sstack $xnb $ynb3 4
V m4 $xnb 0.25 $ynb3

# order = schematic .subckt order (port index follows creation order)
pin VDD  m1 25.0 [expr {$YTOP - 0.67}] 28.0 [expr {$YTOP - 0.31}]
pin VSS  m1 25.0 0.03 28.0 0.39
pin INP  m4 [expr {$xinp - 0.25}] 0.0 [expr {$xinp + 0.25}] 1.0
pin INN  m4 [expr {$xinn - 0.25}] 0.0 [expr {$xinn + 0.25}] 1.0
pin OUTP m4 [expr {$xOP - 0.25}] [expr {$YTOP - 1.0}] [expr {$xOP + 0.25}] $YTOP
pin OUTN m4 [expr {$xON - 0.25}] [expr {$YTOP - 1.0}] [expr {$xON + 0.25}] $YTOP
pin NB   m4 [expr {$xnb - 0.25}] 0.0 [expr {$xnb + 0.25}] 1.0
pin VCM  m4 [expr {$xvcm - 0.25}] 0.0 [expr {$xvcm + 0.25}] 1.0
foreach x [list $xinp $xinn $xnb $xvcm] { R m4 [expr {$x - 0.25}] 0.0 [expr {$x + 0.25}] 1.0 }
# CMFB mirror node: plain label (no port) for the CM-loop probe, on a scrap of poly
# over MPC's gate-contact poly (no text layer for poly in the GDS: not an LVS pin)
R poly [expr {$xMPC - 0.25}] [expr {$yP1 + 0.55}] [expr {$xMPC + 0.25}] [expr {$yP1 + 0.77}]
box values ${xMPC}um [expr {$yP1 + 0.66}]um ${xMPC}um [expr {$yP1 + 0.66}]um
label PCM c poly

# ---------------------------------------------------------------- outputs
finish_cell offset_loop 0 0 53.0 ${YTOP}
