# Shared Magic Tcl helpers of PAVO's layout scripts (blocks/<block>/layout/*.tcl
# source this file). Units are um; shapes are painted in the current edit cell.

# rectangle of a layer
proc R {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# centred square/rect of a layer
proc C {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    R $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}
# via stack from metal level lo to hi at (x,y): 0.5 um metal pads (meet M2..M5
# min area 0.144 um2) and 0.3 um via areas (one 0.19 cut, >=0.05 end enclosure).
proc stack {x y lo hi} {
    set mets {_ m1 m2 m3 m4 m5}
    set vias {_ via1 via2 via3 via4}
    for {set k $lo} {$k <= $hi} {incr k} { C [lindex $mets $k] $x $y 0.5 }
    for {set k $lo} {$k < $hi} {incr k} { C [lindex $vias $k] $x $y 0.3 }
}
# via2 onto a generator's 0.2 um M2 S/D column, with an M3 pad
proc v2 {x y} { C via2 $x $y 0.2 0.4 ; C m3 $x $y 0.5 }
# via3 with M3 and M4 pads
proc v3 {x y} { C m3 $x $y 0.5 ; C via3 $x $y 0.3 ; C m4 $x $y 0.5 }
# via4 with M4 and M5 pads
proc v4 {x y} { C m4 $x $y 0.5 ; C via4 $x $y 0.3 ; C m5 $x $y 0.5 }
# wires: horizontal (y centre) and vertical (x centre), default 0.5 wide
proc H {layer y x1 x2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc V {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# place generator cell so its own origin lands at (x,y)
# (orient: Magic getcell orientation, e.g. h = mirrored in x)
proc place {g inst x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $g {*}$orient child 0 0 parent ${x}um ${y}um
    identify $inst
    select clear
}
# a pin: a label made a port, in .subckt order; the caller paints the layer under
# it (a label over a subcell's metal alone is not a pin of the parent)
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
# guard ring: 0.36 um diffusion + M1 with a contact row; p+ substrate ring (VSS):
# diff psd, cont psc; n+ nwell ring (VDD): diff nsd, cont nsc
proc ring {x1 y1 x2 y2 diff cont} {
    set t 0.36
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$t}]  $x1 [expr {$y2-$t}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$t}] $y2  [expr {$x2-$t}] $y1 $x2 $y2] {
        R $diff $a $b $c $d
        R m1 $a $b $c $d
    }
    set i 0.08
    foreach {a b c d} [list [expr {$x1+$i}] [expr {$y1+$i}] [expr {$x2-$i}] [expr {$y1+$t-$i}] \
                            [expr {$x1+$i}] [expr {$y2-$t+$i}] [expr {$x2-$i}] [expr {$y2-$i}] \
                            [expr {$x1+$i}] [expr {$y1+$i}] [expr {$x1+$t-$i}] [expr {$y2-$i}] \
                            [expr {$x2-$t+$i}] [expr {$y1+$i}] [expr {$x2-$i}] [expr {$y2-$i}]] {
        R $cont $a $b $c $d
    }
}
# generator cell geometry: S/D column pitch is L + 0.38 um
# column x of S/D column k (0..nf) of a cell with origin x0 (mirrored cells: s = -1)
proc col {x0 nf l k {s 1}} { return [expr {$x0 + $s * ($k - $nf / 2.0) * ($l + 0.38)}] }
# finger centre of finger k (0..nf-1)
proc fin {x0 nf l k {s 1}} { return [expr {$x0 + $s * ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}] }
# half width of a cell's activ (nf fingers, length l)
proc hw {nf l} { return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}] }
# rppd generator array of nx bodies placed at (x0, y0): terminal i sits at
# x0 + (i - (nx-1)/2) 0.98 (body pitch 0.98 with res_diff_spacing 0.6), heads at y0 +- 24.24 (l 48)
proc rppd_x {x0 nx i} { return [expr {$x0 + ($i - ($nx - 1) / 2.0) * 0.98}] }

# A block script's opening: $outdir from the caller (or PAVO_OUTDIR, else the working
# folder), the subcells' .mag (drawn first by the flow into the same folder) required,
# then the block's cell opened for painting. A script draws the clean block alone:
# planted faults are patches the tests apply to a copy (tests/faults/).
proc begin_cell {cell {subcells {}}} {
    global outdir
    if {![info exists outdir]} {
        if {[info exists ::env(PAVO_OUTDIR)]} {set outdir $::env(PAVO_OUTDIR)} else {set outdir [pwd]}
    }
    file mkdir $outdir
    cd $outdir
    foreach sub $subcells {
        if {![file exists $sub.mag]} {
            puts stderr "PAVO-ERROR no $sub.mag in $outdir (run its script first)"
            puts "PAVO-ERROR no $sub.mag in $outdir (run its script first)"
            quit -noprompt
        }
    }
    tech unlock *
    drc off
    snap internal
    cellname create $cell
    load $cell
}

# A block script's end: the abstract pinned to the drawn extent (Magic's own bbox
# holds well/implant halos and labels; the LEF SIZE is the area the study reports),
# then extraction BEFORE writing: after `writeall`/`gds write` in the same session
# the rppd cell re-extracted with no resistor devices (seen on magic 8.3.629).
proc finish_cell {cell x1 y1 x2 y2} {
    select top cell
    puts "PAVO-BBOX [box values]"
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    units internal
    property FIXED_BBOX [box values]
    units microns
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ${cell}_ext.spice
    cellname delete (UNNAMED)
    writeall force
    gds write $cell.gds
    lef write $cell.lef -hide
    puts "PAVO-DONE"
    quit -noprompt
}

# slim via stack landing on a 0.42-0.46 um M1 gate strap between rows (hi: top metal
# 2..5): M2/M3 pads only 0.3 um tall (0.56 x 0.3 = 0.168 um2 >= Mn.d), so they keep
# 0.21 from the generators' M2 columns just above/below; M4/M5 pads 0.5
proc sstack {x y hi} {
    C via1 $x $y 0.3
    C m2 $x $y 0.56 0.3
    if {$hi >= 3} { C via2 $x $y 0.3 ; C m3 $x $y 0.56 0.3 }
    if {$hi >= 4} { C via3 $x $y 0.3 ; C m4 $x $y 0.5 }
    if {$hi >= 5} { C via4 $x $y 0.3 ; C m5 $x $y 0.5 }
}

# ---------------------------------------------------------------- subcells by their pins
# A parent places a signed-off subcell as it is and routes to the pins the subcell's own
# script wrote into its LEF ($outdir/<cell>.lef, drawn first by the flow), never to
# coordinates copied from the subcell's script. lef_read reads the extent (ORIGIN, SIZE)
# and every PIN's PORT RECTs, all in the subcell's own coordinates.
proc lef_read {cell} {
    global outdir pavo_lef
    if {[info exists pavo_lef($cell,box)]} return
    set fn [file join $outdir $cell.lef]
    if {![file exists $fn]} { error "no $fn: the subcell's script writes it first" }
    set f [open $fn]
    set pin "" ; set layer "" ; set ox 0.0 ; set oy 0.0 ; set sx 0.0 ; set sy 0.0
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            ORIGIN { set ox [lindex $w 1] ; set oy [lindex $w 2] }
            SIZE   { set sx [lindex $w 1] ; set sy [lindex $w 3] }
            PIN    { set pin [lindex $w 1] }
            OBS    { set pin "" }
            LAYER  { set layer [lindex $w 1] }
            RECT   { if {$pin ne ""} { lappend pavo_lef($cell,$pin) [list {*}[lrange $w 1 4] $layer] } }
            END    { if {[lindex $w 1] eq $pin} { set pin "" } }
        }
    }
    close $f
    # Magic writes ORIGIN = minus the lower-left of the cell's extent
    set pavo_lef($cell,box) [list [expr {-$ox}] [expr {-$oy}] [expr {$sx - $ox}] [expr {$sy - $oy}]]
}
# pin rectangle {x1 y1 x2 y2} of a subcell in its own coordinates (k: which RECT of the pin)
proc subpin {cell pin {k 0}} {
    global pavo_lef
    lef_read $cell
    if {![info exists pavo_lef($cell,$pin)]} { error "$cell.lef has no pin $pin" }
    return [lrange [lindex $pavo_lef($cell,$pin) $k] 0 3]
}
# a subcell's extent {x1 y1 x2 y2} (the LEF's SIZE at its ORIGIN), own coordinates
proc subbox {cell} {
    global pavo_lef
    lef_read $cell
    return $pavo_lef($cell,box)
}
# Magic's getcell orientations as x' = a x + b y, y' = c x + d y (checked against the
# placed bounding boxes): {a b c d}
array set pavo_orient {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
                       h {-1 0 0 1} v {1 0 0 -1} 90h {0 -1 -1 0} 90v {0 1 1 0}}
# rectangle through matrix m and offset (dx, dy), normalised, rounded to 1 nm
proc orect {m x1 y1 x2 y2 dx dy} {
    lassign $m a b c d
    set xs {} ; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {round(($a * $x + $b * $y + $dx) * 1000) / 1000.0}]
        lappend ys [expr {round(($c * $x + $d * $y + $dy) * 1000) / 1000.0}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# place subcell `cell` as instance `inst` in orientation `orient` with the lower-left of
# its (turned) extent at (x, y); returns the placed extent. ipin/ibox answer for it.
proc putcell {cell inst x y {orient 0}} {
    global pavo_orient pavo_inst
    set m $pavo_orient($orient)
    lassign [orect $m {*}[subbox $cell] 0 0] bx by
    set dx [expr {round(($x - $bx) * 1000) / 1000.0}]
    set dy [expr {round(($y - $by) * 1000) / 1000.0}]
    box values ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $cell $orient child 0 0 parent ${dx}um ${dy}um
    identify $inst
    select clear
    set pavo_inst($inst) [list $cell $m $dx $dy]
    return [ibox $inst]
}
# a placed instance's extent, and its pin rectangle, in the parent's coordinates
proc ibox {inst} {
    global pavo_inst
    lassign $pavo_inst($inst) cell m dx dy
    return [orect $m {*}[subbox $cell] $dx $dy]
}
proc ipin {inst pin {k 0}} {
    global pavo_inst
    lassign $pavo_inst($inst) cell m dx dy
    return [orect $m {*}[subpin $cell $pin $k] $dx $dy]
}
# centre of a rectangle {x1 y1 x2 y2}
proc rcx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc rcy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# net label without a port: a poly scrap with a contact, tied up to an M3 wire at (x, y)
# (poly has no text layer in the GDS, so KLayout makes no pin of it; Magic names the net)
proc plabel {name x y} {
    C poly $x $y 0.5
    C m1 $x $y 0.5
    C pc $x $y 0.16
    C via1 $x $y 0.3
    C m2 $x $y 0.5
    C via2 $x $y 0.3
    C m3 $x $y 0.5
    box values ${x}um [expr {$y + 0.2}]um ${x}um [expr {$y + 0.2}]um
    label $name c poly
}
