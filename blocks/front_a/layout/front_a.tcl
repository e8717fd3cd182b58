# front_a layout (IHP SG13G2): the topology-A front end, five signed-off cells placed as
# they are (clkgen, chop_mod, rst_diode, amp_a, chop_demod) and the output low-pass
# (2 x 4 rhigh 0.5/43 in series, one 26x26 cap_cmim) drawn and wired here.
# Run (cwd = outdir, which already holds the subcells' .mag and .lef: pavo.signoff.draw
# runs their scripts first into the same folder):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc front_a.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR, else the working folder):
#   outdir  where front_a.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Every subcell is placed by putcell (pavo/magic_lib.tcl) relative to the others'
# extents, and every wire ends on a pin rectangle read from the subcell's own LEF
# (ipin): no coordinate of a subcell's script is copied here. Instances are named without
# the X that ext2spice puts in front (CK -> XCK): the extracted netlist carries the
# schematic's names, which the benches' hierarchical vectors use (x1.xck.vp1).
#
# Floorplan (um, origin lower-left; extent 0..144.46 x 0..108.96: width = clkgen's,
# height = amp_a + 0.3 + clkgen):
#   top row       CK clkgen (unturned: its clock outputs at the east end, CLK at the west
#                 end, all on M4 stubs at its bottom edge), 0.3 above amp_a (NW.f)
#   west strip    RST rst_diode turned 90 (SP end north, RSTB strap facing amp_a) beside
#                 amp_a's inputs; pins SP, VR, SN at the west edge
#   AMP          amp_a mirrored (h): inputs INP/INN (SP/SN) face the strip, outputs
#                 OUTP/OUTN (AP/AN) face the east region
#   east region   the output chain, mirror-symmetric about x = X0:
#                   DEM chop_demod (mirrored: clock straps east) with its INP/INN buses
#                   at amp_a's OUTP/OUTN height (AP/AN are two straight M3 lines);
#                   below it the N string (4 rhigh, west), the MIM CF (centre) and the
#                   P string (4 rhigh, east); DN/DP leave the demod's output pads on M4,
#                   run out on M3 under the demod and drop into the strings' outer bodies;
#                   the inner bodies' tops are OUTN (via stack to the MIM's M5 bottom
#                   plate) and OUTP (stack to an M5 island, TopVia1, TM1 onto the top
#                   plate); OUTN/OUTP go down on M4 over their own last bodies to the
#                   bottom-edge pins
#                 MOD chop_mod at the east edge under the clock channel; VH, VM, VMN, VL
#                 pins on the east edge
#   clock channel M3 tracks below clkgen in the east region (pitch 0.8): each clock leaves
#                 its M4 stub onto its track, runs west (D1, D1B, D2, D2B to the demod) or
#                 east (P1B, P2B onto chop_mod's top pins); P1/P2 go straight down west of
#                 chop_mod and under it onto its bottom pins; RSTB runs west along the
#                 0.3 um gap over amp_a and down the strip (M4, crossing the SP and SN
#                 lines alike) onto the rst_diode's strap
# Supplies: VDD: M2 strap over amp_a's top (from its VDD ring pin) east to clkgen's east
#   end cap (M2 up to its top VDD rail), with drops to the demod's and chop_mod's VDD pins;
#   VSS: M1 bus along the bottom edge (amp_a's VSS pin, the strings' guard rings), an M2
#   spine east of the P string up to clkgen's bottom VSS rail (chop_mod's VSS on the way),
#   and an M1 bar under the demod joining its VSS rail to the strings' top ring bands.
# Pins (ports in .subckt order): VDD (clkgen top rail, M1), VSS (bottom bus, M1), CLK (M3,
#   west edge), VH/VL (M3) VM/VMN (M4) east edge, VR (M1) SP/SN (M3) west edge, OUTP/OUTN
#   (M4, bottom edge). Net labels without a port (poly scraps, plabel): DP DN AP AN RSTB D1
#   P1 VCMA. RST (clkgen) and NB (amp_a) stay the subcells' own unconnected pins.

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell front_a {clkgen chop_mod rst_diode amp_a chop_demod}

# ---------------------------------------------------------------- generators
# rhigh: 4 separate b=0 bodies (the P and N strings); res_diff/end spacing 0.6 as
# offset_loop's. Drawn extent (pSD) 5.16 x 45.58 about the cell origin; body i at
# x0 + (i - 1.5) 0.98, heads at y0 +- 21.74 (M1/via1 of the generator)
set gR [magic::gencell_makecell sg13g2::rhigh w 0.5 l 43.0 nx 4 res_diff_spacing 0.6 end_spacing 0.6]
# cap_cmim 26 x 26: M5 bottom plate 27.2 square about the origin, MIM 26, TM1 25.6
set gC [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
load front_a
set raw 2.58 ; set rah 22.79 ; set rhead 21.74 ; set rpitch 0.98
set cph 13.6 ; set ctm 12.8
proc rbx {x0 i} { global rpitch ; return [expr {$x0 + ($i - 1.5) * $rpitch}] }
# M3 -> M4 via with pads; M1 -> M4 stack
proc v34 {x y} { C m3 $x $y 0.5 ; C via3 $x $y 0.3 ; C m4 $x $y 0.5 }

# ---------------------------------------------------------------- placement
# extents from the LEFs
lassign [subbox clkgen] - - kW kH
lassign [subbox rst_diode] - - rdL rdT
lassign [subbox amp_a] ax1 ay1 ax2 ay2
set W $kW
# rst_diode turned 90 in the west strip; amp_a 0.86 east of it (the RSTB landing pad
# and 0.26 to amp_a's ring), at the bottom edge
set xR 1.0
set xA [expr {$xR + $rdT + 0.86}]
lassign [putcell amp_a AMP $xA 0 h] - - E0 yAt
# the rst_diode centred between amp_a's INP and INN pins
set pSP [ipin AMP INP] ; set pSN [ipin AMP INN]
set ymid [expr {([rcy $pSP] + [rcy $pSN]) / 2.0}]
putcell rst_diode RST $xR [expr {$ymid - $rdL / 2.0}] 90
if {[rcy [ipin RST SP]] < $ymid} { error "rst_diode turned the wrong way (SP south)" }
# clkgen 0.3 above amp_a (its p+ tap row 0.3 from amp_a's top n-well: NW.f 0.24)
set yK [expr {$yAt + 0.3}]
putcell clkgen CK 0 $yK
set H [expr {$yK + $kH}]
# clock channel tracks below clkgen: k = 0 (RSTB/CLK, 0.21 under clkgen's bottom M3) ..
proc trk {k} { global yK ; return [expr {$yK - 0.31 - 0.8 * $k}] }
# chop_mod at the east edge under the channel (tracks 0..6)
lassign [subbox chop_mod] - - mW mH
set yM [expr {[trk 6] - 0.55 - $mH}]
putcell chop_mod MOD [expr {$W - $mW}] $yM

# the output chain: demod buses at amp_a's output pins' height
set pAP [ipin AMP OUTP] ; set pAN [ipin AMP OUTN]
set lIP [subpin chop_demod INP] ; set lIN [subpin chop_demod INN]
lassign [subbox chop_demod] - - dW dH
set y0D [expr {round((([rcy $pAP] + [rcy $pAN]) - ([rcy $lIP] + [rcy $lIN])) / 2.0 * 200) / 200.0}]
# string, gap, plate, gap, string, from 3 um east of amp_a
set g1 0.8
set xNc [expr {$E0 + 3.0 + $raw}]
set X0 [expr {$xNc + $raw + $g1 + $cph}]
set xPc [expr {2 * $X0 - $xNc}]
# demod mirrored, its INP pin (the axis of its mirror-symmetric layout) on X0
putcell chop_demod DEM [expr {$X0 - ($dW - [rcx $lIP])}] $y0D h
lassign [ibox DEM] xD - xE yDt
set pIP [ipin DEM INP] ; set pIN [ipin DEM INN]
set pDP [ipin DEM OUTP] ; set pDN [ipin DEM OUTN]

# strings and MIM under the demod
set yAt2 [expr {$y0D - 1.035}]            ;# strings' top (pSD); DN/DP tracks between
set yRc [expr {$yAt2 - $rah}]
set yTt [expr {$yRc + $rhead}] ; set yTb [expr {$yRc - $rhead}]
place $gR RN $xNc $yRc
place $gR RP $xPc $yRc
set yCc [expr {$yTt + 0.25 - $cph}]       ;# plate top level with the OUTN pad
place $gC CF $X0 $yCc

# ---------------------------------------------------------------- LPF strings
# N (west): DN -> n0 top, n0-n1 bottom, n1-n2 top, n2-n3 bottom, n3 top = OUTN
# P (east, mirror): DP -> p3 top, p3-p2 bottom, p2-p1 top, p1-p0 bottom, p0 top = OUTP
# (n0 and p3 the outer bodies, n3 and p0 the inner ones beside the MIM)
proc jumper {x0 a b y} {
    R m1 [expr {[rbx $x0 $a] - 0.23}] [expr {$y - 0.2}] [expr {[rbx $x0 $b] + 0.23}] [expr {$y + 0.2}]
    R m2 [expr {[rbx $x0 $a] - 0.18}] [expr {$y - 0.185}] [expr {[rbx $x0 $b] + 0.18}] [expr {$y + 0.185}]
}
foreach x0 [list $xNc $xPc] {
    jumper $x0 1 2 $yTt
    jumper $x0 0 1 $yTb
    jumper $x0 2 3 $yTb
}
# string ends: M1 + M2 pad on the generator's head (via1 inside)
set xn0 [rbx $xNc 0] ; set xn3 [rbx $xNc 3] ; set xp0 [rbx $xPc 0] ; set xp3 [rbx $xPc 3]
foreach x [list $xn0 $xn3 $xp0 $xp3] {
    R m1 [expr {$x - 0.23}] [expr {$yTt - 0.2}] [expr {$x + 0.23}] [expr {$yTt + 0.2}]
    C m2 $x $yTt 0.5
}
# DN / DP: via3 on the demod's output pads, M4 down over the demod, M3 out under it,
# M3 down into the outer heads
set yh [expr {($yAt2 + $y0D) / 2.0}]
foreach {p xo} [list $pDN $xn0 $pDP $xp3] {
    set x [rcx $p]
    C via3 $x [rcy $p] 0.2 0.4 ; C m4 $x [rcy $p] 0.5
    V m4 $x $yh [rcy $p] 0.3
    v34 $x $yh
    H m3 $yh $x $xo 0.3
    V m3 $xo $yTt $yh 0.3
    C via2 $xo $yTt 0.3 ; C m3 $xo $yTt 0.5
}
plabel DN [expr {$X0 - 6.0}] $yh
plabel DP [expr {$X0 + 6.0}] $yh
# OUTN: n3 head -> stack to M5 -> tab into the bottom plate; OUTP: p0 head -> stack to
# an M5 island -> TopVia1 -> TM1 onto the top plate
stack $xn3 $yTt 2 5
R m5 [expr {$xn3 - 0.25}] [expr {$yTt - 0.25}] [expr {$X0 - $cph + 0.5}] [expr {$yTt + 0.25}]
stack $xp0 $yTt 2 4
C via4 $xp0 $yTt 0.3
C m5 $xp0 $yTt 1.8
C via5 $xp0 $yTt 0.62
R m6 [expr {$X0 + $ctm - 2.0}] [expr {$yTt - 2.5}] [expr {$xp0 + 0.9}] [expr {$yTt + 0.9}]
# both down on M4 over their own last body to the bottom-edge pins
V m4 $xn3 0.25 $yTt 0.5
V m4 $xp0 0.25 $yTt 0.5

# ---------------------------------------------------------------- AP / AN
# straight M3 lines from amp_a's output pins onto the demod's input buses (0.3 wide,
# 0.21 apart: Mn.e wants 0.24 beside lines over 0.39; only the bus width inside the
# demod) up to the buses' pin rectangles
set apy1 [expr {[lindex $pIP 1] - 0.1}] ; set apy2 [lindex $pIP 3]
set any1 [lindex $pIN 1] ; set any2 [expr {[lindex $pIN 3] + 0.1}]
R m3 [expr {$E0 - 0.3}] $apy1 [expr {$xD - 0.3}] $apy2
R m3 [expr {$E0 - 0.3}] $any1 [expr {$xD - 0.3}] $any2
R m3 [expr {$xD - 0.6}] [lindex $pIP 1] [lindex $pIP 2] [lindex $pIP 3]
R m3 [expr {$xD - 0.6}] [lindex $pIN 1] [lindex $pIN 2] [lindex $pIN 3]
set xlab [expr {$E0 + 6.0}]
V m3 $xlab [expr {$apy1 - 0.9}] $apy1 0.3
V m3 $xlab $any2 [expr {$any2 + 0.9}] 0.3
plabel AP $xlab [expr {$apy1 - 0.9}]
plabel AN $xlab [expr {$any2 + 0.9}]

# ---------------------------------------------------------------- VCMA
# amp_a's A2P, A2N and VCM pins (M3, its east edge) tied by one M4 riser
set xv [expr {$E0 + 0.5}]
set yv {}
foreach n {A2P A2N VCM} {
    set p [ipin AMP $n]
    R m3 [expr {$E0 - 0.3}] [lindex $p 1] [expr {$xv + 0.25}] [lindex $p 3]
    C via3 $xv [rcy $p] 0.3 ; C m4 $xv [rcy $p] 0.5
    lappend yv [rcy $p]
}
V m4 $xv [tcl::mathfunc::min {*}$yv] [tcl::mathfunc::max {*}$yv] 0.3
set yvl [expr {([lindex $yv 1] + [lindex $yv 2]) / 2.0}]
v34 $xv $yvl
H m3 $yvl $xv [expr {$xv + 1.1}] 0.3
plabel VCMA [expr {$xv + 1.1}] $yvl

# ---------------------------------------------------------------- reset (west strip)
# SP / SN: M1 from the rst_diode's drain columns out of its ends, stack up to M3 lines
# from the west edge onto amp_a's INP / INN pins
foreach {n pa} [list SP $pSP SN $pSN] {
    set q [ipin RST $n]
    set x [rcx $q] ; set y [rcy $pa]
    R m1 [lindex $q 0] [expr {min([lindex $q 1], $y - 0.25)}] [lindex $q 2] [expr {max([lindex $q 3], $y + 0.25)}]
    stack $x $y 1 3
    R m3 0 [lindex $pa 1] [expr {[lindex $pa 0] + 0.5}] [lindex $pa 3]
}
# VR: M1 from the VR bar west to the edge
set qVR [ipin RST VR]
set yVR [rcy $qVR]
R m1 0 [expr {$yVR - 0.18}] [expr {[lindex $qVR 0] + 0.2}] [expr {$yVR + 0.18}]
# RSTB: M1 off the strap (east, outside the n-wells) to a stack, M4 up the strip to the
# channel track; the M4 runs on past SN as far as past SP (the clock crosses both alike)
set qRB [ipin RST RSTB]
set xrb [expr {$xA - 0.5}] ; set yrb [rcy $qRB]
R m1 [lindex $qRB 0] [expr {$yrb - 0.15}] [expr {$xrb + 0.25}] [expr {$yrb + 0.15}]
stack $xrb $yrb 1 4
set dyx [expr {[rcy $pSP] - $yrb + 0.6}]
V m4 $xrb [expr {$yrb - $dyx}] [trk 0] 0.3
v34 $xrb [trk 0]
set qK [ipin CK RSTB]
H m3 [trk 0] $xrb [rcx $qK] 0.3
v34 [rcx $qK] [trk 0]
R m4 [lindex $qK 0] [trk 0] [lindex $qK 2] [expr {$yK + 0.3}]
set y [expr {($yrb + [trk 0]) / 2.0}]
plabel RSTB $xrb $y
C via3 $xrb $y 0.3

# CLK: clkgen's CLK stub down to the channel, M3 west to the edge
set qK [ipin CK CLK]
R m4 [lindex $qK 0] [trk 0] [lindex $qK 2] [expr {$yK + 0.3}]
v34 [rcx $qK] [trk 0]
H m3 [trk 0] 0.15 [rcx $qK] 0.3

# ---------------------------------------------------------------- clocks
# each clkgen output: its M4 stub extended down to its track (via3), M3 along the track
# D1 D1B D2 D2B: west to their descents beside the demod's east edge, M4 down to their
# straps' height, M3 west onto a stack (M3 -> M1) on the strap run out of the demod
set xs [expr {$xE + 0.7}]
foreach {n k dx} {D1B 3 2.0 D2B 1 2.8 D2 2 3.6 D1 4 4.4} {
    set qK [ipin CK $n] ; set qD [ipin DEM $n]
    set xk [rcx $qK] ; set yt [trk $k] ; set xd [expr {$xE + $dx}] ; set yd [rcy $qD]
    R m4 [lindex $qK 0] $yt [lindex $qK 2] [expr {$yK + 0.3}]
    v34 $xk $yt
    H m3 $yt $xd $xk 0.3
    v34 $xd $yt
    V m4 $xd $yd $yt 0.3
    v34 $xd $yd
    H m3 $yd $xs $xd 0.3
    R m1 [expr {$xE - 0.3}] [lindex $qD 1] $xs [lindex $qD 3]
    stack $xs $yd 1 3
}
plabel D1 [expr {$xE + 3.0}] [rcy [ipin DEM D1]]
# P1B P2B: east along their tracks, M4 down onto chop_mod's top pins (via3, via2)
foreach {n k} {P2B 5 P1B 6} {
    set qK [ipin CK $n] ; set qM [ipin MOD $n]
    set xk [rcx $qK] ; set yt [trk $k] ; set xm [rcx $qM] ; set ym [expr {[lindex $qM 3] - 0.37}]
    R m4 [lindex $qK 0] $yt [lindex $qK 2] [expr {$yK + 0.3}]
    v34 $xk $yt
    H m3 $yt $xk $xm 0.3
    v34 $xm $yt
    V m4 $xm $ym $yt 0.3
    v34 $xm $ym
    C via2 $xm $ym 0.3
}
# P1 P2: straight down west of chop_mod, M3 east under it, M2 up onto its bottom pins
foreach {n dy} {P1 0.6 P2 1.4} {
    set qK [ipin CK $n] ; set qM [ipin MOD $n]
    set xk [rcx $qK] ; set xm [rcx $qM] ; set yb [expr {$yM - $dy}]
    R m4 [lindex $qK 0] $yb [lindex $qK 2] [expr {$yK + 0.3}]
    R m4 [expr {$xk - 0.15}] $yb [expr {$xk + 0.15}] [expr {$yK - 0.2}]
    v34 $xk $yb
    H m3 $yb $xk $xm 0.3
    C m3 $xm $yb 0.5 ; C via2 $xm $yb 0.3
    R m2 [lindex $qM 0] [expr {$yb - 0.25}] [lindex $qM 2] [expr {[lindex $qM 1] + 0.5}]
}
plabel P1 [expr {[rcx [ipin CK P1]] + 6.0}] [expr {$yM - 0.6}]

# ---------------------------------------------------------------- chop_mod outputs
# VM up / VMN down from their pads (via3) on M4, both east to the edge; VL west off its
# line, M4 down west of chop_mod, M3 east under it to the edge; VH at its own east end
set qVM [ipin MOD VM] ; set qVN [ipin MOD VMN] ; set qVL [ipin MOD VL]
set yVM [expr {[lindex $qVL 3] + 0.9}] ; set yVN [expr {[lindex $qVN 1] - 1.8}]
v34 [rcx $qVM] [rcy $qVM] ; V m4 [rcx $qVM] [rcy $qVM] $yVM 0.5 ; H m4 $yVM [rcx $qVM] [expr {$W - 0.25}] 0.5
v34 [rcx $qVN] [rcy $qVN] ; V m4 [rcx $qVN] [rcy $qVN] $yVN 0.5 ; H m4 $yVN [rcx $qVN] [expr {$W - 0.25}] 0.5
set xvl [expr {[lindex $qVL 0] - 1.0}] ; set yvl2 [expr {$yM - 2.2}]
R m3 [expr {$xvl - 0.25}] [lindex $qVL 1] [expr {[lindex $qVL 0] + 0.5}] [lindex $qVL 3]
v34 $xvl [rcy $qVL]
V m4 $xvl $yvl2 [rcy $qVL] 0.3
v34 $xvl $yvl2
H m3 $yvl2 $xvl [expr {$W - 0.15}] 0.3

# ---------------------------------------------------------------- supplies
# VDD: amp_a's VDD pin (its servo's n+ ring, top band) -> M2 strap east just inside
# amp_a's top -> clkgen's east end cap (free of its M2) -> its top VDD rail; drops to
# the demod's VDD pin and chop_mod's VDD pin
set qV [ipin AMP VDD]
set yvd [rcy $qV]
set qKV [ipin CK VDD]
set xkv [expr {$W - 0.38}]
C via1 [rcx $qV] $yvd 0.3
R m2 [rcx $qV] [expr {$yvd - 0.15}] [expr {$xkv + 0.15}] [expr {$yvd + 0.15}]
C via1 $xkv [rcy $qKV] 0.3
V m2 $xkv $yvd [rcy $qKV] 0.3
set qDV [ipin DEM VDD]
set xdv [expr {[lindex $qDV 2] - 0.5}]
C via1 $xdv [rcy $qDV] 0.3
V m2 $xdv [rcy $qDV] $yvd 0.3
set qMV [ipin MOD VDD]
set xmv [rcx $qMV]
C via1 $xmv [rcy $qMV] 0.3
V m2 $xmv [rcy $qMV] $yvd 0.3
# VSS: bottom bus (M1) from amp_a's VSS pin east past the P string; the strings' rings
# tapped down onto it; M2 spine east of the P string from the bus up to clkgen's bottom
# rail (M1 tab under the VDD strap); chop_mod's VSS pin joined on the way (M1)
set qS [ipin AMP VSS]
set xvs [expr {$xPc + $raw + 1.5}]
R m1 [lindex $qS 0] 0 [expr {$xvs + 0.25}] 0.4
R m1 [expr {$xNc - $raw + 0.1}] 0.2 [expr {$xNc - $raw + 0.6}] [expr {$yRc - $rah + 0.3}]
R m1 [expr {$xPc + $raw - 0.6}] 0.2 [expr {$xPc + $raw - 0.1}] [expr {$yRc - $rah + 0.3}]
C via1 $xvs 0.2 0.3
set qKS [ipin CK VSS]
R m1 [expr {$xvs - 0.25}] [expr {$yvd - 1.0}] [expr {$xvs + 0.25}] [expr {$yK + 0.2}]
C via1 $xvs [expr {$yvd - 0.75}] 0.3
V m2 $xvs 0.2 [expr {$yvd - 0.75}] 0.3
set qMS [ipin MOD VSS]
R m1 [expr {$xvs - 0.25}] [lindex $qMS 1] [lindex $qMS 2] [lindex $qMS 3]
C via1 $xvs [rcy $qMS] 0.3
# demod VSS: its VSS pin (rail) down onto an M1 bar over both strings' top ring bands
set qDS [ipin DEM VSS]
R m1 [expr {$xNc - $raw + 0.1}] [expr {$yAt2 - 0.4}] [expr {$xPc + $raw - 0.1}] $yAt2
R m1 [expr {[lindex $qDS 0] + 0.2}] [expr {$yAt2 - 0.2}] [expr {[lindex $qDS 2] - 0.2}] [rcy $qDS]

# ---------------------------------------------------------------- pins
# order = schematic .subckt order (port index follows creation order); each label on
# paint of this cell over the net's metal
set pVDD [list m1 [expr {$W - 1.0}] [lindex $qKV 1] $W [lindex $qKV 3]]
set pVSS [list m1 [expr {$E0 + 0.5}] 0 [expr {$E0 + 2.0}] 0.4]
set pCLK [list m3 0 [expr {[trk 0] - 0.15}] 0.5 [expr {[trk 0] + 0.15}]]
set qVH [ipin MOD VH]
set pVH  [list m3 [expr {$W - 0.5}] [lindex $qVH 1] $W [lindex $qVH 3]]
set pVL  [list m3 [expr {$W - 0.5}] [expr {$yvl2 - 0.15}] $W [expr {$yvl2 + 0.15}]]
set pVR  [list m1 0 [expr {$yVR - 0.18}] 0.5 [expr {$yVR + 0.18}]]
set pVM  [list m4 [expr {$W - 0.5}] [expr {$yVM - 0.25}] $W [expr {$yVM + 0.25}]]
set pVMN [list m4 [expr {$W - 0.5}] [expr {$yVN - 0.25}] $W [expr {$yVN + 0.25}]]
set pSPp [list m3 0 [lindex $pSP 1] 0.5 [lindex $pSP 3]]
set pSNp [list m3 0 [lindex $pSN 1] 0.5 [lindex $pSN 3]]
set pOP  [list m4 [expr {$xp0 - 0.25}] 0 [expr {$xp0 + 0.25}] 1.0]
set pON  [list m4 [expr {$xn3 - 0.25}] 0 [expr {$xn3 + 0.25}] 1.0]
foreach {name p} [list VDD $pVDD VSS $pVSS CLK $pCLK VH $pVH VL $pVL VR $pVR VM $pVM \
                      VMN $pVMN SP $pSPp SN $pSNp OUTP $pOP OUTN $pON] {
    R {*}$p
    pin $name {*}$p
}

# ---------------------------------------------------------------- outputs
finish_cell front_a 0 0 $W $H
