# amp_a layout (IHP SG13G2): the dda with its DC-offset servo, two signed-off cells
# placed as they are (dda, which holds dda_in; offset_loop) and wired here.
# Run (cwd = outdir, which already holds dda.mag, dda_in.mag, offset_loop.mag and
# their generator cells: pavo.signoff.draw runs the subcells' scripts first):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc amp_a.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR, else the working folder):
#   outdir  where amp_a.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Floorplan (um, origin = lower-left; extent 0..58.93 x -0.03..98.83):
#   y -0.03..53.015  XDDA (dda as drawn by dda.tcl, at its own origin)
#   y 53.015..53.25  channel (the servo's p+ ring keeps NW.f 0.24 from the dda's nwell):
#                 M3 T1 y 52.56 (OUTP: dda OUTP pin -> servo INN, and NB: east riser
#                 -> servo NB), M3 T2 y 53.35 (OUTN: dda OUTN pin -> servo INP), over
#                 the dda's top edge where its M3 ends at 52.075 and its M4 at 52.175
#                 (but for its OUTP/OUTN pin risers)
#   y 53.25..98.83   XOL (offset_loop) at x 5.93 (east edges aligned); the strip
#                 x 0..5.93 beside it carries the servo's outputs down to the dda
# Routing:
#   A1P/A1N (servo OUTP/OUTN -> dda A1P/A1N, the feedback): via3 on the servo's output
#     risers in its top strip (rel. y 40/39, free of M3 above rel. 37.25), M3 west to
#     x 1.5/3.0, M5 down the west strip (free of M5 over the dda for x < 6.57) to
#     y 34.51/33.5, M5 west to x 0.35, M4 + via3 onto the dda's M3 aux pins
#   VCM: dda VCM pin (west edge) -> M5 x 5.5 up -> M5 y 55.75 east (in the servo's
#     bottom band, below its MIM plates) -> via4 onto the servo's VCM pin (M4)
#   NB: dda NB pin (bottom edge) -> M3 y 1.5 east -> M4 riser x 57.5 (east of the
#     dda's M4, which ends at 55.71) -> T1 west -> servo NB (M4)
#   VDD: via1 on the dda's top n+ ring (x 15.72) -> M2 straight up (rel. x 9.79 in the
#     servo, between its west rhigh ring and its nmos ring) -> via1 onto the servo's
#     n+ ring west band at rel. y 15.8
#   VSS: M1 from the dda's rppd ring (top band, x 1.8..3.4) up and east onto the
#     servo's west rhigh guard ring (bottom band)
# Pins (ports in .subckt order): VDD servo top ring (M1, top edge), VSS dda bottom
# ring (M1), INP/INN dda east edge (M3), OUTP/OUTN west edge (M3, the channel tracks),
# A2P/A2N/VCM dda west edge (M3), NB dda bottom edge (M4).
# A1P, A1N: plain labels (no port) on poly scraps tied up to the feedback wires in
# the west strip (poly has no GDS text: not KLayout pins); Magic names the nets A1P
# and A1N, so XDDA's line in the extraction carries them (the benches' loop probe).
# Depends on: dda.lef/dda.tcl (pins: OUTP/OUTN M4 x 1.11/4.05 to y 53.015, A1P/A1N/
# A2P/A2N/VCM M3 at x 0 (y 34.51/33.5/17.0/22.5/30.95), INP/INN M3 x 57.9..58.9,
# NB M4 x 42.05 from y 0, top n+ ring y 52.345..52.705 x 5.76..33.48, rppd ring top
# band y 50.135..50.495 x 0.1..5.06) and offset_loop.lef/.tcl (INP/VCM/INN/NB M4
# rel. x 16.6/24.0/38.0/38.8 from y 0, OUTP/OUTN M4 rel. x 19.03/33.97 from rel.
# y 37.15/36.15 to the top, n+ ring rel. x 9.61..43.39 y 15.31..45.27, rhigh ring
# M1 rel. x 0.1..8.98 from y 0.1).

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell amp_a {dda dda_in offset_loop}

# ---------------------------------------------------------------- helpers
# R C stack v2 v3 v4 H V pin plabel: pavo/magic_lib.tcl
# M3 -> M5 stack (via3 + via4, 0.5 pads)
proc v35 {x y} { stack $x $y 3 5 }

# ---------------------------------------------------------------- cells
# dda at its own origin (extent 0..58.93 x -0.03..53.015)
box values 0um 0um 0um 0um
getcell dda child 0 0 parent 0um 0um
identify DDA
select clear
# offset_loop (extent 0..53.0 x 0..45.58) above it, east edges aligned
set ox 5.93 ; set oy 53.25
box values ${ox}um ${oy}um ${ox}um ${oy}um
getcell offset_loop child 0 0 parent ${ox}um ${oy}um
identify OL
select clear
set ytop [expr {$oy + 45.58}]
# servo pin x (absolute)
set sINP [expr {$ox + 16.6}] ; set sVCM [expr {$ox + 24.0}]
set sINN [expr {$ox + 38.0}] ; set sNB  [expr {$ox + 38.8}]
set sOP  [expr {$ox + 19.03}] ; set sON [expr {$ox + 33.97}]
# dda pin positions
set dOP 1.11 ; set dON 4.05 ; set dNB 42.05
set yA1P 34.51 ; set yA1N 33.5 ; set yVCM 30.95

# ---------------------------------------------------------------- channel
set T1 52.56 ; set T2 53.35
# OUTP: dda OUTP pin (M4 to 53.015) -> T1 -> servo INN (M4 pin extended down)
H m3 $T1 0.25 $sINN
C via3 $dOP $T1 0.3
v3 $sINN $T1
V m4 $sINN $T1 [expr {$oy + 0.75}]
# OUTN: dda OUTN pin extended up to T2 -> servo INP
H m3 $T2 0.25 $sINP
V m4 $dON 52.5 $T2
C via3 $dON $T2 0.3
v3 $sINP $T2
V m4 $sINP $T2 [expr {$oy + 0.75}]
# NB: dda NB pin (bottom) -> M3 y 1.5 east -> M4 riser x 57.5 -> T1 west -> servo NB
set xnbr 57.5 ; set ynb0 1.5
v3 $dNB $ynb0
H m3 $ynb0 $dNB $xnbr
v3 $xnbr $ynb0
V m4 $xnbr $ynb0 $T1
v3 $xnbr $T1
H m3 $T1 $sNB $xnbr
v3 $sNB $T1
V m4 $sNB $T1 [expr {$oy + 0.75}]
# VCM: dda VCM pin (west edge) -> M5 x 5.5 up -> M5 east at y 55.75, in the servo's
# bottom 5.3 um (its MIM plates start above) -> via4 onto the servo's VCM M4 pin
set xvc 5.5 ; set xw 0.35 ; set T5 [expr {$oy + 2.5}]
stack $xw $yVCM 3 5
H m5 $yVCM $xw $xvc
V m5 $xvc $yVCM $T5
H m5 $T5 $xvc $sVCM
C via4 $sVCM $T5 0.3 ; C m5 $sVCM $T5 0.5

# ---------------------------------------------------------------- feedback A1P/A1N
set xA1P 1.5 ; set xA1N 3.0
set yfP [expr {$oy + 40.0}] ; set yfN [expr {$oy + 39.0}]
# servo outputs: via3 on the risers, M3 west in the servo's top strip
v3 $sOP $yfP
v3 $sON $yfN
H m3 $yfP $xA1P $sOP
H m3 $yfN $xA1N $sON
v35 $xA1P $yfP
v35 $xA1N $yfN
# M5 down the west strip, west to x 0.35, down onto the dda's aux pins (M3)
V m5 $xA1P $yA1P $yfP
V m5 $xA1N $yA1N $yfN
H m5 $yA1P $xw $xA1P
H m5 $yA1N $xw $xA1N
stack $xw $yA1P 3 5
stack $xw $yA1N 3 5
# net names for the extraction (the loop probe moves XDDA's A1P/A1N terminals)
plabel A1P 4.5 $yfP
plabel A1N 4.5 $yfN

# ---------------------------------------------------------------- supplies
# VDD: dda top n+ ring -> M2 up -> servo n+ ring west band
set xvdd [expr {$ox + 9.79}] ; set yvdd0 52.525 ; set yvdd1 [expr {$oy + 15.8}]
C via1 $xvdd $yvdd0 0.3
C via1 $xvdd $yvdd1 0.3
R m2 [expr {$xvdd - 0.15}] [expr {$yvdd0 - 0.15}] [expr {$xvdd + 0.15}] [expr {$yvdd1 + 0.15}]
# VSS: dda rppd ring top band -> M1 up and east -> servo west rhigh ring bottom band
R m1 1.8 50.2 3.4 [expr {$oy + 0.4}]
R m1 1.8 [expr {$oy + 0.05}] [expr {$ox + 1.2}] [expr {$oy + 0.4}]

# ---------------------------------------------------------------- pins
# order = schematic .subckt order (port index follows creation order); each label
# sits on paint of this cell laid over the subcell's pin
set pVDD [list m1 [expr {$ox + 25.0}] [expr {$oy + 44.91}] [expr {$ox + 28.0}] [expr {$oy + 45.27}]]
set pVSS [list m1 18.0 0.0 21.0 0.36]
set pINP [list m3 57.9 22.68 58.9 23.18]
set pINN [list m3 57.9 10.68 58.9 11.18]
set pOUTP [list m3 0.0 [expr {$T1 - 0.25}] 1.0 [expr {$T1 + 0.25}]]
set pOUTN [list m3 0.0 [expr {$T2 - 0.25}] 1.0 [expr {$T2 + 0.25}]]
set pA2P [list m3 0.0 16.85 1.0 17.15]
set pA2N [list m3 0.0 22.35 1.0 22.65]
set pNB  [list m4 41.8 0.0 42.3 1.0]
set pVCM [list m3 0.0 30.7 1.0 31.2]
foreach {name p} [list VDD $pVDD VSS $pVSS INP $pINP INN $pINN OUTP $pOUTP OUTN $pOUTN \
                      A2P $pA2P A2N $pA2N NB $pNB VCM $pVCM] {
    R {*}$p
    pin $name {*}$p
}

# ---------------------------------------------------------------- outputs
finish_cell amp_a 0 -0.03 58.93 ${ytop}
