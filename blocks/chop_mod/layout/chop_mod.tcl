# chop_mod layout (IHP SG13G2, 3.3 V hv devices), drawn with the kit's Magic device
# generators.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc chop_mod.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR):
#   outdir  where chop_mod.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Four transmission gates, drawn as two shared-diffusion 4-finger rows whose S/D
# columns run, left to right, VH VM VL VMN VH:
#   nmos row (1.5u/0.45 fingers) MN1 MN2 MN3 MN4, gates P1  P2  P1  P2
#   pmos row (2.5u/0.40 fingers) MP1 MP2 MP3 MP4, gates P1B P2B P1B P2B
# VM and VMN are each an inner shared column between an outer VH column and the
# centre VL column, with a phase-1 finger on its left and a phase-2 finger on its
# right: the same junction (KLayout: 2 x 0.285 um2 nmos, 2 x 0.475 um2 pmos drain/source
# area), the same overlaps, and the same wiring. The gate tracks span the whole row
# (symmetric about the VL column) and VM/VMN leave the row on pads over their own
# columns, so Magic's extraction (cthresh 0) gives VM and VMN identical wiring
# capacitance (0.677 fF each) and the same coupling to each gate net (P1 0.047,
# P1B 0.046, P2 0.004, P2B 0.002 fF, equal to 1e-4 fF): a gate edge kicks both
# electrodes alike (common mode).
#
# Floorplan (um, origin = lower-left, extent 0..5.70 x 0..9.67 = 55.1 um2):
#   y 0.03..3.99   p+ guard ring (VSS), x 0.14..5.56, around the nmos row
#                  (activ y 1.59..3.09; the ring's pSD reaches y 0); below the row
#                  the two gate tracks (M1, x 1.405..4.295): P1 at y 1.24 (contacts
#                  on fingers 1 and 3), P2 at y 0.76 (fingers 2 and 4: their poly
#                  runs under the P1 track)
#   y 4.23..9.67   nwell (VDD) with an n+ ring x 0.24..5.46, y 4.47..9.43, around
#                  the pmos row (activ y 5.37..7.87); gate tracks above the row
#                  (x 1.48..4.22): P1B y 8.22, P2B y 8.70 (mirror of the nmos side)
#   channel        between the rows (y 3.09..5.37) only the four S/D nets: one M2
#                  vertical per column from the nmos column to the pmos column (a
#                  0.05 / 0.10 um jog at y 3.88: pitch 0.83 below, 0.78 above); no
#                  gate wire crosses it. M3 over it:
#                  y 3.54 VM / VMN pads on columns 1 / 3,
#                  y 4.23 VH (full width, via2 on columns 0 and 4),
#                  y 4.92 VL (full width, via2 on column 2)
# Rings: ring activ 0.54 from the device activ (TGO 0.27 + TGO.b 0.27); gate tracks
# 0.22 from the ring M1 (M1.e: the 0.36 ring is a wide line); nwell 0.24 from the p+
# ring (NW.f) and 0.24 around the n+ ring (NW.e).
# Pins (ports in .subckt order): VH (M3, east end of its line), VL (M3, west end),
# P1 / P2 (M2, bottom edge, x 1.605 / 4.095), P1B / P2B (M2, top edge, x 1.68 / 4.02),
# VDD (n+ ring top band, M1), VSS (p+ ring bottom band, M1), VM / VMN (M3 pads
# 0.5 x 0.5 at x 2.02 / 3.68, y 3.54, inside the cell: a parent lands on them with
# via3 from M4).
# Gate wiring (Magic, cthresh 0): P1 1.2, P1B 1.2, P2 1.7, P2B 1.6 fF (P2/P2B: the
# outer track, beside the ring; P1-P2 0.8 fF of it between the two tracks).

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell chop_mod

# ---------------------------------------------------------------- sizes and grid
set WN 1.5 ; set LN 0.45      ;# nmos finger
set WP 2.5 ; set LP 0.40      ;# pmos finger
set W  5.70                   ;# cell width
set cx [expr {$W / 2.0}]      ;# row centre (VL column)
set pN [expr {$LN + 0.38}]    ;# column pitch 0.83
set pP [expr {$LP + 0.38}]    ;# column pitch 0.78
# vertical stack, bottom up (each step the rule that sets it)
set yR0 0.03                          ;# p+ ring bottom (its pSD reaches 0.03 below)
set yB  [expr {$yR0 + 0.36 + 0.22 + 0.15}]   ;# P2 track: M1.e 0.22 from the 0.36 ring
set yA  [expr {$yB + 0.48}]           ;# P1 track: M1.b 0.18 from P2's
set yNc [expr {$yA + 0.35 + $WN / 2}] ;# nmos row centre: track 0.35 below activ
set yR1 [expr {$yNc + $WN / 2 + 0.54 + 0.36}]  ;# p+ ring top: activ 0.54 (TGO 0.27 + TGO.b)
set yW0 [expr {$yR1 + 0.24}]          ;# nwell bottom: NW.f 0.24 from the p+ tie
set yR2 [expr {$yW0 + 0.24}]          ;# n+ ring bottom: NW.e 0.24
set yPc [expr {$yR2 + 0.36 + 0.54 + $WP / 2}]  ;# pmos row centre
set yAp [expr {$yPc + $WP / 2 + 0.35}] ;# P1B track
set yBp [expr {$yAp + 0.48}]          ;# P2B track
set yR3 [expr {$yBp + 0.15 + 0.22 + 0.36}]     ;# n+ ring top
set H   [expr {$yR3 + 0.24}]          ;# nwell top = cell height
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc RR {layer x1 y1 x2 y2} { R $layer [g $x1] [g $y1] [g $x2] [g $y2] }
# column k (0..4) and finger k (0..3) x of a row of pitch p
proc cxk {p k} { return [expr {$::cx + ($k - 2) * $p}] }
proc fxk {p k} { return [expr {$::cx + ($k - 1.5) * $p}] }

# ---------------------------------------------------------------- devices
proc nmos {w nf} {
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $::LN nf $nf \
                topc 0 botc 0 viagate 0 guard 0]
}
set gN [nmos $WN 4]
set gP [magic::gencell_makecell sg13g2::sg13_hv_pmos w $WP l $LP nf 4 \
            topc 0 botc 0 viagate 0 guard 0]
load chop_mod

# nmos row (finger widths: the gate poly below reaches each finger's end cap)
place $gN XMN $cx $yNc
set wN [list $WN $WN $WN $WN]
place $gP XMP $cx $yPc

# ---------------------------------------------------------------- guard rings, nwell
# p+ ring (VSS) around the nmos row
ring 0.14 $yR0 [expr {$W - 0.14}] $yR1 psd psc
# nwell and its n+ ring (VDD) around the pmos row
RR nwell 0.0 $yW0 $W $H
ring 0.24 $yR2 [expr {$W - 0.24}] $yR3 nsd nsc

# ---------------------------------------------------------------- gates
# nmos: poly from each finger's end cap (0.18 below activ) down to its track
foreach k {0 1 2 3} {
    set x [fxk $pN $k]
    set w [lindex $wN $k]
    set ye [expr {$yNc - $w / 2.0 - 0.18}]       ;# generator poly end
    set yt [expr {$k % 2 == 0 ? $yA : $yB}]
    RR poly [expr {$x - $LN / 2}] [expr {$yt - 0.15}] [expr {$x + $LN / 2}] [expr {$ye + 0.05}]
    RR pc [expr {$x - 0.08}] [expr {$yt - 0.08}] [expr {$x + 0.08}] [expr {$yt + 0.08}]
}
foreach k {0 1 2 3} {
    set x [fxk $pP $k]
    set ye [expr {$yPc + $WP / 2.0 + 0.18}]
    set yt [expr {$k % 2 == 0 ? $yAp : $yBp}]
    RR poly [expr {$x - $LP / 2}] [expr {$ye - 0.05}] [expr {$x + $LP / 2}] [expr {$yt + 0.15}]
    RR pc [expr {$x - 0.08}] [expr {$yt - 0.08}] [expr {$x + 0.08}] [expr {$yt + 0.08}]
}
foreach yt [list $yA $yB] {
    RR m1 [expr {[fxk $pN 0] - 0.2}] [expr {$yt - 0.15}] [expr {[fxk $pN 3] + 0.2}] [expr {$yt + 0.15}]
}
foreach yt [list $yAp $yBp] {
    RR m1 [expr {[fxk $pP 0] - 0.2}] [expr {$yt - 0.15}] [expr {[fxk $pP 3] + 0.2}] [expr {$yt + 0.15}]
}
# pin drops: via1 on the outer finger's gate contact (P1 / P1B finger 1, west; P2 / P2B
# finger 4, east), M2 straight to the cell edge. Magic's extraction gives VM and VMN
# the same coupling to every gate net with these (drops at the row centre, P1 on M3
# over P2 on M2, gave the same VM/VMN figures at more P1-P2 coupling)
set xg1 [fxk $pN 0] ; set xg2 [fxk $pN 3]
set xh1 [fxk $pP 0] ; set xh2 [fxk $pP 3]
foreach {x yt ye} [list $xg1 $yA 0.0  $xg2 $yB 0.0  $xh1 $yAp $H  $xh2 $yBp $H] {
    RR via1 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    RR m2 [expr {$x - 0.15}] [expr {min($yt - 0.15, $ye)}] [expr {$x + 0.15}] [expr {max($yt + 0.15, $ye)}]
}

# ---------------------------------------------------------------- S/D columns
# M2 vertical per column: nmos x from the nmos row centre up to the jog, pmos x from
# the jog up to the pmos row centre (both overlap the generators' own M2 columns)
set yj [expr {$yNc + $WN / 2 + 0.79}]
foreach k {0 1 2 3 4} {
    set xn [cxk $pN $k] ; set xp [cxk $pP $k]
    RR m2 [expr {$xn - 0.1}] $yNc [expr {$xn + 0.1}] [expr {$yj + 0.1}]
    RR m2 [expr {$xp - 0.1}] [expr {$yj - 0.1}] [expr {$xp + 0.1}] $yPc
}
set yVM [expr {$yNc + $WN / 2 + 0.45}]
set yVH [expr {$yVM + 0.69}] ; set yVL [expr {$yVM + 1.38}]
# VM (col 1), VMN (col 3): M3 pads centred on their columns, no line out of the row
# (a line west from VM and east from VMN would pass over the poly end caps of P1's
# outer finger and of P2's: 0.006 fF VM-P1 / VMN-P2 asymmetry in Magic's extraction)
v2 [cxk $pN 1] $yVM
v2 [cxk $pN 3] $yVM
# VH full width, via2 on cols 0 and 4 (pmos x: above the jog)
RR m3 0.0 [expr {$yVH - 0.15}] $W [expr {$yVH + 0.15}]
C via2 [cxk $pP 0] $yVH 0.2 0.4
C via2 [cxk $pP 4] $yVH 0.2 0.4
# VL full width, via2 on col 2
RR m3 0.0 [expr {$yVL - 0.15}] $W [expr {$yVL + 0.15}]
C via2 $cx $yVL 0.2 0.4

# ---------------------------------------------------------------- pins
# order = schematic .subckt order: VH VL P1 P1B P2 P2B VDD VSS VM VMN
pin VH  m3 [expr {$W - 0.5}] [expr {$yVH - 0.15}] $W [expr {$yVH + 0.15}]
pin VL  m3 0.0 [expr {$yVL - 0.15}] 0.5 [expr {$yVL + 0.15}]
pin P1  m2 [expr {$xg1 - 0.15}] 0.0 [expr {$xg1 + 0.15}] 0.5
pin P1B m2 [expr {$xh1 - 0.15}] [expr {$H - 0.5}] [expr {$xh1 + 0.15}] $H
pin P2  m2 [expr {$xg2 - 0.15}] 0.0 [expr {$xg2 + 0.15}] 0.5
pin P2B m2 [expr {$xh2 - 0.15}] [expr {$H - 0.5}] [expr {$xh2 + 0.15}] $H
pin VDD m1 0.6 [expr {$yR3 - 0.36}] 1.6 $yR3
pin VSS m1 0.6 $yR0 1.6 [expr {$yR0 + 0.36}]
pin VM  m3 [expr {[cxk $pN 1] - 0.25}] [expr {$yVM - 0.25}] [expr {[cxk $pN 1] + 0.25}] [expr {$yVM + 0.25}]
pin VMN m3 [expr {[cxk $pN 3] - 0.25}] [expr {$yVM - 0.25}] [expr {[cxk $pN 3] + 0.25}] [expr {$yVM + 0.25}]

# ---------------------------------------------------------------- outputs
finish_cell chop_mod 0 0 $W $H
