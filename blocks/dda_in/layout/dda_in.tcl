# dda_in layout (IHP SG13G2, 3.3 V hv devices), drawn with the kit's Magic
# device generators.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc dda_in.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR, else the working folder):
#   outdir  where dda_in.mag/.gds/.spice/.lef go (never the source tree)
#
# Floorplan (um, origin = lower-left of the bounding box; extent 0..24.85 x
# -0.03..50.58, i.e. 24.85 x 50.61 set by the rppd column):
#   x 0..9.1      8 x rppd 0.5/48 in one guard ring, wired in series (VDD top-left,
#                 NB top-right, so both ends are at the top next to their nets)
#   x 9.6..24.8   one p+ guard ring (y 0..23.86) holding the mirror row T T R T T
#                 of 8/2 units (bottom: tail M5 = 2 x 2-finger cells, reference
#                 diode M6 in the middle) and the ABBA input pair row with end
#                 dummies (above); the two 3-finger hv PMOS diode loads (12/1)
#                 above that ring, mirror images about the array centre x 17.21
#   cap_cmim      20x20 placed over the resistors/PMOS (BEOL only: M5/MIM/TM1 do not
#                 compete with FEOL), so its 450 um2 costs no extra area.
# Routing: M1/M2 inside the generators, M3 horizontal buses, M4 vertical jumps.

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell dda_in

# ---------------------------------------------------------------- helpers
# R C stack place pin ring: pavo/magic_lib.tcl
# p+ substrate guard ring (VSS): 0.36 activ/M1 ring with a contact row
proc pring {x1 y1 x2 y2} { ring $x1 $y1 $x2 $y2 psd psc }

# ---------------------------------------------------------------- devices
# Input pair: 2 fingers (10u each) per unit, units A B B A (common centroid in x),
# A = M1 (INP, drain OUTN) with gate contact on top, B = M2 (INN, drain OUTP) with
# gate contact at the bottom, so each gate strap only touches its own gates.
set gA [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.5 nf 2 topc 1 botc 0 viagate 0]
set gB [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.5 nf 2 topc 0 botc 1 viagate 0]
# end dummies (1 finger each): same poly pitch environment for the outer fingers
set gD [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.5 nf 1 topc 0 botc 1 viagate 0]
# mirror row T T R T T of 8/2 units, every gate on top: the tail M5 is 4 units as
# two 2-finger cells (columns VSS TAIL VSS), the reference diode M6 one unit
set gT [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 2 nf 2 topc 1 botc 0 viagate 0]
set gM [magic::gencell_makecell sg13g2::sg13_hv_nmos w 8 l 2 nf 1 topc 1 botc 0 viagate 0]
# load 12/1 = 3 fingers of 4/1 (columns D S D S), own n+ guard ring
set gP [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 1 nf 3 guard 1 viagate 0]
# res_diff/end spacing 0.6: EXTBlock (added after GDS write) needs 0.31 to the ring pSD
set gR [magic::gencell_makecell sg13g2::rppd w 0.5 l 48 nx 8 res_diff_spacing 0.6 end_spacing 0.6]
set gC [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]
load dda_in

# resistor array, centre (4.54, 25.29): bbox 0..9.08 x 0..50.58
set rx 4.54 ; set ry 25.29
place $gR XR $rx $ry
# terminal i: x = rx - 3.43 + 0.98 i ; top y = ry + 24.24, bottom y = ry - 24.24
proc rtx {i} { return [rppd_x $::rx 8 $i] }
set rtop [expr {$ry + 24.24}]
set rbot [expr {$ry - 24.24}]
# series jumpers (M1+M2 over the terminal pads): bottom 0-1 2-3 4-5 6-7, top 1-2 3-4 5-6
# (M1 reaches 0.2 beyond the pad centre: CntB.h1 wants 0.05 around the contact bar)
foreach {a b y} [list 0 1 $rbot 2 3 $rbot 4 5 $rbot 6 7 $rbot 1 2 $rtop 3 4 $rtop 5 6 $rtop 0 0 $rtop 7 7 $rtop] {
    R m1 [expr {[rtx $a] - 0.23}] [expr {$y - 0.2}] [expr {[rtx $b] + 0.23}] [expr {$y + 0.2}]
    R m2 [expr {[rtx $a] - 0.18}] [expr {$y - 0.185}] [expr {[rtx $b] + 0.18}] [expr {$y + 0.185}]
}

# NMOS guard ring
set iy 16.9
set nx1 9.6 ; set nx2 24.82 ; set ny1 0.0 ; set ny2 [expr {$iy + 6.96}]
pring $nx1 $ny1 $nx2 $ny2
# tie the two VSS rings together
R m1 8.9 1.0 9.7 21.0

# mirror row, origin y 5.355 (activ 1.26..9.26): T T R T T, symmetric about the
# NMOS array centre 17.21. Tail cells (nf 2) at 13.04 / 21.38, columns c-2.38 VSS,
# c TAIL, c+2.38 VSS; reference unit at 17.21, columns 16.02 NB (drain), 18.40 VSS.
# Row activ x 10.51..23.91 with 0.30 gaps between the cells: 0.55 to the ring's
# activ (TGO.b: the ThickGateOx edge 0.27 outside the devices, 0.27 from the ring).
set my 5.355
set cT1 13.04 ; set cR 17.21 ; set cT2 21.38
place $gT XM5A $cT1 $my
place $gM XM6  $cR  $my
place $gT XM5B $cT2 $my
# NB gate strap (M1) on the top gate pads, 0.185 above the column ends
R m1 [expr {$cT1 - 2.17}] [expr {$my + 4.02}] [expr {$cT2 + 2.17}] [expr {$my + 4.5}]
# M6 diode: drain column (left) up into the strap
R m1 [expr {$cR - 1.34}] [expr {$my + 3.7}] [expr {$cR - 1.04}] [expr {$my + 4.3}]
# sources down into the ring: tail outer columns, reference right column
foreach x [list [expr {$cT1 - 2.38}] [expr {$cT1 + 2.38}] [expr {$cR + 1.19}] \
                [expr {$cT2 - 2.38}] [expr {$cT2 + 2.38}]] {
    R m1 [expr {$x - 0.15}] 0.1 [expr {$x + 0.15}] [expr {$my - 3.9}]
}

# input row, origin y 15.955; units Dl A1 B1 B2 A2 Dr
set xDl 11.45 ; set xA1 13.49 ; set xB1 15.97 ; set xB2 18.45 ; set xA2 20.93 ; set xDr 22.97
place $gD XDL $xDl $iy
place $gA XA1 $xA1 $iy
place $gB XB1 $xB1 $iy
place $gB XB2 $xB2 $iy
place $gA XA2 $xA2 $iy
place $gD XDR $xDr $iy
# INP strap (top pads of A), INN strap (bottom pads of B), kept 0.18 off the
# other unit's column ends
set inpy1 [expr {$iy + 5.205}] ; set inpy2 [expr {$iy + 5.65}]
set inny1 [expr {$iy - 5.65}]  ; set inny2 [expr {$iy - 5.205}]
R m1 [expr {$xA1 - 0.655}] $inpy1 [expr {$xA2 + 0.655}] $inpy2
R m1 [expr {$xB1 - 0.655}] $inny1 [expr {$xB2 + 0.655}] $inny2
# dummies: gate pad + both columns shorted, tied to the ring
foreach c [list $xDl $xDr] {
    R m1 [expr {$c - 0.59}] [expr {$iy - 5.23}] [expr {$c + 0.59}] [expr {$iy - 4.75}]
}
R m1 9.9 [expr {$iy - 5.23}] [expr {$xDl - 0.29}] [expr {$iy - 4.75}]
R m1 [expr {$xDr + 0.29}] [expr {$iy - 5.23}] 24.5 [expr {$iy - 4.75}]
# M3 buses across the row, via2 on the generator's M2 columns (0.2 wide)
set yOP [expr {$iy - 3.0}] ; set yT $iy ; set yON [expr {$iy + 3.0}]
foreach y [list $yOP $yT $yON] { R m3 12.3 [expr {$y - 0.25}] 22.1 [expr {$y + 0.25}] }
# Each unit's middle column (shared by its 2 fingers) is the drain, the outer
# columns are TAIL: half the drain junction on the outputs, and neighbouring
# units face each other with TAIL|TAIL, so OUTP and OUTN never run side by side.
foreach c [list $xA1 $xA2] {
    foreach dx {-0.88 0.88} { C via2 [expr {$c + $dx}] $yT 0.2 0.4 }
    C via2 $c $yON 0.2 0.4
}
foreach c [list $xB1 $xB2] {
    foreach dx {-0.88 0.88} { C via2 [expr {$c + $dx}] $yT 0.2 0.4 }
    C via2 $c $yOP 0.2 0.4
}

# PMOS diode loads, 3 fingers each (cell columns D S D S at -2.07 -0.69 0.69 2.07),
# the left cell mirrored: the pair is a mirror image about the array centre 17.21,
# drain columns innermost (15.93 / 18.49), nwells abutting at 17.21
set py 28.4
set pL 13.86 ; set pR 20.56
place $gP XM3 $pL $py h
place $gP XM4 $pR $py
# paint in a load cell's own frame: x mirrored by s = -1 (left) or 1 (right)
proc RL {layer cx cy s x1 y1 x2 y2} {
    set a [expr {$cx + $s * $x1}] ; set b [expr {$cx + $s * $x2}]
    R $layer [expr {min($a, $b)}] [expr {$cy + $y1}] [expr {max($a, $b)}] [expr {$cy + $y2}]
}
set yVDD [expr {$py + 2.85}]
foreach {c s} [list $pL -1 $pR 1] {
    # gate strap over the three top gate pads (0.19 below the ring), drains up into it
    RL m1 $c $py $s -2.22 2.14 1.86 2.32
    RL m1 $c $py $s -2.22 1.85 -1.92 2.32
    RL m1 $c $py $s 0.54 1.85 0.84 2.32
    # sources: column M2 up over the gate pads to a via stack on the ring (VDD)
    # and the VDD M3 line
    foreach xs {-0.69 2.07} {
        RL m2 $c $py $s [expr {$xs - 0.1}] 1.9 [expr {$xs + 0.1}] 2.85
        stack [expr {$c + $s * $xs}] $yVDD 1 3
    }
}
R m3 0.86 [expr {$yVDD - 0.25}] [expr {$pR + 2.07 + 0.25}] [expr {$yVDD + 0.25}]

# OUTN: M3 from the bus straight up to the left load's inner drain column
set xon [expr {$pL + 2.07}]
R m3 [expr {$xon - 0.25}] [expr {$yON - 0.25}] [expr {$xon + 0.25}] [expr {$py + 0.3}]
C via2 $xon $py 0.2 0.4
# OUTP: M4 from its bus (crosses TAIL/OUTN on M3) to the right load's inner drain
set xop [expr {$pR - 2.07}]
stack $xop $yOP 3 4
R m4 [expr {$xop - 0.25}] [expr {$yOP - 0.25}] [expr {$xop + 0.25}] [expr {$py + 0.25}]
C m3 $xop $py 0.5 0.6
C via2 $xop $py 0.2 0.4
C via3 $xop $py 0.3
# TAIL: each tail cell's middle column up to the TAIL bus on M4
foreach xt [list $cT1 $cT2] {
    C m3 $xt $my 0.5 0.6
    C via2 $xt $my 0.2 0.4
    C m4 $xt $my 0.5
    C via3 $xt $my 0.3
    R m4 [expr {$xt - 0.25}] $my [expr {$xt + 0.25}] $yT
    C m3 $xt $yT 0.5
    C via3 $xt $yT 0.3
}

# NB: mirror strap -> M1 tab up to a via stack above the row -> M3 west -> M4
# north over the resistors -> R8 top terminal, cap top plate joins on the way
# (TopVia1 island)
set xnb [rtx 7]
set xs [expr {$cT1 - 1.19}]
set ynb [expr {$my + 5.0}]
R m1 [expr {$xs - 0.25}] [expr {$my + 4.3}] [expr {$xs + 0.25}] $ynb
stack $xs $ynb 1 3
R m3 [expr {$xnb - 0.25}] [expr {$ynb - 0.25}] $xs [expr {$ynb + 0.25}]
stack $xnb $ynb 3 4
R m4 [expr {$xnb - 0.25}] $ynb [expr {$xnb + 0.25}] $rtop
stack $xnb $rtop 2 4
# VDD: M3 line west -> M4 north -> R1 top terminal
set xvdd [rtx 0]
stack $xvdd $yVDD 3 4
R m4 [expr {$xvdd - 0.25}] $yVDD [expr {$xvdd + 0.25}] $rtop
stack $xvdd $rtop 2 4

# MIM cap 20x20, M5 bottom plate = VSS, TM1 top plate = NB
set cx 10.6 ; set cy 39.98
place $gC XC1 $cx $cy
# bottom plate: via stack on the resistor ring's west side (VSS)
stack 0.3 35.0 1 5
# top plate: TM1 tab south to an M5 island, TopVia1 + via4 onto the NB M4 line
set ity 28.1
R m6 [expr {$xnb - 0.85}] [expr {$ity - 0.9}] [expr {$xnb + 0.85}] [expr {$cy - 9.6}]
C m5 $xnb $ity 1.8
C via5 $xnb $ity 0.62
C via4 $xnb $ity 0.3

# ---------------------------------------------------------------- pins
# order = schematic .subckt order (port index follows creation order)
pin VDD  m3 [expr {$xvdd + 0.5}] [expr {$yVDD - 0.25}] [expr {$xvdd + 1.5}] [expr {$yVDD + 0.25}]
pin VSS  m1 16.0 0.0 18.0 0.36
# gate straps leave the rows through a via stack just outside the row (no
# generator M2/via1 nearby there), then M3 east across the ring to the edge
set yinp [expr {$iy + 6.0}]
R m1 [expr {$xA2 - 0.25}] $inpy1 [expr {$xA2 + 0.25}] $yinp
stack $xA2 $yinp 1 3
R m3 $xA2 [expr {$yinp - 0.25}] $nx2 [expr {$yinp + 0.25}]
pin INP  m3 [expr {$nx2 - 1.0}] [expr {$yinp - 0.25}] $nx2 [expr {$yinp + 0.25}]
set yinn [expr {$iy - 6.0}]
R m1 [expr {$xB2 - 0.25}] $yinn [expr {$xB2 + 0.25}] $inny2
stack $xB2 $yinn 1 3
R m3 $xB2 [expr {$yinn - 0.25}] $nx2 [expr {$yinn + 0.25}]
pin INN  m3 [expr {$nx2 - 1.0}] [expr {$yinn - 0.25}] $nx2 [expr {$yinn + 0.25}]
pin OUTP m4 [expr {$xop - 0.25}] [expr {$py - 3.5}] [expr {$xop + 0.25}] [expr {$py - 2.5}]
pin OUTN m3 [expr {$xon - 0.25}] [expr {$py - 3.5}] [expr {$xon + 0.25}] [expr {$py - 2.5}]
# NB leaves as a pin on its M4 riser (the DDA's second stage mirrors from it: one bias
# generator for both stages); a parent reaches it from M5 with a via4
pin NB   m4 [expr {$xnb - 0.25}] [expr {$ynb + 1.0}] [expr {$xnb + 0.25}] [expr {$ynb + 2.0}]

# ---------------------------------------------------------------- outputs
finish_cell dda_in 0 -0.03 24.85 50.58
