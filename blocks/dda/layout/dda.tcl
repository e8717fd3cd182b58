# dda layout (IHP SG13G2, 3.3 V hv devices): stage 1 = the signed-off dda_in
# cell, placed as is; stage 2 (main pair + aux pairs into pmos cascode loads,
# CMFB, bias, gain resistors) drawn here with the kit's Magic device generators.
# Run (cwd = outdir, which already holds dda_in.mag and its generator cells):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc dda.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR, else the working folder):
#   outdir  where dda.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Floorplan (um, origin = lower-left; extent 0..58.93 x -0.03..53.015 = 3126 um2;
# -0.03 is the pSD of the nmos ring; the core is 2.4 um taller than dda_in and the
# rppd column, which end at 50.61):
#   x 0..5.16     rppd array, 4 x 0.5/48 in one guard ring (R1 R2 R4 R3 left to
#                 right: outputs on the outer top terminals, CS = top jumper of the
#                 middle two, RP/RN = bottom jumpers)
#   x 5.76..33.48 stage-2 core:
#     y 0..35.33  one p+ guard ring (VSS) with a p+ tap band at y 29.23..29.59,
#                 holding six nmos rows, bottom to top:
#                 R1 NB mirror (MT0 as 2 x 4 fingers about MT12 = one MT1 finger | MT2),
#                 R2 NC cascodes (MNC diode, MT0C as 2 x 4 fingers, MT1C 3 fingers, MT2C),
#                 R3 main pair D A B B A D (2-finger units sharing the drain),
#                 R4 MD3, MT1X (MT1's other two fingers), aux2 pair [Y2 Y1 Y1 Y2], MD4,
#                 R5 bias + CMFB: MB2|MB3, MRN, MTC, MTCC, MC1A MC2 MC1B (A B B A),
#                 (tap band)
#                 R6 aux1 pair MD5 [X1 X2] MD6 (L = 5, one finger each about a shared
#                 SX column, mirror-symmetric about x 19.62); the east-west M3 lines
#                 of the former routing channel (CS, PB, VCM pin line, NC) run over it
#     y 35.63..53.015  one nwell with an n+ ring (VDD): row P2 (MPC|MPN, MRP, MPB,
#                 MCP1|MCP2) and row P1, the loads: MLC1 MLB1 MLA1 | MLA2 MLB2 MLC2
#                 (MLA 2 x 10u, reaching 2 um below MLB/MLC), mirror images about
#                 the core centre x 19.62
#   x 34.08..58.93  dda_in (stage 1), unchanged
# Wide M1 (gate straps, rings) keep 0.22 from each other where they run side by
# side for more than 1 um (M1.e; the kit deck only flags wide-to-narrow pairs).
# Routing: M1/M2 inside the generators, M1 gate straps, M2 jumps between rows,
# M3 horizontal buses over the rows, M4 vertical risers (SX from R2 up to R6,
# TX from R4 down to R1), M5 for the long east-west links to dda_in (S1P, S1N, NB)
# and the PC link across the loads.
# Pins: VDD top ring M1, VSS bottom ring M1, INP/INN M3 at the east edge (dda_in's
# input lines), OUTP/OUTN M4 at the top edge (above the resistor terminals),
# A1P A1N A2P A2N VCM M3 at the west edge, NB M4 at the bottom edge (dda_in's NB
# riser continued down). CS is a plain label (see the pins section).
# Depends on dda_in's drawn geometry (dda_in.tcl): OUTP M4 riser x 18.49 (y 13.65..
# 28.65), OUTN M3 riser x 15.93 (y 19.65..28.7), NB M4 riser x 7.97 (from y 10.1),
# VDD M3 line y 31.25 (from x 0.86), INP/INN M3 lines y 22.9/10.9 to its east edge,
# its M5 cap plate (y >= 29.4) and its west-edge rppd ring (VSS, M1).

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell dda {dda_in}


# ---------------------------------------------------------------- stage 1
# dda_in: its drawn extent x 0..24.85, y -0.03..50.58 -> here x 34.08..58.93, y 0..50.61
set xin 34.08 ; set yin 0.03
box values ${xin}um ${yin}um ${xin}um ${yin}um
getcell dda_in child 0 0 parent ${xin}um ${yin}um
identify X1
select clear

# ---------------------------------------------------------------- devices
proc nmos {w l nf t b} {
    return [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf topc $t botc $b viagate 0]
}
proc pmos {w l nf t b} {
    return [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf $nf topc $t botc $b guard 0 viagate 0]
}
set gNB4   [nmos 4 2 4 1 0]   ;# MT0 half (4 fingers), R1
set gNB2   [nmos 4 2 2 1 0]   ;# MT1|MT2 (R1); MT1X, MT1's other two fingers (R4)
set gMNC   [nmos 1 2 1 0 1]   ;# MNC, R2
set gC4    [nmos 4 1 4 0 1]   ;# MT0C half, R2
set gC3    [nmos 4 1 3 0 1]   ;# MT1C (3 fingers), R2
set gC1    [nmos 4 1 1 0 1]   ;# MT2C, R2
set gMA    [nmos 6 1.5 2 1 0] ;# main pair unit A (MA1), gate on top
set gMB    [nmos 6 1.5 2 0 1] ;# main pair unit B (MA2), gate at the bottom
set gMD    [nmos 6 1.5 1 0 1] ;# main pair end dummy
set gAY    [nmos 4 2 4 1 1]   ;# aux2 pair MY1|MY2, one cell (A B B A), R4
set gAD    [nmos 4 2 1 0 1]   ;# aux2 end dummy MD3, MD4, R4
set gX     [nmos 4 5 2 1 0]   ;# aux1 pair MX1|MX2 (one finger each, shared SX column), R6
set gXD    [nmos 4 5 1 1 0]   ;# aux1 end dummy MD5, MD6, R6
set gB2    [nmos 4 2 2 0 1]   ;# MB2|MB3, MTC, R5 (gate at the bottom)
set gB1    [nmos 4 2 1 0 1]   ;# MRN
set gTCC   [nmos 4 1 2 0 1]   ;# MTCC
set gCA    [nmos 4 1 1 1 0]   ;# MC1A, MC1B (gate on top)
set gCB    [nmos 4 1 2 0 1]   ;# MC2 (gate at the bottom)
set gLA    [pmos 10 2 2 1 0]  ;# MLA (2 fingers of 10u, gate PB on top)
set gLB    [pmos 8 2 1 0 1]   ;# MLB (gate PBCM at the bottom)
set gLC    [pmos 8 1 3 1 0]   ;# MLC
set gCP    [pmos 4 2 4 1 0]   ;# MCP1|MCP2
set gPCN   [pmos 2 2 2 1 0]   ;# MPC|MPN
set gPB    [pmos 4 2 1 1 0]   ;# MPB
set gRP    [pmos 3 1 1 1 0]   ;# MRP
set gR     [magic::gencell_makecell sg13g2::rppd w 0.5 l 48 nx 4 res_diff_spacing 0.6 end_spacing 0.6]
load dda

# ---------------------------------------------------------------- resistors
# bbox 0..5.16 x 0.015..50.595; terminals at x = rx - 1.47 + 0.98 i, y = ry -/+ 24.24
set rx 2.58 ; set ry 25.305
place $gR XR $rx $ry
proc rtx {i} { return [rppd_x $::rx 4 $i] }
set rtop [expr {$ry + 24.24}]
set rbot [expr {$ry - 24.24}]
# body 0 = R1 (OUTP..RP), 1 = R2 (RP..CS), 2 = R4 (CS..RN), 3 = R3 (RN..OUTN)
# jumpers M1+M2 over the terminal pads (M1 0.2 beyond the pad centre for CntB.h1)
foreach {a b y} [list 0 1 $rbot 2 3 $rbot 1 2 $rtop 0 0 $rtop 3 3 $rtop] {
    R m1 [expr {[rtx $a] - 0.23}] [expr {$y - 0.2}] [expr {[rtx $b] + 0.23}] [expr {$y + 0.2}]
    R m2 [expr {[rtx $a] - 0.18}] [expr {$y - 0.185}] [expr {[rtx $b] + 0.18}] [expr {$y + 0.185}]
}

# ---------------------------------------------------------------- nmos
set XL 5.76 ; set XR 33.48
set cx 19.62
set Yb5 29.59 ; set Ynt 35.33
# OUTN / OUTP M4 risers (R3 up to the loads)
set xon 18.54 ; set xop 20.7
ring $XL 0.0 $XR $Ynt psd psc
# p+ tap band across the ring between R5 and R6 (VSS; R5's source columns end in it)
R psd $XL [expr {$Yb5 - 0.36}] $XR $Yb5
R m1  $XL [expr {$Yb5 - 0.36}] $XR $Yb5
R psc [expr {$XL + 0.08}] [expr {$Yb5 - 0.28}] [expr {$XR - 0.08}] [expr {$Yb5 - 0.08}]
# tie to the rppd ring (west) and to dda_in's rppd ring (east), M1 only
R m1 4.9 2.0 [expr {$XL + 0.2}] 3.0
R m1 [expr {$XR - 0.2}] 2.0 [expr {$xin + 0.3}] 3.0

# --- R1: NB mirror, gates on top, sources down into the ring
set oy1 3.005
set xa [expr {$cx - 7.74}] ; set xb [expr {$cx + 7.74}]
place $gNB4 MT0A $xa $oy1
place $gNB2 MT12 $cx $oy1
place $gNB4 MT0B $xb $oy1
# NB strap over all top pads
set nb1y1 5.025 ; set nb1y2 5.445
R m1 [expr {$xa - 4.45}] $nb1y1 [expr {$xb + 4.45}] $nb1y2
# VSS columns (MT0 even columns, MT12 middle) down into the ring
foreach x [list [col $xa 4 2 0] [col $xa 4 2 2] [col $xa 4 2 4] $cx \
                [col $xb 4 2 0] [col $xb 4 2 2] [col $xb 4 2 4]] {
    R m1 [expr {$x - 0.15}] 0.1 [expr {$x + 0.15}] 1.0
}

# --- R2: NC cascodes, gates at the bottom (NC strap below the row)
set oy2 8.145
set xmnc 8.01 ; set xca 12.56 ; set xcb [expr {2 * $cx - $xca}]
set xt1c 17.93 ; set xt2c 21.31
place $gMNC MNC $xmnc 6.645
place $gC4 MT0CA $xca $oy2
place $gC3 MT1C  $xt1c $oy2
place $gC1 MT2C  $xt2c $oy2
place $gC4 MT0CB $xcb $oy2
set ncy1 5.665 ; set ncy2 6.125
R m1 7.0 $ncy1 [expr {$xcb + 2.55}] $ncy2
# MNC: diode (right column down into the NC strap), source (left column) to the ring side
R m1 [expr {$xmnc + 1.04}] 6.0 [expr {$xmnc + 1.34}] 6.4
R m1 [expr {$XL + 0.2}] 6.45 [expr {$xmnc - 1.04}] 7.1
# T0: R1 drain columns -> R2 source columns, M2 jumps (doglegs) across the strap channel
foreach {x1 x2} [list [col $xa 4 2 1] [col $xca 4 1 0] [col $xa 4 2 3] [col $xca 4 1 4] \
                      [col $xb 4 2 1] [col $xcb 4 1 0] [col $xb 4 2 3] [col $xcb 4 1 4]] {
    R m2 [expr {$x1 - 0.1}] 4.8 [expr {$x1 + 0.1}] 5.65
    R m2 [expr {min($x1,$x2) - 0.1}] 5.45 [expr {max($x1,$x2) + 0.1}] 5.65
    R m2 [expr {$x2 - 0.1}] 5.45 [expr {$x2 + 0.1}] 6.35
}
# TX, TY: straight M2 jumps (MT12 TX column = MT1C column 1, TY = MT2C column 1);
# MT1C columns: SX TX SX TX, its column 3 joins TX by an M2 bar under the strap channel
foreach x [list [col $cx 2 2 0] [col $cx 2 2 2]] {
    R m2 [expr {$x - 0.1}] 4.8 [expr {$x + 0.1}] 6.35
}
set xtx1 [col $xt1c 3 1 1] ; set xtx3 [col $xt1c 3 1 3]
R m2 [expr {$xtx3 - 0.1}] 5.45 [expr {$xtx3 + 0.1}] 6.35
R m2 [expr {$xtx1 - 0.1}] 5.45 [expr {$xtx3 + 0.1}] 5.65
# R2 buses: T0 (y 7.0), S0 (y 8.25); SX/SY pads at y 9.5
set yT0 7.0 ; set yS0b 8.25 ; set ySXb 9.5
H m3 $yT0 [col $xca 4 1 0] [col $xcb 4 1 4]
foreach k {0 2 4} { v2 [col $xca 4 1 $k] $yT0 ; v2 [col $xcb 4 1 $k] $yT0 }
H m3 $yS0b [col $xca 4 1 1] [col $xcb 4 1 3]
foreach k {1 3} { v2 [col $xca 4 1 $k] $yS0b ; v2 [col $xcb 4 1 $k] $yS0b }
# SX: MT1C drains (columns 0, 2) -> M3 -> M4 riser at cx up to R6 ; SY: MT2C drain -> east -> 24.04
set xsx $cx ; set xsy 24.04
set dsy [col $xt2c 1 1 0]
v2 [col $xt1c 3 1 0] $ySXb ; v2 [col $xt1c 3 1 2] $ySXb
H m3 $ySXb [col $xt1c 3 1 0] $xsx ; v3 $xsx $ySXb
v2 $dsy $ySXb ; H m3 $ySXb $dsy $xsy ; v3 $xsy $ySXb

# --- R3: main pair D A B B A D (A = MA1: gate S1P on top, drain OUTN; B = MA2)
set oy3 14.0
set xD1 9.66 ; set xA1 13.08 ; set xB1 17.44 ; set xB2 21.80 ; set xA2 26.16 ; set xD2 29.58
place $gMD MD1 $xD1 $oy3
place $gMA MA1A $xA1 $oy3
place $gMB MA2A $xB1 $oy3
place $gMB MA2B $xB2 $oy3
place $gMA MA1B $xA2 $oy3
place $gMD MD2 $xD2 $oy3
# S1N strap under the B pads (pads at 10.795..10.955), S1P strap over the A pads
set s1ny1 10.35 ; set s1ny2 10.795
set s1py1 17.205 ; set s1py2 17.61
R m1 [expr {$xB1 - 1.67}] $s1ny1 [expr {$xB2 + 1.67}] $s1ny2
R m1 [expr {$xA1 - 1.67}] $s1py1 [expr {$xD2 + 1.0}] $s1py2
# dummies: pad + both column ends shorted, tied to the ring sides
foreach c [list $xD1 $xD2] {
    R m1 [expr {$c - 1.09}] 10.795 [expr {$c + 1.09}] 11.35
}
R m1 [expr {$XL + 0.2}] 10.795 [expr {$xD1 - 0.94}] 11.35
R m1 [expr {$xD2 + 0.94}] 10.795 [expr {$XR - 0.2}] 11.35
# buses: OUTP (B drains) y 12.0, S0 y 14.0, OUTN (A drains) y 16.0
set yOP3 12.0 ; set yS03 14.0 ; set yON3 16.0
H m3 $yOP3 $xB1 $xB2
H m3 $yS03 [expr {$xA1 - 1.88}] [expr {$xA2 + 1.88}]
H m3 $yON3 $xA1 $xA2
foreach c [list $xA1 $xB1 $xB2 $xA2] {
    v2 [expr {$c - 1.88}] $yS03 ; v2 [expr {$c + 1.88}] $yS03
}
v2 $xA1 $yON3 ; v2 $xA2 $yON3 ; v2 $xB1 $yOP3 ; v2 $xB2 $yOP3
# S0: R2 bus -> R3 bus, two M4 risers
foreach x {12.4 26.8} { v3 $x $yS0b ; V m4 $x $yS0b $yS03 ; v3 $x $yS03 }

# --- R4: aux2 pair (one A B B A cell) with end dummies; MT1X (two of MT1's three
#     fingers) in the west part, between MD3 and the pair
set oy4 20.575
set xD3 8.01 ; set xm1 12.18 ; set xY 24.68 ; set xD4 31.23
place $gAD MD3 $xD3 20.48
place $gNB2 MT1X $xm1 [expr {$oy4 + 0.095}]
place $gAY MY12 $xY $oy4
place $gAD MD4 $xD4 20.48
# Y cell: fingers 0,3 = MY2 (A2N, top), 1,2 = MY1 (A2P, bottom); columns OUTP SY OUTN SY OUTP
set ab4y1 17.83 ; set ab4y2 18.275
R m1 [expr {[fin $xY 4 2 1] - 0.98}] $ab4y1 [expr {[fin $xY 4 2 2] + 0.98}] $ab4y2
# top: raised strap (0.22 above the other pads, M1.e) with tabs down to fingers 0 and 3 only
set at4y1 23.095 ; set at4y2 23.465
foreach k {0 3} { R m1 [expr {[fin $xY 4 2 $k] - 0.3}] 22.715 [expr {[fin $xY 4 2 $k] + 0.3}] $at4y2 }
R m1 [expr {[fin $xY 4 2 0] - 0.3}] $at4y1 [expr {[fin $xY 4 2 3] + 0.3}] $at4y2
# dummies tied to the ring sides at their bottom pads
foreach c [list $xD3 $xD4] {
    R m1 [expr {$c - 1.34}] 18.275 [expr {$c + 1.34}] 18.825
}
R m1 [expr {$XL + 0.2}] 18.275 [expr {$xD3 - 1.19}] 18.825
R m1 [expr {$xD4 + 1.19}] 18.275 [expr {$XR - 0.2}] 18.825
# MT1X: columns VSS TX VSS; gates NB on top, tabs up into R5's NB strap (b5y1);
# west VSS column joined to MD3's tie, east one to it by an M3 bar (y 21.825)
R m1 [expr {$xD3 + 1.34}] 18.275 [expr {[col $xm1 2 2 0] + 0.15}] 18.825
foreach k {0 1} { R m1 [expr {[fin $xm1 2 2 $k] - 0.3}] 22.715 [expr {[fin $xm1 2 2 $k] + 0.3}] 23.685 }
# buses: OUTP y 19.325, SY (and TX) y 20.575, OUTN (and MT1X's VSS bar) y 21.825
set yOP4 19.325 ; set yS4 20.575 ; set yON4 21.825
H m3 $yON4 $xon [col $xY 4 2 2]
H m3 $yOP4 [col $xY 4 2 0] [col $xY 4 2 4]
H m3 $yS4 [col $xY 4 2 1] [col $xY 4 2 3]
foreach k {0 4} { v2 [col $xY 4 2 $k] $yOP4 }
v2 [col $xY 4 2 2] $yON4
foreach k {1 3} { v2 [col $xY 4 2 $k] $yS4 }
H m3 $yON4 [col $xm1 2 2 0] [col $xm1 2 2 2]
v2 [col $xm1 2 2 0] $yON4 ; v2 [col $xm1 2 2 2] $yON4
# SY riser from R2
V m4 $xsy $ySXb $yS4 ; v3 $xsy $yS4
# TX: MT1X drain column -> M3 east -> M4 riser x 17.24 down to MT12's TX column in R1
set xtx [col $cx 2 2 0] ; set ytx1 3.0
v2 $xm1 $yS4 ; H m3 $yS4 $xm1 $xtx ; v3 $xtx $yS4
v2 $xtx $ytx1 ; v3 $xtx $ytx1
V m4 $xtx $ytx1 $yS4

# --- R5: MB2|MB3, MRN, MTC, MTCC, MC1A MC2 MC1B
set oy5 26.335 ; set oy5t 26.525
set xB23 9.20 ; set xRN 13.37 ; set xTC 17.54 ; set xTCC 21.90
set xC1A 24.57 ; set xC2 27.24 ; set xC1B 29.91
place $gB2 MB23 $xB23 $oy5
place $gB1 MRN  $xRN  $oy5
place $gB2 MTC  $xTC  $oy5
place $gTCC MTCC $xTCC $oy5
place $gCA MC1A $xC1A $oy5t
place $gCB MC2  $xC2  $oy5
place $gCA MC1B $xC1B $oy5t
# bottom straps (touching the pad bottoms at 24.13): NB, NC, VCM
set b5y1 23.685 ; set b5y2 24.13
R m1 [expr {[fin $xB23 2 2 0] - 0.98}] $b5y1 [expr {[fin $xTC 2 2 1] + 0.98}] $b5y2
R m1 [expr {[fin $xTCC 2 1 0] - 0.48}] $b5y1 [expr {[fin $xTCC 2 1 1] + 0.48}] $b5y2
R m1 [expr {[fin $xC2 2 1 0] - 0.48}] $b5y1 [expr {[fin $xC2 2 1 1] + 0.48}] $b5y2
# CS strap over the MC1A/MC1B top pads (28.57..28.73), passing over MC2
set csy1 28.545 ; set csy2 29.005
R m1 [expr {$xC1A - 0.48}] $csy1 [expr {$xC1B + 0.48}] $csy2
# VSS columns up into the tap band (MB23 middle, MRN left, MTC outer)
foreach x [list $xB23 [col $xRN 1 2 0] [col $xTC 2 2 0] [col $xTC 2 2 2]] {
    R m1 [expr {$x - 0.15}] 28.3 [expr {$x + 0.15}] [expr {$Yb5 - 0.1}]
}
# SC: MC1A inner column + MC2 outer columns + MC1B inner column (adjacent pairs bridged)
foreach {a b} [list [col $xC1A 1 1 1] [col $xC2 2 1 0] [col $xC2 2 1 2] [col $xC1B 1 1 0]] {
    R m1 [expr {$a - 0.15}] 24.6 [expr {$b + 0.15}] 28.3
}
# buses: TC y 25.1, SC y 26.43, CP1 y 27.76
set L1 25.1 ; set L2 26.43 ; set L3 27.76
H m3 $L1 $xTC [col $xTCC 2 1 2]
foreach x [list $xTC [col $xTCC 2 1 0] [col $xTCC 2 1 2]] { v2 $x $L1 }
H m3 $L2 $xTCC [col $xC2 2 1 2]
foreach x [list $xTCC [col $xC1A 1 1 1] [col $xC2 2 1 2]] { v2 $x $L2 }
H m3 $L3 [col $xC1A 1 1 0] [col $xC1B 1 1 1]
foreach x [list [col $xC1A 1 1 0] [col $xC1B 1 1 1]] { v2 $x $L3 }

# --- R6: aux1 pair D5 [X1 X2] D6 above the tap band, one 2-finger cell (columns
#     OUTN SX OUTP) between 1-finger end dummies, mirror-symmetric about cx; all
#     gates on top: X1 (A1P) and X2 (A1N) each a strap over its own pad
set oy6 32.235
set xD5 [expr {$cx - 8.67}] ; set xD6 [expr {$cx + 8.67}]
place $gXD MD5  $xD5 $oy6
place $gX  MX12 $cx  $oy6
place $gXD MD6  $xD6 $oy6
set x6y1 [expr {$oy6 + 2.045}] ; set x6y2 [expr {$x6y1 + 0.46}]
set y6g [expr {($x6y1 + $x6y2) / 2}]
R m1 [expr {$cx - 5.17}] $x6y1 [expr {$cx - 0.21}] $x6y2
R m1 [expr {$cx + 0.21}] $x6y1 [expr {$cx + 5.17}] $x6y2
# dummies: pad and both column tops shorted by one M1 block up into the ring's top band
foreach c [list $xD5 $xD6] {
    R m1 [expr {$c - 2.84}] [expr {$oy6 + 1.665}] [expr {$c + 2.84}] [expr {$Ynt - 0.2}]
}
# S/D taps on one M3 track (y 32.5): OUTN -> xon, SX <- riser at cx, OUTP -> xop
set y6s 32.5
set xc0 [col $cx 2 5 0] ; set xc2 [col $cx 2 5 2]
v2 $xc0 $y6s ; H m3 $y6s $xc0 $xon
v2 $cx $y6s ; v3 $cx $y6s
v2 $xc2 $y6s ; H m3 $y6s $xop $xc2
V m4 $xsx $ySXb $y6s

# ---------------------------------------------------------------- pmos
# nwell 0.3 above the nmos ring (NW.f 0.24); P2 y's are offsets from YP1, P1 y's
# offsets from yL, the activ bottom of the 8u loads (MLA's 10u fingers reach 2 lower)
set YP1 [expr {$Ynt + 0.3}]
set yL  [expr {$YP1 + 7.95}]
set YPT [expr {$yL + 9.435}]
R nwell 5.45 $YP1 33.79 $YPT
ring $XL [expr {$YP1 + 0.31}] $XR [expr {$YPT - 0.31}] nsd nsc

# --- P2 (gates on top, strap p2y1..p2y2; sources down into the ring)
set oyP2 [expr {$YP1 + 3.315}]
set xPCN 9.20 ; set xRP 12.87 ; set xPB 15.35 ; set xCP 24.26
place $gPCN MPCN $xPCN [expr {$oyP2 + 1.0}]
place $gRP  MRP  $xRP  [expr {$oyP2 + 0.5}]
place $gPB  MPB  $xPB  $oyP2
place $gCP  MCPP $xCP  $oyP2
set p2y1 [expr {$oyP2 + 2.02}] ; set p2y2 [expr {$p2y1 + 0.46}]
set yP2s [expr {($p2y1 + $p2y2) / 2}]
set p2ta [expr {$p2y1 - 0.26}] ; set p2tb [expr {$p2y1 + 0.24}]
# PC strap (MPC diode + MPN gate), diode tab on the left column
R m1 6.67 $p2y1 [expr {[fin $xPCN 2 2 1] + 0.98}] $p2y2
R m1 6.67 $p2ta 6.97 $p2tb
# VCM strap (MRP diode)
R m1 [expr {$xRP - 0.84}] $p2y1 [expr {$xRP + 0.48}] $p2y2
R m1 [expr {$xRP - 0.84}] $p2ta [expr {$xRP - 0.54}] $p2tb
# PB strap (MPB diode)
R m1 [expr {$xPB - 1.34}] $p2y1 [expr {$xPB + 0.98}] $p2y2
R m1 [expr {$xPB - 1.34}] $p2ta [expr {$xPB - 1.04}] $p2tb
# MCP: CP1 strap (fingers 0,1) with diode tab on column 1; PBCM strap (fingers 2,3), column 3
R m1 [expr {[fin $xCP 4 2 0] - 0.98}] $p2y1 [expr {[fin $xCP 4 2 1] + 0.98}] $p2y2
R m1 [expr {[fin $xCP 4 2 2] - 0.98}] $p2y1 [expr {[fin $xCP 4 2 3] + 0.98}] $p2y2
foreach k {1 3} { set x [col $xCP 4 2 $k] ; R m1 [expr {$x - 0.15}] $p2ta [expr {$x + 0.15}] $p2tb }
# VDD columns down into the ring
foreach x [list $xPCN [col $xRP 1 1 1] [col $xPB 1 2 1] [col $xCP 4 2 0] [col $xCP 4 2 2] [col $xCP 4 2 4]] {
    R m1 [expr {$x - 0.15}] [expr {$YP1 + 0.575}] [expr {$x + 0.15}] [expr {$oyP2 + 0.06}]
}

# --- P1: loads, mirror images about cx, from the centre out: MLA (2 x 10u, PB on
#     top; columns VDD D VDD), MLB (8u, PBCM at the bottom; columns VDD D), MLC (PC gates)
set xLA1 [expr {$cx - 2.68}] ; set xLA2 [expr {$cx + 2.68}]
set xLB1 [expr {$cx - 6.85}] ; set xLB2 [expr {$cx + 6.85}]
set xLC1 [expr {$cx - 10.71}] ; set xLC2 [expr {$cx + 10.71}]
place $gLC MLC1 $xLC1 [expr {$yL + 4.095}] h
place $gLB MLB1 $xLB1 [expr {$yL + 3.905}]
place $gLA MLA1 $xLA1 [expr {$yL + 3.095}]
place $gLA MLA2 $xLA2 [expr {$yL + 3.095}]
place $gLB MLB2 $xLB2 [expr {$yL + 3.905}]
place $gLC MLC2 $xLC2 [expr {$yL + 4.095}]
# paint in the right half and its mirror image: s = 1 (right), -1 (left)
proc M {layer s x1 y1 x2 y2} {
    set a [expr {$::cx + $s * ($x1 - $::cx)}] ; set b [expr {$::cx + $s * ($x2 - $::cx)}]
    R $layer [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
}
set p1t1 [expr {$yL + 8.115}] ; set p1t2 [expr {$yL + 8.545}]
set p1b1 [expr {$yL - 0.575}] ; set p1b2 [expr {$yL - 0.115}]
set yP1s [expr {$yL + 8.345}]
foreach s {1 -1} {
    # PB strap over the MLA top pads, one strap across both halves
    M m1 $s $cx $p1t1 [expr {[fin $xLA2 2 2 1] + 0.98}] $p1t2
    # PBCM strap under the MLB bottom pad
    M m1 $s [expr {$xLB2 - 0.98}] $p1b1 [expr {$xLB2 + 0.98}] $p1b2
    # PC strap over the MLC top pads
    M m1 $s [expr {[fin $xLC2 3 1 0] - 0.48}] $p1t1 [expr {[fin $xLC2 3 1 2] + 0.48}] $p1t2
    # D bridge: MLB column 1 <-> MLC column 0 (0.6 apart)
    M m1 $s [expr {[col $xLB2 1 2 1] - 0.15}] [expr {$yL + 0.125}] [expr {[col $xLC2 3 1 0] + 0.15}] [expr {$yL + 7.825}]
    # VDD: MLA columns 0 and 2, MLB column 0, M2 up over the strap to via1 on the ring
    foreach x [list [col $xLA2 2 2 0] [col $xLA2 2 2 2] [col $xLB2 1 2 0]] {
        M m2 $s [expr {$x - 0.1}] [expr {$yL + 7.825}] [expr {$x + 0.1}] [expr {$yL + 9.095}]
        M via1 $s [expr {$x - 0.15}] [expr {$yL + 8.795}] [expr {$x + 0.15}] [expr {$yL + 9.095}]
        M m2 $s [expr {$x - 0.15}] [expr {$yL + 8.795}] [expr {$x + 0.15}] [expr {$yL + 9.095}]
    }
}
# left PC strap reaches west to the PC riser at 6.82
R m1 6.57 $p1t1 [expr {[fin $xLC1 3 1 2 -1] - 0.48}] $p1t2
# buses: D1/D2, OUTN/OUTP local, OUTN/OUTP links to the resistor terminals
set yD [expr {$yL + 0.825}] ; set yOL [expr {$yL + 2.125}]
set yONL [expr {$yL + 3.425}] ; set yOPL [expr {$yL + 4.725}]
foreach s {1 -1} {
    set d1 [col $xLA2 2 2 1] ; set d2 [col $xLC2 3 1 2]
    H m3 $yD [expr {$cx + $s * ($d1 - $cx)}] [expr {$cx + $s * ($d2 - $cx)}]
    foreach x [list $d1 [col $xLC2 3 1 0] $d2] { v2 [expr {$cx + $s * ($x - $cx)}] $yD }
}
H m3 $yOL $xon [col $xLC1 3 1 3 -1]
v2 [col $xLC1 3 1 1 -1] $yOL ; v2 [col $xLC1 3 1 3 -1] $yOL
H m3 $yOL $xop [col $xLC2 3 1 3]
v2 [col $xLC2 3 1 1] $yOL ; v2 [col $xLC2 3 1 3] $yOL

# ---------------------------------------------------------------- risers and links
# east-west M3 lines over R6 (below its S/D track y6s): CS y 29.45, PB 30.2,
# VCM 30.95 (pin line), NC 31.7; the A1N/A1P lines run above y6s
set T5 29.45 ; set T1 30.2 ; set T3 30.95 ; set T4 31.7
# NB: R1 strap -> M4 riser x 8.3 -> R5 NB strap; M5 from dda_in's NB M4 (x 42.05)
set xnb 8.3 ; set ynb5 12.6
sstack $xnb [expr {($nb1y1 + $nb1y2) / 2}] 4
sstack $xnb [expr {($b5y1 + $b5y2) / 2}] 4
V m4 $xnb [expr {($nb1y1 + $nb1y2) / 2}] [expr {($b5y1 + $b5y2) / 2}]
set xnbin [expr {$xin + 7.97}]
v4 $xnb $ynb5 ; v4 $xnbin $ynb5
H m5 $ynb5 $xnb $xnbin
# NB pin: dda_in's NB M4 continued down to the bottom edge
R m4 [expr {$xnbin - 0.25}] 0.0 [expr {$xnbin + 0.25}] [expr {$yin + 10.355}]

# NC: R2 strap -> M4 x 22.8 -> R5 MTCC strap -> line T4 -> west -> MPN drain (x 11.58)
set xnc 22.8
sstack $xnc [expr {($ncy1 + $ncy2) / 2}] 4
sstack $xnc [expr {($b5y1 + $b5y2) / 2}] 4
V m4 $xnc [expr {($ncy1 + $ncy2) / 2}] $T4
v3 $xnc $T4
set xmpn [col $xPCN 2 2 2]
H m3 $T4 $xnc $xmpn
v3 $xmpn $T4
set ympn [expr {$oyP2 + 0.905}]
V m4 $xmpn $T4 $ympn
v2 $xmpn $ympn ; v3 $xmpn $ympn

# S1N: dda_in OUTN M3 riser (x 50.01) -> M5 y 20.5 -> M4 x 16.3 down -> S1N strap
set xs1n 16.3 ; set ys1n 20.5
set xs1nin [expr {$xin + 15.93}]
sstack $xs1n [expr {($s1ny1 + $s1ny2) / 2}] 4
V m4 $xs1n [expr {($s1ny1 + $s1ny2) / 2}] $ys1n
v4 $xs1n $ys1n
v3 $xs1nin $ys1n ; v4 $xs1nin $ys1n
H m5 $ys1n $xs1n $xs1nin
# S1P: S1P strap (east end, over MD2) stack to M5 y 17.4275 -> dda_in OUTP M4 riser (x 52.57)
set xs1p $xD2 ; set ys1p [expr {($s1py1 + $s1py2) / 2}]
set xs1pin [expr {$xin + 18.49}]
sstack $xs1p $ys1p 5
v4 $xs1pin $ys1p
H m5 $ys1p $xs1p $xs1pin

# OUTN riser x 18.54: R3 bus -> R4 bus -> R6 tap -> P1 local bus -> P1 link bus
v3 $xon $yON3 ; v3 $xon $yON4 ; v3 $xon $y6s ; v3 $xon $yOL ; v3 $xon $yONL
V m4 $xon $yON3 $yONL
# OUTP riser x 20.7: R3 bus -> R4 bus -> R6 tap -> P1 local bus -> P1 link bus
v3 $xop $yOP3 ; v3 $xop $yOP4 ; v3 $xop $y6s ; v3 $xop $yOL ; v3 $xop $yOPL
V m4 $xop $yOP3 $yOPL
# links to the resistor top terminals, which carry the output pins up to the top edge
set xr0 [rtx 0] ; set xr3 [rtx 3]
H m3 $yONL $xr3 $xon
H m3 $yOPL $xr0 $xop
foreach x [list $xr0 $xr3] { C m2 $x $rtop 0.5 ; C via2 $x $rtop 0.3 ; C m3 $x $rtop 0.5 ; v3 $x $rtop }
v3 $xr3 $yONL ; R m4 [expr {$xr3 - 0.25}] [expr {min($yONL, $rtop) - 0.25}] [expr {$xr3 + 0.25}] $YPT
v3 $xr0 $yOPL ; R m4 [expr {$xr0 - 0.25}] [expr {min($yOPL, $rtop) - 0.25}] [expr {$xr0 + 0.25}] $YPT

# CS: top jumper of R2|R4 -> M4 x 2.58 down to line T5 -> M3 east -> M4 x 28.3 -> CS strap
set xcs [expr {([rtx 1] + [rtx 2]) / 2}] ; set xcs5 28.3
C via2 $xcs $rtop 0.3 ; C m3 $xcs $rtop 0.5 ; v3 $xcs $rtop
V m4 $xcs $T5 $rtop
v3 $xcs $T5 ; H m3 $T5 $xcs $xcs5 ; v3 $xcs5 $T5
sstack $xcs5 [expr {($csy1 + $csy2) / 2}] 4
V m4 $xcs5 [expr {($csy1 + $csy2) / 2}] $T5

# PC: MB2 drain (MB23 column 0) -> M4 x 6.82 -> MPCN strap -> MLC1 strap -> M5 -> MLC2 strap
set xpc [col $xB23 2 2 0]
v2 $xpc $L1 ; v3 $xpc $L1
sstack $xpc $yP2s 4
sstack $xpc $yP1s 5
V m4 $xpc $L1 $yP1s
set xpc2 [expr {[fin $xLC2 3 1 1] + 0.3}]
sstack $xpc2 $yP1s 5
H m5 $yP1s $xpc $xpc2

# PB: MB3 drain (MB23 column 2) -> M4 up to line T1 -> M3 east -> M4 x 15.6 -> MPB strap -> PB strap
set xpbr [col $xB23 2 2 2] ; set xpb 15.6
v2 $xpbr $L1 ; v3 $xpbr $L1
V m4 $xpbr $L1 $T1 ; v3 $xpbr $T1
H m3 $T1 $xpbr $xpb ; v3 $xpb $T1
sstack $xpb $yP2s 4
sstack $xpb $yP1s 4
V m4 $xpb $T1 $yP1s

# VCM: MRN drain (column 1) -> M3 west -> M4 x 12.87 -> pin line T3 -> MRP strap;
#      MC2 gate strap -> M4 x 26.3 -> pin line
set xvr [col $xRN 1 2 1] ; set xvcm 12.87 ; set xvc2 26.3
v2 $xvr $L2 ; H m3 $L2 $xvr $xvcm ; v3 $xvcm $L2
V m4 $xvcm $L2 $yP2s
sstack $xvcm $yP2s 4
v3 $xvcm $T3
sstack $xvc2 [expr {($b5y1 + $b5y2) / 2}] 4
V m4 $xvc2 [expr {($b5y1 + $b5y2) / 2}] $T3
v3 $xvc2 $T3
R m3 0.0 [expr {$T3 - 0.25}] [expr {$xvc2 + 0.25}] [expr {$T3 + 0.25}]

# CP1: R5 CP1 bus -> M4 x 23.88 -> MCP CP1 strap
set xcp1 [col $xC1A 1 1 0]
v3 $xcp1 $L3
V m4 $xcp1 $L3 $yP2s
sstack $xcp1 $yP2s 4

# PBCM: MC2 drain -> M4 x 27.24 -> MCP PBCM strap (= MCP2 diode);
#       MLB2 strap joined to it by an M1 patch, MLB1 by an M3 link
set xpbcm $xC2
v2 $xpbcm $L1 ; v3 $xpbcm $L1
V m4 $xpbcm $L1 $yP2s
sstack $xpbcm $yP2s 4
set ypbcm [expr {($p1b1 + $p1b2) / 2}]
sstack $xLB1 $ypbcm 3
sstack $xLB2 $ypbcm 3
H m3 $ypbcm $xLB1 $xLB2 0.3
R m1 [expr {$xLB2 - 0.98}] $p2y2 [expr {$xLB2 + 0.98}] $p1b1

# VDD: dda_in's VDD M3 (y 31.28) west to an M4 riser on the pmos ring corner
set xvdd 33.3 ; set yvdd [expr {$yin + 31.25}]
H m3 $yvdd $xvdd [expr {$xin + 1.1}]
v3 $xvdd $yvdd
V m4 $xvdd $yvdd [expr {$YP1 + 0.49}]
stack $xvdd [expr {$YP1 + 0.49}] 1 4

# ---------------------------------------------------------------- pins
# order = schematic .subckt order (port index follows creation order)
pin VDD  m1 18.0 [expr {$YPT - 0.67}] 21.0 [expr {$YPT - 0.31}]
pin VSS  m1 18.0 0.0 21.0 0.36
# INP/INN: dda_in's own M3 input lines at its east edge, overlaid with M3 here so
# that the labels sit on paint of this cell (Magic ties a label to its own cell's paint)
foreach y {22.9 10.9} {
    R m3 [expr {$xin + 23.82}] [expr {$yin + $y - 0.25}] [expr {$xin + 24.82}] [expr {$yin + $y + 0.25}]
}
pin INP  m3 [expr {$xin + 23.82}] [expr {$yin + 22.65}] [expr {$xin + 24.82}] [expr {$yin + 23.15}]
pin INN  m3 [expr {$xin + 23.82}] [expr {$yin + 10.65}] [expr {$xin + 24.82}] [expr {$yin + 11.15}]
pin OUTP m4 [expr {$xr0 - 0.25}] [expr {$YPT - 0.5}] [expr {$xr0 + 0.25}] $YPT
pin OUTN m4 [expr {$xr3 - 0.25}] [expr {$YPT - 0.5}] [expr {$xr3 + 0.25}] $YPT
# aux inputs: strap stacks -> M3 west to the edge (0.3 wide lines); A1P straight
# from the X1 strap, A1N from the X2 strap down to its own line over R6
set xa1p [fin $cx 2 5 0] ; set ya1p $y6g ; set xa2n 26.0 ; set ya2n 22.5
set xa1n [fin $cx 2 5 1] ; set ya1n 33.5 ; set xa2p 25.0 ; set ya2p 17.0
sstack $xa1p $y6g 3
R m3 0.0 [expr {$ya1p - 0.15}] $xa1p [expr {$ya1p + 0.15}]
sstack $xa1n $y6g 3
V m3 $xa1n $ya1n $y6g 0.3
R m3 0.0 [expr {$ya1n - 0.15}] $xa1n [expr {$ya1n + 0.15}]
sstack $xa2n [expr {($at4y1 + $at4y2) / 2}] 3
V m3 $xa2n $ya2n [expr {($at4y1 + $at4y2) / 2}] 0.3
R m3 0.0 [expr {$ya2n - 0.15}] $xa2n [expr {$ya2n + 0.15}]
sstack $xa2p [expr {($ab4y1 + $ab4y2) / 2}] 3
V m3 $xa2p $ya2p [expr {($ab4y1 + $ab4y2) / 2}] 0.3
R m3 0.0 [expr {$ya2p - 0.15}] $xa2p [expr {$ya2p + 0.15}]
pin A1P  m3 0.0 [expr {$ya1p - 0.15}] 1.0 [expr {$ya1p + 0.15}]
pin A1N  m3 0.0 [expr {$ya1n - 0.15}] 1.0 [expr {$ya1n + 0.15}]
pin A2P  m3 0.0 [expr {$ya2p - 0.15}] 1.0 [expr {$ya2p + 0.15}]
pin A2N  m3 0.0 [expr {$ya2n - 0.15}] 1.0 [expr {$ya2n + 0.15}]
pin NB   m4 [expr {$xnbin - 0.25}] 0.0 [expr {$xnbin + 0.25}] 1.0
pin VCM  m3 0.0 [expr {$T3 - 0.25}] 1.0 [expr {$T3 + 0.25}]
# CMFB sense node: plain label (no port) for the loop-gain bench, on a scrap of
# poly laid over MC1A's own gate-contact poly: Magic names the net CS in its
# extraction, while the GDS gets no text for it (poly has no text layer), so the
# KLayout LVS does not turn CS into a top-level pin
R poly [expr {$xC1A - 0.25}] 28.55 [expr {$xC1A + 0.25}] 28.78
box values ${xC1A}um 28.66um ${xC1A}um 28.66um
label CS c poly

# ---------------------------------------------------------------- outputs
finish_cell dda 0 -0.03 58.93 ${YPT}
