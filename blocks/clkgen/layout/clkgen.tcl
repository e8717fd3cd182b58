# clkgen layout (IHP SG13G2, 3.3 V hv CMOS logic), drawn with the kit's Magic device
# generators.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc clkgen.tcl
# Input (Tcl variable set before sourcing, else env PAVO_OUTDIR):
#   outdir  where clkgen.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# One Magic cell per logic cell of the schematic, named as its subcircuit (clkgen_inv,
# clkgen_invx4, clkgen_invd, clkgen_nand2, clkgen_nor2, clkgen_nand4, clkgen_dff), pins
# labelled as the subcircuit's, placed by getcell in the top cell clkgen: KLayout's deep
# LVS pairs each layout cell with its circuit.
#
# Cell template (um, cell origin = lower-left, all cells the row height H):
#   y 0..0.36        VSS rail: M1 over a p+ substrate tap strip (contact row)
#   y 0.95..         nmos row, activ bottoms aligned (sources: M1 straight down to the rail)
#   channel          M1 tracks (pitch 0.52, 0.3 wide), one net per track segment: gates by
#                    their poly run into the channel with a contact on the net's track, S/D
#                    terminals by the generators' M2 columns run into the channel with a via1
#                    on the track. nmos stubs come up, pmos stubs come down: where an nmos
#                    and a pmos terminal share an x, the nmos net's track is below (the
#                    track order is a topological order of these constraints). Input
#                    pins (gate only) take the lowest tracks alone, every other net lies
#                    above them: a pmos stub (L 0.4: 0.19 from a gate's x) must not pass an
#                    input's access bar
#   ..H-0.95         pmos row in the nwell (from NWB, 0.62 below the widest pmos), activ tops
#                    aligned (sources: M1 up to the rail)
#   y H-0.36..H      VDD rail: M1 over an n+ nwell tap strip; nwell to H+0.3
# Each device is a column (the generator's own cell, one finger); an nmos and a pmos with
# the same gate share a column and one continuous poly stripe. Columns sit 0.25 apart
# (activ), cells abut with 0.4 between activ.
# Pin access (every signal pin of a cell): on its track at a free x, via1 + M2 bar + via2 +
# M3 pad + via3 + M4 pad; M3/M4 0.2 wide; accesses are 0.41 apart in x over the whole row.
#
# Row height H 9.5: set by the invx4/nor2 cells (4u pmos over 2u/1u nmos) and by TGO: the
# kit's Magic writes ThickGateOx per cell (grow/bridge 0.86), and at H 9.3 an nmos and a
# pmos TGO exactly 0.86 apart in neighbouring cells left 0.115 slivers (TGO.f).
# Top: one row of 38 cells in signal order (clock inverters, the ripple counter F0..F5,
# decode, the reset register FR and its drivers, the SR latch L1/L2 that blanks D1 in the
# phase-1 half after each reset, the non-overlap generator, the phase drivers; G5 gates D1's
# drivers, G6 (second input tied to VSS) is D2's matched delay) between two end caps.
# Inter-cell nets: one M3 horizontal track each (pitch 0.52 over the whole height, first
# free track that clears every other net's access pad and the VSS tie's pad), reached from
# each access by an M4 vertical (each access has its own x). G6's tied input: its access's
# M4 down to the VSS rail, a via stack onto the rail's M1. Pins: VDD/VSS on the M1 rails at
# the west end cap, the 11 signal pins on M4 at the bottom edge, straight below their
# cell's access. Extent 0..144.46 x 0..9.8 (GDS bbox 144.46 x 9.83 um = 1420 um2).

source [file join [file dirname [file normalize [info script]]] .. .. .. pavo magic_lib.tcl]
begin_cell clkgen

# ---------------------------------------------------------------- sizes (um)
set LN  0.45 ; set LP  0.4     ;# logic gate lengths (nmos / pmos)
set LDN 3.0  ; set LDP 3.0     ;# invd (delay inverter) lengths
set WN  1.0  ; set WP  2.0     ;# inv, dff, invd widths
set WNX 2.0  ; set WPX 4.0     ;# invx4 (output drivers)
set WNS 2.0                    ;# nand2 / nand4 series nmos
set WPR 4.0                    ;# nor2 series pmos
set H   9.5                    ;# row height (VSS rail bottom to VDD rail top)
# nwell bottom: NW.c1 0.62 below the widest pmos, NW.d1 0.62 above the widest nmos
set NWB [expr {$H - 0.95 - max($WP, $WPX, $WPR) - 0.62}]
if {$NWB < 0.95 + max($WN, $WNX, $WNS) + 0.62 - 1e-6} { error "row height H $H too small for the nwell edge" }

# ---------------------------------------------------------------- helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc RR {layer x1 y1 x2 y2} { R $layer [g $x1] [g $y1] [g $x2] [g $y2] }
set DEVS [dict create]
proc dev {type w l} {
    global DEVS
    set k "$type/$w/$l"
    if {![dict exists $DEVS $k]} {
        dict set DEVS $k [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 \
                              topc 0 botc 0 viagate 0 guard 0]
    }
    return [dict get $DEVS $k]
}
# rectangles a b (x1 y1 x2 y2) closer than s (or overlapping)?
proc near {a b s} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 + $s - 1e-6 && $bx1 < $ax2 + $s - 1e-6 && \
                  $ay1 < $by2 + $s - 1e-6 && $by1 < $ay2 + $s - 1e-6}]
}

# depth-first choice of one candidate per pin, every two 0.41 apart in x (0.2 M3/M4 + 0.21)
proc pick_acc {plist chosen} {
    if {$plist eq ""} { return $chosen }
    set rest [lrange $plist 2 end]
    foreach c [lindex $plist 1] {
        set ok 1
        foreach {q cq} $chosen { if {abs([lindex $cq 1] - [lindex $c 1]) < 0.41 - 1e-6} { set ok 0 ; break } }
        if {!$ok} { continue }
        set r [pick_acc $rest [concat $chosen [list [lindex $plist 0] $c]]]
        if {$r ne "FAIL"} { return $r }
    }
    return FAIL
}

# ---------------------------------------------------------------- one logic cell
# cols: list of columns {nspec pspec}; spec {w l gate left right} or "-"
# pins: the subcircuit's pins in order (VDD/VSS among them)
# Sets ACC($name,$pin) = {x y} (access point, cell frame) and CW($name) (width).
proc mkcell {name cols pins} {
    global H ACC CW
    set TP 0.52         ;# track pitch
    set yNB 0.95        ;# nmos activ bottom
    set yPT [expr {$H - 0.95}]   ;# pmos activ top
    # devices first (the generator loads its own cell)
    set devs {}
    foreach c $cols {
        lassign $c ns ps
        lappend devs [expr {$ns eq "-" ? "" : [dev nmos [lindex $ns 0] [lindex $ns 1]]}] \
                     [expr {$ps eq "-" ? "" : [dev pmos [lindex $ps 0] [lindex $ps 1]]}]
    }
    cellname create $name
    load $name
    # ---- column x
    set cur 0.2 ; set cx {} ; set nTop 0.0 ; set pBot $H
    foreach c $cols {
        lassign $c ns ps
        set hw 0.0
        foreach s [list $ns $ps] {
            if {$s ne "-"} { set hw [expr {max($hw, ([lindex $s 1] + 0.38) / 2.0 + 0.15)}] }
        }
        lappend cx [g [expr {$cur + $hw}]]
        set cur [expr {$cur + 2 * $hw + 0.25}]
        if {$ns ne "-"} { set nTop [expr {max($nTop, $yNB + [lindex $ns 0])}] }
        if {$ps ne "-"} { set pBot [expr {min($pBot, $yPT - [lindex $ps 0])}] }
    }
    set W [g [expr {$cur - 0.25 + 0.2}]]
    set CW($name) $W
    # ---- terminals: {net kind x side} kind g (gate) or s (S/D); side n or p
    set terms {} ; set m2obs {} ; set cons {}
    set i 0
    foreach c $cols x $cx {
        lassign $c ns ps
        set tn {} ; set tp {}
        foreach s [list $ns $ps] side {n p} {
            if {$s eq "-"} { continue }
            lassign $s w l gn ln rn
            set d [expr {($l + 0.38) / 2.0}]
            set yc [expr {$side eq "n" ? $yNB + $w / 2.0 : $yPT - $w / 2.0}]
            set xl [g [expr {$x - $d}]] ; set xr [g [expr {$x + $d}]]
            foreach xx [list $xl $xr] nn [list $ln $rn] {
                lappend m2obs [list $nn [list [expr {$xx - 0.1}] [expr {$yc - $w / 2.0 + 0.03}] \
                                               [expr {$xx + 0.1}] [expr {$yc + $w / 2.0 - 0.03}]]]
            }
            set t [list [list $gn g $x $side $w $l] [list $ln s $xl $side $w $l] [list $rn s $xr $side $w $l]]
            if {$side eq "n"} { set tn $t } else { set tp $t }
            foreach tt $t { lappend terms $tt }
        }
        # order constraints: same slot (gate / left / right) of nmos and pmos
        if {$tn ne "" && $tp ne ""} {
            foreach a $tn b $tp {
                set na [lindex $a 0] ; set nb [lindex $b 0]
                if {$na ne $nb && $na ne "VSS" && $nb ne "VDD"} { lappend cons [list $na $nb] }
            }
        }
        incr i
    }
    # ---- channel nets and their spans
    set nets {}
    array set lo {} ; array set hi {}
    foreach t $terms {
        lassign $t n k x side
        if {$n eq "VDD" || $n eq "VSS"} { continue }
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n ; set lo($n) $x ; set hi($n) $x }
        set lo($n) [expr {min($lo($n), $x)}] ; set hi($n) [expr {max($hi($n), $x)}]
    }
    # gate-only pins (inputs): the lowest tracks, each alone over the whole cell, their
    # access anywhere along it; every other net above them (a pmos stub, 0.19 from a
    # gate's x, must not come down past an input's access bar). Output pins keep
    # their own span and take their access on their own M2 stub.
    set inputs {}
    foreach p $pins {
        if {$p eq "VDD" || $p eq "VSS"} { continue }
        set sd 0
        foreach t $terms { if {[lindex $t 0] eq $p && [lindex $t 1] eq "s"} { set sd 1 } }
        if {!$sd} { lappend inputs $p ; set lo($p) 0.25 ; set hi($p) [expr {$W - 0.25}] }
    }
    set done {} ; array set trk {} ; set segs {}
    foreach p $inputs {
        set trk($p) [llength $done]
        lappend segs [list $p $trk($p) $lo($p) $hi($p)]
        lappend done $p
    }
    set nin [llength $inputs]
    foreach cc $cons {
        if {[lsearch -exact $inputs [lindex $cc 1]] >= 0} { error "$name: input [lindex $cc 1] must be above [lindex $cc 0]" }
    }
    # the rest: topological order of the constraints, lowest free track
    while {[llength $done] < [llength $nets]} {
        set pick ""
        foreach n $nets {
            if {[lsearch -exact $done $n] >= 0} { continue }
            set ok 1
            foreach cc $cons {
                if {[lindex $cc 1] eq $n && [lsearch -exact $done [lindex $cc 0]] < 0} { set ok 0 }
            }
            if {$ok && ($pick eq "" || $lo($n) < $lo($pick))} { set pick $n }
        }
        if {$pick eq ""} { error "$name: cyclic track constraints among [lsort $nets]" }
        set tmin $nin
        foreach cc $cons {
            if {[lindex $cc 1] eq $pick} { set tmin [expr {max($tmin, $trk([lindex $cc 0]) + 1)}] }
        }
        set t $tmin
        while 1 {
            set free 1
            foreach sg $segs {
                lassign $sg sn st s1 s2
                if {$st == $t && $lo($pick) - 0.15 < $s2 + 0.15 + 0.2 && $s1 - 0.15 < $hi($pick) + 0.15 + 0.2} { set free 0 }
            }
            if {$free} { break }
            incr t
        }
        set trk($pick) $t
        lappend segs [list $pick $t $lo($pick) $hi($pick)]
        lappend done $pick
    }
    set ntr 0
    foreach n $nets { set ntr [expr {max($ntr, $trk($n) + 1)}] }
    set y0 [expr {$nTop + 0.35}]
    set ylast [expr {$y0 + ($ntr - 1) * $TP}]
    if {$ylast > $pBot - 0.35 + 1e-6} {
        error "$name: $ntr tracks do not fit between $nTop and $pBot (H $H)"
    }
    foreach n $nets { set ty($n) [g [expr {$y0 + $trk($n) * $TP}]] }
    puts "PAVO-CELL $name W $W tracks $ntr: [lmap n $nets {list $n $trk($n)}]"

    # ---- rails, taps, nwell
    RR psd 0 0 $W 0.36 ; RR m1 0 0 $W 0.36
    RR psc 0.2 0.08 [expr {$W - 0.2}] 0.28
    RR nsd 0 [expr {$H - 0.36}] $W $H ; RR m1 0 [expr {$H - 0.36}] $W $H
    RR nsc 0.2 [expr {$H - 0.28}] [expr {$W - 0.2}] [expr {$H - 0.08}]
    RR nwell 0 $::NWB $W [expr {$H + 0.3}]

    # ---- devices
    set k 0
    foreach c $cols x $cx {
        lassign $c ns ps
        foreach s [list $ns $ps] side {n p} {
            set gcell [lindex $devs $k] ; incr k
            if {$s eq "-"} { continue }
            lassign $s w l
            set yc [expr {$side eq "n" ? $yNB + $w / 2.0 : $yPT - $w / 2.0}]
            place $gcell M$side$k $x [g $yc]
            load $name
        }
    }
    # ---- M1 track segments
    foreach n $nets {
        RR m1 [expr {$lo($n) - 0.15}] [expr {$ty($n) - 0.15}] [expr {$hi($n) + 0.15}] [expr {$ty($n) + 0.15}]
    }
    # ---- terminals into the channel
    # gates: poly from the device's end cap to the track; one contact per (net, x)
    set pcs {}
    foreach t $terms {
        lassign $t n k x side w l
        if {$side eq "n"} { set ye [expr {$yNB + $w + 0.18}] } else { set ye [expr {$yPT - $w - 0.18}] }
        if {$n eq "VSS" && $side eq "n"} {
            # source: M1 column down to the VSS rail
            RR m1 [expr {$x - 0.15}] 0.18 [expr {$x + 0.15}] [expr {$yNB + 0.2}]
            continue
        }
        if {$n eq "VDD" && $side eq "p"} {
            RR m1 [expr {$x - 0.15}] [expr {$yPT - 0.2}] [expr {$x + 0.15}] [expr {$H - 0.18}]
            continue
        }
        set yt $ty($n)
        if {$k eq "g"} {
            set pw [expr {min($l, 0.45)}]
            if {$side eq "n"} {
                RR poly [expr {$x - $pw / 2}] [expr {$ye - 0.05}] [expr {$x + $pw / 2}] [expr {$yt + 0.15}]
            } else {
                RR poly [expr {$x - $pw / 2}] [expr {$yt - 0.15}] [expr {$x + $pw / 2}] [expr {$ye + 0.05}]
            }
            if {[lsearch -exact $pcs "$n/$x"] < 0} {
                lappend pcs "$n/$x"
                RR pc [expr {$x - 0.08}] [expr {$yt - 0.08}] [expr {$x + 0.08}] [expr {$yt + 0.08}]
            }
        } else {
            if {$side eq "n"} {
                set y1 [expr {$yNB + $w - 0.1}] ; set y2 [expr {$yt + 0.15}]
            } else {
                set y1 [expr {$yt - 0.15}] ; set y2 [expr {$yPT - $w + 0.1}]
            }
            RR m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            RR via1 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            lappend m2obs [list $n [list [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2]]
        }
    }
    # ---- pin access points: candidates per pin (own M2 may be touched), then a
    # depth-first choice keeping every two accesses 0.41 apart in x
    set plist {}
    foreach p $pins {
        if {$p eq "VDD" || $p eq "VSS"} { continue }
        set yt $ty($p)
        set own {}
        foreach t $terms { if {[lindex $t 0] eq $p} { lappend own [lindex $t 2] } }
        set xp [expr {([tcl::mathfunc::min {*}$own] + [tcl::mathfunc::max {*}$own]) / 2.0}]
        set cands {}
        if {[lsearch -exact $inputs $p] >= 0} { set xa 0.35 ; set xb [expr {$W - 0.35}] } else { set xa $lo($p) ; set xb $hi($p) }
        for {set x $xa} {$x <= $xb + 1e-6} {set x [expr {$x + 0.005}]} {
            set x [g $x]
            # M2 bar 0.2 x 0.75 (M2.d) centred, or reaching up, or down from the track
            foreach {b1 b2} {0.375 0.375 0.15 0.6 0.6 0.15} {
                set bar [list [expr {$x - 0.1}] [expr {$yt - $b1}] [expr {$x + 0.1}] [expr {$yt + $b2}]]
                set ok 1
                foreach o $m2obs {
                    # own net: overlapping (one shape, the via areas merge), else spaced
                    if {[lindex $o 0] eq $p && [near $bar [lindex $o 1] -0.05]} { continue }
                    if {[near $bar [lindex $o 1] 0.21]} { set ok 0 ; break }
                }
                if {$ok} { lappend cands [list [expr {abs($x - $xp)}] $x $bar] ; break }
            }
        }
        if {$cands eq ""} { error "$name: no access point for $p" }
        lappend plist $p [lsort -real -index 0 $cands]
    }
    set choice [pick_acc $plist {}]
    if {$choice eq "FAIL"} { error "$name: no set of access points 0.41 apart" }
    foreach {p c} $choice {
        lassign $c d x bar
        set yt $ty($p)
        set ACC($name,$p) [list $x $yt]
        RR m2 {*}$bar
        RR via1 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        RR via2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        RR m3 [expr {$x - 0.1}] [expr {$yt - 0.375}] [expr {$x + 0.1}] [expr {$yt + 0.375}]
        RR via3 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        RR m4 [expr {$x - 0.1}] [expr {$yt - 0.375}] [expr {$x + 0.1}] [expr {$yt + 0.375}]
    }
    # ---- pins, in .subckt order
    foreach p $pins {
        if {$p eq "VSS"} {
            pin VSS m1 0 0 $W 0.36
        } elseif {$p eq "VDD"} {
            pin VDD m1 0 [g [expr {$H - 0.36}]] $W $H
        } else {
            lassign $ACC($name,$p) x yt
            pin $p m1 [g [expr {$x - 0.1}]] [g [expr {$yt - 0.15}]] [g [expr {$x + 0.1}]] [g [expr {$yt + 0.15}]]
        }
    }
}

# ---------------------------------------------------------------- the cells
# spec {w l gate left right}
mkcell clkgen_inv [list [list [list $WN $LN A VSS Y] [list $WP $LP A VDD Y]]] {A Y VDD VSS}
mkcell clkgen_invx4 [list [list [list $WNX $LN A VSS Y] [list $WPX $LP A VDD Y]]] {A Y VDD VSS}
mkcell clkgen_invd [list [list [list $WN $LDN A VSS Y] [list $WP $LDP A VDD Y]]] {A Y VDD VSS}
mkcell clkgen_nand2 [list \
    [list [list $WNS $LN A Y n1] [list $WP $LP A Y VDD]] \
    [list [list $WNS $LN B n1 VSS] [list $WP $LP B VDD Y]]] {A B Y VDD VSS}
mkcell clkgen_nor2 [list \
    [list [list $WN $LN A VSS Y] [list $WPR $LP A VDD n1]] \
    [list [list $WN $LN B Y VSS] [list $WPR $LP B n1 Y]]] {A B Y VDD VSS}
mkcell clkgen_nand4 [list \
    [list [list $WNS $LN A Y n1] [list $WP $LP A Y VDD]] \
    [list [list $WNS $LN B n1 n2] [list $WP $LP B VDD Y]] \
    [list [list $WNS $LN C n2 n3] [list $WP $LP C Y VDD]] \
    [list [list $WNS $LN D n3 VSS] [list $WP $LP D VDD Y]]] {A B C D Y VDD VSS}
# static master-slave flip-flop (schematic clkgen_dff), columns: MN1/MP1 (D), MN3/MP2 (CK),
# MN2 (X), MN4/MP3 (CK), MN5/MP4 (Y), MN6/MP6 (QN), MN7/MP7 (Q)
mkcell clkgen_dff [list \
    [list [list $WN $LN D VSS X]   [list $WP $LP D VDD n1]] \
    [list [list $WN $LN CK VSS n2] [list $WP $LP CK n1 X]] \
    [list [list $WN $LN X n2 Y]    -] \
    [list [list $WN $LN CK n3 QN]  [list $WP $LP CK VDD Y]] \
    [list [list $WN $LN Y VSS n3]  [list $WP $LP Y VDD QN]] \
    [list [list $WN $LN QN VSS Q]  [list $WP $LP QN VDD Q]] \
    [list [list $WN $LN Q VSS QB]  [list $WP $LP Q VDD QB]]] {D CK Q QB VDD VSS}

# ---------------------------------------------------------------- top: one row
load clkgen
set PINS {A Y} ; set PINS2 {A B Y} ; set PINS4 {A B C D Y} ; set PINSF {D CK Q QB}
# instance cell {pin net ...} in row order (schematic clkgen.sch)
set ROW [list \
    CI0 clkgen_inv {A CLK Y CKN} \
    CI1 clkgen_inv {A CKN Y CK0} \
    F0 clkgen_dff {D QB0 CK CK0 Q Q0 QB QB0} \
    F1 clkgen_dff {D QB1 CK QB0 Q Q1 QB QB1} \
    F2 clkgen_dff {D QB2 CK QB1 Q Q2 QB QB2} \
    F3 clkgen_dff {D QB3 CK QB2 Q Q3 QB QB3} \
    F4 clkgen_dff {D QB4 CK QB3 Q Q4 QB QB4} \
    F5 clkgen_dff {D QB5 CK QB4 Q Q5 QB QB5} \
    G0 clkgen_nand4 {A QB2 B QB3 C QB4 D QB5 Y N4} \
    G1 clkgen_inv {A N4 Y H} \
    G3 clkgen_nand2 {A Q1 B H Y C2N} \
    G4 clkgen_nor2 {A Q0 B C2N Y C2} \
    FR clkgen_dff {D C2 CK CKN Q R QB RN} \
    B50 clkgen_invx4 {A RN Y RST} \
    B51 clkgen_invx4 {A R Y RSTB} \
    L1 clkgen_nor2 {A R B S Y SN} \
    L2 clkgen_nor2 {A PH2 B SN Y S} \
    G2 clkgen_nand2 {A Q1 B N4 Y P2EN} \
    N1 clkgen_nor2 {A Q1 B DL2 Y PH1} \
    N2 clkgen_nor2 {A P2EN B DL1 Y PH2} \
    D10 clkgen_invd {A PH1 Y DA1} \
    D11 clkgen_invd {A DA1 Y DL1} \
    D20 clkgen_invd {A PH2 Y DA2} \
    D21 clkgen_invd {A DA2 Y DL2} \
    B10 clkgen_inv {A PH1 Y PA1} \
    B11 clkgen_invx4 {A PA1 Y P1} \
    B12 clkgen_invx4 {A PH1 Y P1B} \
    G5 clkgen_nor2 {A PA1 B S Y PH1D} \
    B30 clkgen_inv {A PH1D Y DA3} \
    B31 clkgen_invx4 {A DA3 Y D1} \
    B32 clkgen_invx4 {A PH1D Y D1B} \
    B20 clkgen_inv {A PH2 Y PA2} \
    B21 clkgen_invx4 {A PA2 Y P2} \
    B22 clkgen_invx4 {A PH2 Y P2B} \
    G6 clkgen_nor2 {A PA2 B VSS Y PH2D} \
    B40 clkgen_inv {A PH2D Y DA4} \
    B41 clkgen_invx4 {A DA4 Y D2} \
    B42 clkgen_invx4 {A PH2D Y D2B}]
set EDGE {CLK P1 P1B P2 P2B D1 D1B D2 D2B RST RSTB}
set E 0.8                   ;# end caps
set x $E
set accs {}                 ;# {net x y inst}
foreach {inst cell conn} $ROW {
    place $cell X$inst $x 0
    foreach {p net} $conn {
        lassign $ACC($cell,$p) ax ay
        lappend accs [list $net [g [expr {$x + $ax}]] $ay $inst]
    }
    set x [g [expr {$x + $CW($cell)}]]
}
set XW [g [expr {$x + $E}]]
# end caps: taps, rails, nwell
# (the tap strips stop 0.3 short of the outer edge: NW.e 0.24 around the n+ tie)
foreach {a b a2 b2} [list 0 $E 0.3 $E $x $XW $x [expr {$XW - 0.3}]] {
    RR psd $a2 0 $b2 0.36 ; RR m1 $a 0 $b 0.36
    RR nsd $a2 [expr {$H - 0.36}] $b2 $H ; RR m1 $a [expr {$H - 0.36}] $b $H
    RR nwell $a $NWB $b [expr {$H + 0.3}]
}
RR psc 0.38 0.08 [expr {$E - 0.2}] 0.28
RR nsc 0.38 [expr {$H - 0.28}] [expr {$E - 0.2}] [expr {$H - 0.08}]
RR psc [expr {$x + 0.2}] 0.08 [expr {$XW - 0.38}] 0.28
RR nsc [expr {$x + 0.2}] [expr {$H - 0.28}] [expr {$XW - 0.38}] [expr {$H - 0.08}]

# every access has its own x (M4 verticals never meet)
set xs [lsort -real [lmap a $accs {lindex $a 1}]]
for {set i 1} {$i < [llength $xs]} {incr i} {
    if {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]] < 0.41 - 1e-6} { error "accesses too close at [lindex $xs $i]" }
}
# nets of the top level: their accesses
set gnets {}
foreach a $accs {
    set n [lindex $a 0]
    if {![info exists NA($n)]} { lappend gnets $n ; set NA($n) {} }
    lappend NA($n) $a
}
# inputs tied low (XG6's B, the matched delay of D2's path): the access's M4 straight down to
# the VSS rail, a via stack onto the rail's M1 (M2/M3 pads 0.5 x 0.3 along the rail); the
# M3 pad is an obstacle to the global tracks
set OBS3 {}
foreach a $accs {
    lassign $a an ax ay inst
    if {$an ne "VSS"} { continue }
    RR m4 [expr {$ax - 0.1}] 0.03 [expr {$ax + 0.1}] $ay
    foreach v {via1 via2 via3} { RR $v [expr {$ax - 0.1}] 0.03 [expr {$ax + 0.1}] 0.33 }
    RR m2 [expr {$ax - 0.25}] 0.03 [expr {$ax + 0.25}] 0.33
    RR m3 [expr {$ax - 0.25}] 0.03 [expr {$ax + 0.25}] 0.33
    lappend OBS3 [list [expr {$ax - 0.25}] 0.03 [expr {$ax + 0.25}] 0.33]
}
# global M3 tracks: first free track (y from the bottom) that clears every other net's
# access pad (M3 0.3x0.5) by 0.21
set GT {}
for {set yg 0.3} {$yg <= $H - 0.3 + 1e-6} {set yg [expr {$yg + 0.52}]} { lappend GT [g $yg] }
set used {}                 ;# {y x1 x2}
set nseg 0
foreach n [lsort -command {apply {{a b} {
        global NA
        set xa [tcl::mathfunc::min {*}[lmap t $NA($a) {lindex $t 1}]]
        set xb [tcl::mathfunc::min {*}[lmap t $NA($b) {lindex $t 1}]]
        expr {$xa < $xb ? -1 : ($xa > $xb ? 1 : 0)}}}} $gnets] {
    set al $NA($n)
    if {[llength $al] < 2 || $n eq "VSS"} { continue }
    set x1 [expr {[tcl::mathfunc::min {*}[lmap t $al {lindex $t 1}]] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}[lmap t $al {lindex $t 1}]] + 0.15}]
    set yy ""
    foreach yg $GT {
        set seg [list $x1 [expr {$yg - 0.15}] $x2 [expr {$yg + 0.15}]]
        set ok 1
        foreach u $used {
            lassign $u uy ux1 ux2
            if {abs($uy - $yg) < 0.01 && $x1 < $ux2 + 0.25 && $ux1 < $x2 + 0.25} { set ok 0 ; break }
        }
        if {!$ok} { continue }
        foreach o $OBS3 { if {[near $seg $o 0.21]} { set ok 0 ; break } }
        if {!$ok} { continue }
        foreach a $accs {
            if {[lindex $a 0] eq $n} { continue }
            lassign $a an ax ay
            set pad [list [expr {$ax - 0.1}] [expr {$ay - 0.375}] [expr {$ax + 0.1}] [expr {$ay + 0.375}]]
            if {[near $seg $pad 0.21]} { set ok 0 ; break }
        }
        if {$ok} { set yy $yg ; break }
    }
    if {$yy eq ""} { error "no global track for $n" }
    lappend used [list $yy $x1 $x2]
    incr nseg
    RR m3 $x1 [expr {$yy - 0.15}] $x2 [expr {$yy + 0.15}]
    foreach a $al {
        lassign $a an ax ay inst
        if {abs($ay - $yy) < 0.8} {
            # the access pad (M3 0.75 tall) next to its own track: joined on M3
            RR m3 [expr {$ax - 0.1}] [expr {min($ay, $yy)}] [expr {$ax + 0.1}] [expr {max($ay, $yy)}]
        } else {
            RR via3 [expr {$ax - 0.1}] [expr {$yy - 0.15}] [expr {$ax + 0.1}] [expr {$yy + 0.15}]
            RR m4 [expr {$ax - 0.1}] [expr {min($ay, $yy) - 0.15}] [expr {$ax + 0.1}] [expr {max($ay, $yy) + 0.15}]
        }
    }
}
puts "PAVO-ROUTE [llength $gnets] nets, $nseg tracks used of [llength $GT] (y: [lsort -unique -real [lmap u $used {lindex $u 0}]])"

# ---------------------------------------------------------------- pins
pin VDD m1 0 [expr {$H - 0.36}] $E $H
pin VSS m1 0 0 $E 0.36
foreach p $EDGE {
    set a [lindex $NA($p) 0]
    lassign $a an ax ay
    RR m4 [expr {$ax - 0.1}] 0 [expr {$ax + 0.1}] $ay
    pin $p m4 [g [expr {$ax - 0.1}]] 0 [g [expr {$ax + 0.1}]] 0.5
}

# ---------------------------------------------------------------- outputs
finish_cell clkgen 0 0 $XW [expr {$H + 0.3}]
