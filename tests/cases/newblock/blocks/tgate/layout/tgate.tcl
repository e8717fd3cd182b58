# tgate layout (IHP SG13G2, 3.3 V hv devices): one CMOS transmission gate, drawn with the
# kit's Magic device generators.  Run:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc tgate.tcl
# Input (a Tcl variable set before sourcing, else env PAVO_OUTDIR):
#   outdir  where tgate.mag/.gds/.lef/_ext.spice go (never the source tree)
#
# Floorplan (um, origin = lower-left; 3.58 x 11.41 = 40.8 um2): one column, both devices one finger with their
# S/D columns at the same x, so A (left column) and B (right column) run straight up on
# the generators' own M2 from the nmos to the pmos:
#   bottom  MN sg13_hv_nmos 2/0.45 in a p+ guard ring (VSS), gate pad at the bottom,
#           EN leaves on M2 over the ring
#   top     MP sg13_hv_pmos 4/0.45 in an nwell with an n+ ring (VDD), gate pad on top,
#           ENB leaves on M2 over the ring
# Pins: VSS / VDD on the rings (M1), EN / ENB on M2 at the bottom / top edge, A / B on
# the M2 columns between the two rings.

source [file join [file dirname [file normalize [info script]]] .. .. .. .. .. .. pavo magic_lib.tcl]
begin_cell tgate

# ---------------------------------------------------------------- devices
# (the generators' S/D column pitch is L + 0.38 = 0.83: columns at x -0.415 / +0.415)
set gN [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.45 nf 1 topc 0 botc 1 viagate 0]
set gP [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4 l 0.45 nf 1 topc 1 botc 0 guard 0 viagate 0]
load tgate

set xc 1.79
set xA [col $xc 1 0.45 0]
set xB [col $xc 1 0.45 1]

# ---------------------------------------------------------------- nmos, p+ ring
# ring: inner edge 0.55 off the device activ in x (0.27 past its ThickGateOx), below it
# 0.18 under the gate's M1 pad
set yN 2.21
set NX1 [expr {$xc - 1.48}] ; set NX2 [expr {$xc + 1.48}]
set NY1 0.0 ; set NY2 [expr {$yN + 2.0}]
ring $NX1 $NY1 $NX2 $NY2 psd psc
place $gN MN $xc $yN
# gate: the generator's M1 pad (yN-1.205..-1.045) widened down, a 0.3 via1 area, M2 pad,
# M2 down over the ring to the bottom edge. (A 0.19 via1 area got no cut in the GDS while
# Magic's own extraction still joined it: KLayout LVS found both gates open.)
R m1 [expr {$xc - 0.25}] [expr {$yN - 1.65}] [expr {$xc + 0.25}] [expr {$yN - 1.045}]
C via1 $xc [expr {$yN - 1.4}] 0.3
R m2 [expr {$xc - 0.25}] $NY1 [expr {$xc + 0.25}] [expr {$yN - 1.1}]

# ---------------------------------------------------------------- pmos, nwell + n+ ring
set NWY1 [expr {$NY2 + 0.3}]
set yP [expr {$NWY1 + 0.67 + 2.7}]
set PX1 [expr {$xc - 1.48}] ; set PX2 [expr {$xc + 1.48}]
set PY1 [expr {$NWY1 + 0.31}] ; set PY2 [expr {$yP + 3.19}]
set NWY2 [expr {$PY2 + 0.31}]
R nwell 0 $NWY1 [expr {2 * $xc}] $NWY2
ring $PX1 $PY1 $PX2 $PY2 nsd nsc
place $gP MP $xc $yP
# gate: M1 pad (yP+2.045..2.205) widened up, via1, M2 pad, M2 up over the ring
R m1 [expr {$xc - 0.25}] [expr {$yP + 2.045}] [expr {$xc + 0.25}] [expr {$yP + 2.65}]
C via1 $xc [expr {$yP + 2.4}] 0.3
R m2 [expr {$xc - 0.25}] [expr {$yP + 2.15}] [expr {$xc + 0.25}] $NWY2

# ---------------------------------------------------------------- A and B
# the generators' M2 columns (0.2 wide) joined straight across both rings
foreach x [list $xA $xB] {
    R m2 [expr {$x - 0.1}] [expr {$yN + 1.0}] [expr {$x + 0.1}] [expr {$yP - 2.0}]
}

# ---------------------------------------------------------------- pins
# order = schematic .subckt order (port index follows creation order)
set ym [expr {($NY2 + $PY1) / 2.0}]
pin VDD m1 [expr {$xc - 0.5}] [expr {$PY2 - 0.36}] [expr {$xc + 0.5}] $PY2
pin VSS m1 [expr {$xc - 0.5}] $NY1 [expr {$xc + 0.5}] [expr {$NY1 + 0.36}]
pin A   m2 [expr {$xA - 0.1}] [expr {$ym - 0.3}] [expr {$xA + 0.1}] [expr {$ym + 0.3}]
pin B   m2 [expr {$xB - 0.1}] [expr {$ym - 0.3}] [expr {$xB + 0.1}] [expr {$ym + 0.3}]
pin EN  m2 [expr {$xc - 0.25}] $NY1 [expr {$xc + 0.25}] [expr {$NY1 + 0.5}]
pin ENB m2 [expr {$xc - 0.25}] [expr {$NWY2 - 0.5}] [expr {$xc + 0.25}] $NWY2

# ---------------------------------------------------------------- outputs
finish_cell tgate 0 0 [expr {2 * $xc}] $NWY2
