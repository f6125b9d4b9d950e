# ----------------------------------------------------------------------
# pwr_slice.tcl  power-stage slice layout from the kit's generators
# ----------------------------------------------------------------------

set outdir build/layout
file mkdir $outdir
cd $outdir

# generated cells of an earlier run would be read back instead of drawn
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
load pwr_slice -force
snap internal
drc off

# One internal unit is 5 nm.
proc u {microns} { return [expr {int(round($microns * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Contacts need metal beyond their own area on two opposite sides, so
# every via gets a patch of both metals that overhangs it left and right,
# or above and below where a neighbour is too close sideways.
proc cut {layer x0 y0 x1 y1 {along x}} {
    lassign [dict get {v1 {m1 m2 8} v2 {m2 m3 10} v3 {m3 m4 14}} $layer] below above over
    set ox [expr {$along eq "x" ? $over : 0}]
    set oy [expr {$along eq "y" ? $over : 0}]
    rect $below [expr {$x0 - $ox}] [expr {$y0 - $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]
    rect $above [expr {$x0 - $ox}] [expr {$y0 - $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]
    rect $layer $x0 $y0 $x1 $y1
}

# square cut centred on a point
proc via {layer x y {along x}} {
    set half [dict get {v1 26 v2 28 v3 32} $layer]
    cut $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $along
}

# ---------------------------------------------------------------- devices
#   name      device         w/finger  l     nf  {d g s b}

set halfA {
    S1A       nfet_01v8_lvt  10     0.15   40  {VCELL nH1 TA VSS}
    S3A_1     nfet_01v8_lvt  10     0.15   40  {VCELL nH1 m3A VSS}
    S3A_2     nfet_01v8_lvt  10     0.15   40  {m3A nH1 T2A VSS}
    S5A_1     nfet_01v8_lvt  10     0.15   40  {VCELL nH3 m5A VSS}
    S5A_2     nfet_01v8_lvt  10     0.15   40  {m5A nH3 BA VSS}
    S2A_1     nfet_01v8_lvt  10     0.15   30  {BA nL1 m2A VSS}
    S2A_2     nfet_01v8_lvt  10     0.15   30  {m2A nL1 VSS VSS}
    S4A       nfet_01v8_lvt  10     0.15   30  {B2A nL1 VSS VSS}
    S6A_1     pfet_01v8_lvt  10     0.35   90  {m6A pL3 TA TA}
    S6A_2     pfet_01v8_lvt  10     0.35   90  {m6A pL3 B2A B2A}
    S7A_1     pfet_01v8_lvt  10     0.35   60  {m7A pL3 T2A T2A}
    S7A_2     pfet_01v8_lvt  10     0.35   60  {m7A pL3 VSTOR VSTOR}
}

set halfB {
    S1B       nfet_01v8_lvt  10     0.15   40  {VCELL nH3 TB VSS}
    S3B_1     nfet_01v8_lvt  10     0.15   40  {VCELL nH3 m3B VSS}
    S3B_2     nfet_01v8_lvt  10     0.15   40  {m3B nH3 T2B VSS}
    S5B_1     nfet_01v8_lvt  10     0.15   40  {VCELL nH1 m5B VSS}
    S5B_2     nfet_01v8_lvt  10     0.15   40  {m5B nH1 BB VSS}
    S2B_1     nfet_01v8_lvt  10     0.15   30  {BB nL3 m2B VSS}
    S2B_2     nfet_01v8_lvt  10     0.15   30  {m2B nL3 VSS VSS}
    S4B       nfet_01v8_lvt  10     0.15   30  {B2B nL3 VSS VSS}
    S6B_1     pfet_01v8_lvt  10     0.35   90  {m6B pL1 TB TB}
    S6B_2     pfet_01v8_lvt  10     0.35   90  {m6B pL1 B2B B2B}
    S7B_1     pfet_01v8_lvt  10     0.35   60  {m7B pL1 T2B T2B}
    S7B_2     pfet_01v8_lvt  10     0.35   60  {m7B pL1 VSTOR VSTOR}
}

set driveP1 {
    GP1PA     pfet_01v8_lvt  1.68   0.5     1  {a1b P1 VSTOR VSTOR}
    GP1PB     pfet_01v8_lvt  1.68   0.5     1  {a1b RUN VSTOR VSTOR}
    GP1NA     nfet_01v8      1.68   0.15    1  {a1b P1 xgp1_n VSS}
    GP1NB     nfet_01v8      1.68   0.15    1  {xgp1_n RUN VSS VSS}
    DnL1_1P   pfet_01v8_lvt  1.68   0.5     1  {nL1_x1 a1b VSTOR VSTOR}
    DnL1_1N   nfet_01v8      0.84   0.15    1  {nL1_x1 a1b VSS VSS}
    DnL1_2P   pfet_01v8_lvt  3      0.5     1  {nL1_x2 nL1_x1 VSTOR VSTOR}
    DnL1_2N   nfet_01v8      3      0.15    1  {nL1_x2 nL1_x1 VSS VSS}
    DnL1_3P   pfet_01v8_lvt  8.4    0.5     2  {nL1 nL1_x2 VSTOR VSTOR}
    DnL1_3N   nfet_01v8      6      0.15    1  {nL1 nL1_x2 VSS VSS}
    DpL1_1P   pfet_01v8_lvt  1.68   0.5     1  {pL1_x1 a1b VSTOR VSTOR}
    DpL1_1N   nfet_01v8      0.84   0.15    1  {pL1_x1 a1b VSS VSS}
    DpL1_2P   pfet_01v8_lvt  3.2    0.5     1  {pL1_x2 pL1_x1 VSTOR VSTOR}
    DpL1_2N   nfet_01v8      1.6    0.15    1  {pL1_x2 pL1_x1 VSS VSS}
    DpL1_3P   pfet_01v8_lvt  8.4    0.5     1  {pL1_x3 pL1_x2 VSTOR VSTOR}
    DpL1_3N   nfet_01v8      3      0.15    1  {pL1_x3 pL1_x2 VSS VSS}
    DpL1_4P   pfet_01v8_lvt  7      0.5    12  {pL1 pL1_x3 VSTOR VSTOR}
    DpL1_4N   nfet_01v8      6      0.15    1  {pL1 pL1_x3 VSS VSS}
    LnH1_N1   nfet_01v8_lvt  2      0.15    1  {nH1_ob nL1_x1 VSS VSS}
    LnH1_N2   nfet_01v8_lvt  2      0.15    1  {nH1_o a1b VSS VSS}
    LnH1_P1   pfet_01v8_lvt  0.42   0.5     1  {nH1_ob nH1_o VLOC VLOC}
    LnH1_P2   pfet_01v8_lvt  0.42   0.5     1  {nH1_o nH1_ob VLOC VLOC}
    DnH1_1P   pfet_01v8_lvt  2      0.5     1  {nH1_x nH1_o VLOC VLOC}
    DnH1_1N   nfet_01v8      1      0.15    1  {nH1_x nH1_o VSS VSS}
    DnH1_2P   pfet_01v8_lvt  7      0.5     2  {nH1 nH1_x VLOC VLOC}
    DnH1_2N   nfet_01v8      10     0.15    1  {nH1 nH1_x VSS VSS}
}

set driveP3 {
    GP3PA     pfet_01v8_lvt  1.68   0.5     1  {a3b P3 VSTOR VSTOR}
    GP3PB     pfet_01v8_lvt  1.68   0.5     1  {a3b RUN VSTOR VSTOR}
    GP3NA     nfet_01v8      1.68   0.15    1  {a3b P3 xgp3_n VSS}
    GP3NB     nfet_01v8      1.68   0.15    1  {xgp3_n RUN VSS VSS}
    DnL3_1P   pfet_01v8_lvt  1.68   0.5     1  {nL3_x1 a3b VSTOR VSTOR}
    DnL3_1N   nfet_01v8      0.84   0.15    1  {nL3_x1 a3b VSS VSS}
    DnL3_2P   pfet_01v8_lvt  3      0.5     1  {nL3_x2 nL3_x1 VSTOR VSTOR}
    DnL3_2N   nfet_01v8      3      0.15    1  {nL3_x2 nL3_x1 VSS VSS}
    DnL3_3P   pfet_01v8_lvt  8.4    0.5     2  {nL3 nL3_x2 VSTOR VSTOR}
    DnL3_3N   nfet_01v8      6      0.15    1  {nL3 nL3_x2 VSS VSS}
    DpL3_1P   pfet_01v8_lvt  1.68   0.5     1  {pL3_x1 a3b VSTOR VSTOR}
    DpL3_1N   nfet_01v8      0.84   0.15    1  {pL3_x1 a3b VSS VSS}
    DpL3_2P   pfet_01v8_lvt  3.2    0.5     1  {pL3_x2 pL3_x1 VSTOR VSTOR}
    DpL3_2N   nfet_01v8      1.6    0.15    1  {pL3_x2 pL3_x1 VSS VSS}
    DpL3_3P   pfet_01v8_lvt  8.4    0.5     1  {pL3_x3 pL3_x2 VSTOR VSTOR}
    DpL3_3N   nfet_01v8      3      0.15    1  {pL3_x3 pL3_x2 VSS VSS}
    DpL3_4P   pfet_01v8_lvt  7      0.5    12  {pL3 pL3_x3 VSTOR VSTOR}
    DpL3_4N   nfet_01v8      6      0.15    1  {pL3 pL3_x3 VSS VSS}
    LnH3_N1   nfet_01v8_lvt  2      0.15    1  {nH3_ob nL3_x1 VSS VSS}
    LnH3_N2   nfet_01v8_lvt  2      0.15    1  {nH3_o a3b VSS VSS}
    LnH3_P1   pfet_01v8_lvt  0.42   0.5     1  {nH3_ob nH3_o VLOC VLOC}
    LnH3_P2   pfet_01v8_lvt  0.42   0.5     1  {nH3_o nH3_ob VLOC VLOC}
    DnH3_1P   pfet_01v8_lvt  2      0.5     1  {nH3_x nH3_o VLOC VLOC}
    DnH3_1N   nfet_01v8      1      0.15    1  {nH3_x nH3_o VSS VSS}
    DnH3_2P   pfet_01v8_lvt  7      0.5     2  {nH3 nH3_x VLOC VLOC}
    DnH3_2N   nfet_01v8      10     0.15    1  {nH3 nH3_x VSS VSS}
}

set share {
    GP2PA     pfet_01v8_lvt  1.68   0.5     1  {a2b P2 VSTOR VSTOR}
    GP2PB     pfet_01v8_lvt  1.68   0.5     1  {a2b RUN VSTOR VSTOR}
    GP2NA     nfet_01v8      1.68   0.15    1  {a2b P2 xgp2_n VSS}
    GP2NB     nfet_01v8      1.68   0.15    1  {xgp2_n RUN VSS VSS}
    DnS_1P    pfet_01v8_lvt  1.68   0.5     1  {nS_x1 a2b VSTOR VSTOR}
    DnS_1N    nfet_01v8      0.84   0.15    1  {nS_x1 a2b VSS VSS}
    DnS_2P    pfet_01v8_lvt  3      0.5     1  {nS_x2 nS_x1 VSTOR VSTOR}
    DnS_2N    nfet_01v8      3      0.15    1  {nS_x2 nS_x1 VSS VSS}
    DnS_3P    pfet_01v8_lvt  5.6    0.5     2  {nS nS_x2 VSTOR VSTOR}
    DnS_3N    nfet_01v8      4      0.15    1  {nS nS_x2 VSS VSS}
    LnHS_N1   nfet_01v8_lvt  2      0.15    1  {nHS_ob nS_x1 VSS VSS}
    LnHS_N2   nfet_01v8_lvt  2      0.15    1  {nHS_o a2b VSS VSS}
    LnHS_P1   pfet_01v8_lvt  0.42   0.5     1  {nHS_ob nHS_o VLOC VLOC}
    LnHS_P2   pfet_01v8_lvt  0.42   0.5     1  {nHS_o nHS_ob VLOC VLOC}
    DnHS_1P   pfet_01v8_lvt  2      0.5     1  {nHS_x nHS_o VLOC VLOC}
    DnHS_1N   nfet_01v8      1      0.15    1  {nHS_x nHS_o VSS VSS}
    DnHS_2P   pfet_01v8_lvt  3      0.5     1  {nHS nHS_x VLOC VLOC}
    DnHS_2N   nfet_01v8      3      0.15    1  {nHS nHS_x VSS VSS}
    SH1_1     nfet_01v8_lvt  10     0.15   10  {BA nS mSH VSS}
    SH1_2     nfet_01v8_lvt  10     0.15   10  {mSH nS BB VSS}
    SH2       nfet_01v8_lvt  10     0.15   20  {B2A nHS B2B VSS}
}

# Each flying capacitor is a stack of 20 devices of 36 fingers of 25/20, each
# in its own ring, because every p-diffusion must lie within 15 um of an
# n-tap (LU.3), which a 500 um finger cannot meet.
set stack 20
set caps {
    C1A       pfet_01v8      25     20     36  {BA TA BA BA}
    C2A       pfet_01v8      25     20     36  {B2A T2A B2A B2A}
    C2B       pfet_01v8      25     20     36  {B2B T2B B2B B2B}
    C1B       pfet_01v8      25     20     36  {BB TB BB BB}
}

set ports {VCELL VSTOR VLOC VSS P1 P2 P3 RUN TA BA TB BB}
set power {VCELL VSTOR VSS}

# nets in the tripler's charge path
set flying {TA BA T2A B2A TB BB T2B B2B}
set series {m2A m3A m5A m6A m7A m2B m3B m5B m6B m7B mSH}

# ---------------------------------------------------------------- generated cell geometry

# Rectangles of a generated cell's .mag file by layer, and its bbox.
proc magrects {def} {
    set layer ""
    set rects [dict create bbox {}]
    set file [open $def.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
        if {[regexp {^string FIXED_BBOX (.*)} $line -> values]} { dict set rects bbox $values }
    }
    close $file
    return $rects
}

proc maglayer {rects name} {
    if {[dict exists $rects $name]} { return [dict get $rects $name] }
    return {}
}

# Read a generated cell back from its .mag file: the source and drain
# columns, the gate contacts and the guard ring's bottom metal.
proc geometry {def w} {
    set rects [magrects $def]
    set m1 [maglayer $rects metal1]
    set pc [maglayer $rects polycont]
    set columns [concat [maglayer $rects ndiffc] [maglayer $rects pdiffc]]
    set bbox [dict get $rects bbox]

    set columns [lsort -integer -index 0 $columns]
    set bottom [lindex [lsort -integer -index 1 $columns] 0 1]
    foreach r $pc { set bottom [expr {min($bottom, [lindex $r 1])}] }
    set ring {}
    foreach r $m1 {
        if {[lindex $r 3] <= $bottom - 40} { lappend ring $r }
    }
    return [dict create bbox $bbox columns $columns pc $pc ring $ring]
}

# ---------------------------------------------------------------- capacitor unit taps

# The long sides of a capacitor unit's ring are contacted in short pieces,
# one centred on every gate, which keeps every p+ row within 15 um of a
# contacted n-tap (LU.3). The bottom pieces are 5 um long and strapped in
# metal 1, as they carry the accumulation charge. The top pieces only serve
# LU.3.
set tapped {}

proc taprows {def} {
    set rects [magrects $def]
    set gates [maglayer $rects pmos]
    set taps [maglayer $rects nsubdiff]
    set ytop [lindex [lsort -integer -index 3 $taps] end 3]
    set ybot [lindex [lsort -integer -index 1 $taps] 0 1]
    set xl [lindex [lsort -integer -index 0 $taps] 0 0]
    set xr [lindex [lsort -integer -index 2 $taps] end 2]

    # The cell is edited as the root and shared by every unit.
    load $def
    foreach g $gates {
        set cx [expr {([lindex $g 0] + [lindex $g 2]) / 2}]
        rect nsubdiffcont [expr {$cx - [u 0.5]}] [expr {$ytop - [u 0.17]}] [expr {$cx + [u 0.5]}] $ytop
        rect nsubdiffcont [expr {$cx - [u 2.5]}] $ybot [expr {$cx + [u 2.5]}] [expr {$ybot + [u 0.17]}]
        rect viali [expr {$cx - [u 2.5]}] $ybot [expr {$cx + [u 2.5]}] [expr {$ybot + [u 0.17]}]
    }

    # The bottom strap takes the well current of all 36 taps to one via at
    # the right end. It grows 1 um into the gap below the unit, because at
    # 0.23 um it added about 130 ohm to each unit's well.
    rect m1 [expr {$xl + [u 0.11]}] [expr {$ybot - [u 1.0]}] [expr {$xr - [u 0.11]}] [expr {$ybot + [u 0.2]}]
    load pwr_slice
}

# ---------------------------------------------------------------- placement

set lanes {}

# Capacitor lanes are kept at 3 um. Wider ones move the stacks to the right
# until a capacitor riser overlaps a switch riser in the channel (10 um lanes
# put the B2A riser of C2A over the BB riser of S5B_2).
proc lanewidth {net} {
    if {$net in [concat $::power $::flying $::series]} { return [u 3.0] }
    return [u 0.6]
}

# Place one device with its lower left corner at x y, strap its fingers and
# bring each terminal out on metal 2 to a riser lane on its right. Returns
# the x of the next free place.
proc device {name model w l nf nets x y} {
    lassign $nets drain gate source body
    set small [expr {$w < 3}]
    set unit [expr {$model eq "pfet_01v8"}]
    set options [list w $w l $l nf $nf guard 1 full_metal 1]
    if {$small} { lappend options botc 0 }

    # Capacitor units contact a fifth of each gate head, source and drain
    # row and ring short side, because full rows gave three million shapes
    # that took Magic half an hour to check. The accumulation charge comes
    # through the well and the ring's bottom row, not the p+ rows. The long
    # sides are left bare here and contacted by taprows.
    if {$unit} {
        lappend options polycov 20 viagate 20 diffcov 20 viasrc 20 viadrn 20 \
                        rlcov 20 gtc 0 gbc 0 viagb 0
    } else {
        lappend options viagb 100
    }

    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$options
    set def [instance list celldef $name]
    writeall force $def
    if {$unit && $def ni $::tapped} {
        taprows $def
        writeall force $def
        lappend ::tapped $def
    }
    set g [geometry $def $w]
    lassign [dict get $g bbox] bx0 by0 bx1 by1
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    set ::lasttop [expr {$y + $by1 - $by0}]

    # one lane per net, right of the device
    set lane [expr {$bx1 + $dx + [u 1.5]}]
    set terminals [dict create]
    foreach net [list $drain $source $gate $body] {
        if {![dict exists $terminals $net]} {
            set width [lanewidth $net]
            dict set terminals $net [expr {$lane + $width / 2}]
            set lane [expr {$lane + $width + [u 1.2]}]
        }
    }

    # gate contact rows
    set rows {}
    set top {}
    set bot {}
    foreach r [dict get $g pc] {
        if {[lindex $r 1] > 0} { lappend top $r } else { lappend bot $r }
    }
    set columns [dict get $g columns]
    set gx0 [expr {[lindex $columns 0 0] + $dx}]
    set gx1 [expr {[lindex $columns end 2] + $dx}]
    set gatetop 0
    set lx [dict get $terminals $gate]
    foreach row [list $top $bot] {
        if {[llength $row] == 0} continue
        set px0 1000000000; set px1 -1000000000; set py0 1000000000; set py1 -1000000000
        foreach r $row {
            lassign $r x0 y0 x1 y1
            set px0 [expr {min($px0, $x0 + $dx)}]; set px1 [expr {max($px1, $x1 + $dx)}]
            set py0 [expr {min($py0, $y0 + $dy)}]; set py1 [expr {max($py1, $y1 + $dy)}]
        }
        set gatetop [expr {max($gatetop, $py1)}]
        if {[llength $row] > 1} {
            rect poly [expr {min($gx0, $px0 - 16)}] [expr {$py0 - 16}] [expr {max($gx1, $px1 + 16)}] [expr {$py1 + 16}]
        }
        rect m1 [expr {$px0 - 12}] [expr {$py0 - 6}] [expr {$px1 + 12}] [expr {$py1 + 6}]
        set vx [expr {$px1 - 17}]
        set vy [expr {($py0 + $py1) / 2}]
        if {$small} {
            # The source riser passes left of the gate, so the gate via sits
            # above the drain column, 0.5 um over the contact.
            set right [lindex $columns end]
            set vx [expr {([lindex $right 0] + [lindex $right 2]) / 2 + $dx}]
            set vy [expr {$py1 + [u 0.5]}]
            rect m1 [expr {$px0 - 12}] [expr {$py0 - 6}] [expr {$vx + 23}] [expr {$py1 + 6}]
            rect m1 [expr {$vx - 23}] [expr {$py0 - 6}] [expr {$vx + 23}] $vy
        }
        set gatevia $vy
        via v1 $vx $vy
        rect m2 [expr {$vx - 26}] [expr {$vy - 26}] $lx [expr {$vy + 26}]
        lappend ::lanes [list $gate $lx $vy]
    }

    # guard ring to the body lane
    set ry0 1000000000; set ry1 -1000000000; set rx1 -1000000000
    foreach r [dict get $g ring] {
        set ry0 [expr {min($ry0, [lindex $r 1] + $dy)}]
        set ry1 [expr {max($ry1, [lindex $r 3] + $dy)}]
        set rx1 [expr {max($rx1, [lindex $r 2] + $dx)}]
    }
    set vy [expr {($ry0 + $ry1) / 2}]
    set vx [expr {$rx1 - 28}]
    via v1 $vx $vy [expr {$small ? "y" : "x"}]
    set lx [dict get $terminals $body]
    rect m2 [expr {$vx - 26}] [expr {$vy - 26}] $lx [expr {$vy + 26}]
    lappend ::lanes [list $body $lx $vy]

    # source and drain columns
    set cy0 [expr {[lindex $columns 0 1] + $dy}]
    set cy1 [expr {[lindex $columns 0 3] + $dy}]
    set ymid [expr {($cy0 + $cy1) / 2}]
    if {$small} {
        # one finger: source leaves above the gate, drain below the ring
        lassign $columns left right
        set sx [expr {([lindex $left 0] + [lindex $left 2]) / 2 + $dx}]
        set dxc [expr {([lindex $right 0] + [lindex $right 2]) / 2 + $dx}]
        set ys [expr {$gatevia + [u 0.8]}]
        set yd [expr {$ry0 - [u 0.6]}]
        via v1 $sx $ymid y
        rect m2 [expr {$sx - 20}] $ymid [expr {$sx + 20}] [expr {$ys + 20}]
        rect m2 [expr {$sx - 20}] [expr {$ys - 20}] [dict get $terminals $source] [expr {$ys + 20}]
        lappend ::lanes [list $source [dict get $terminals $source] $ys]
        via v1 $dxc $ymid y
        rect m2 [expr {$dxc - 20}] [expr {$yd - 20}] [expr {$dxc + 20}] $ymid
        rect m2 [expr {$dxc - 20}] [expr {$yd - 20}] [dict get $terminals $drain] [expr {$yd + 20}]
        lappend ::lanes [list $drain [dict get $terminals $drain] $yd]
        return [expr {$lane + [u 1.5]}]
    }

    # Capacitor units keep the narrow strap. Their p+ rows carry only the
    # overlap charge, and a 3 um strap under the MIM plates added 4.3 pF to
    # each bottom plate.
    set strap [expr {!$unit && $w * $nf >= 100 ? [u 3.0] : 52}]
    if {$drain eq $source} {
        set ys [list $ymid $ymid]
    } else {
        set quarter [expr {($cy1 - $cy0) / 4}]
        set ys [list [expr {$ymid + $quarter}] [expr {$ymid - $quarter}]]
    }
    set index 0
    foreach c $columns {
        set cx [expr {([lindex $c 0] + [lindex $c 2]) / 2 + $dx}]
        set yy [lindex $ys [expr {$index % 2}]]
        cut v1 [expr {$cx - 26}] [expr {$yy - $strap / 2}] [expr {$cx + 26}] [expr {$yy + $strap / 2}]
        incr index
    }
    foreach role {0 1} net [list $source $drain] {
        set yy [lindex $ys $role]
        set lx [dict get $terminals $net]
        rect m2 [expr {$gx0 - 30}] [expr {$yy - $strap / 2}] $lx [expr {$yy + $strap / 2}]
        lappend ::lanes [list $net $lx $yy $strap]
        if {$drain eq $source} break
    }
    return [expr {$lane + [u 1.5]}]
}

# ---------------------------------------------------------------- device row

proc lreverse_rows {rows} {
    set out {}
    foreach {a b c d e f} $rows { set out [linsert $out 0 $a $b $c $d $e $f] }
    return $out
}

set x 0
foreach group [list $driveP1 $halfA $share [lreverse_rows $halfB] $driveP3] {
    foreach {name model w l nf nets} $group {
        set x [device $name $model $w $l $nf $nets $x 0]
    }
}
set rowright $x

# ---------------------------------------------------------------- flying capacitors

set rowtop 0
foreach entry $lanes { set rowtop [expr {max($rowtop, [lindex $entry 2])}] }
set rowtop [expr {$rowtop + [u 30]}]

# Nets inside the driver chains stay under the device row, so their risers
# are a few um long instead of crossing the row and the whole channel.
set shared [concat $power $ports VLOC]
foreach {name model w l nf terminals} [concat $halfA $halfB $caps] { lappend shared {*}$terminals }
foreach {name model w l nf terminals} $share {
    if {[string match SH* $name]} { lappend shared {*}$terminals }
}
set localspan [dict create]
foreach entry $lanes {
    lassign $entry net lx
    if {$net in $shared} continue
    if {[dict exists $localspan $net]} {
        lassign [dict get $localspan $net] a b
        dict set localspan $net [list [expr {min($a, $lx)}] [expr {max($b, $lx)}]]
    } else {
        dict set localspan $net [list $lx $lx]
    }
}

# under-row tracks, reused along the row where their spans do not overlap
set trackwidth [dict create]
set tracky [dict create]
set rowends {}
foreach net [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::localspan $a] 0] - [lindex [dict get $::localspan $b] 0]}
}}} [dict keys $localspan]] {
    lassign [dict get $localspan $net] a b
    set row 0
    while {$row < [llength $rowends] && [lindex $rowends $row] > $a - [u 3]} { incr row }
    if {$row == [llength $rowends]} { lappend rowends $b } else { lset rowends $row $b }
    dict set tracky $net [expr {[u -4] - $row * [u 1.6]}]
    dict set trackwidth $net [u 0.6]
}

# high-side gate nets next to the power straps, as they swing from VLOC
set nets {}
set first [concat $power {nH1 nH3 nHS}]
foreach net [concat $first [lsort -unique [lmap entry $lanes {lindex $entry 0}]]] {
    if {$net ni $nets && ![dict exists $localspan $net]} { lappend nets $net }
}
foreach {name model w l nf terminals} $caps {
    foreach net $terminals { if {$net ni $nets} { lappend nets $net } }
}

# channel tracks, the power straps first
set y [expr {$rowtop}]
foreach net $nets {
    set width [expr {$net in [concat $power $flying] ? [u 10] : [u 0.6]}]
    if {$net in $series} { set width [u 3] }
    if {$net eq "VLOC"} { set width [u 3] }
    dict set tracky $net [expr {$y + $width / 2}]
    dict set trackwidth $net $width
    set y [expr {$y + $width + [u 1.0]}]
}
set channeltop [expr {$y + [u 30]}]

set x [u 20]
set capboxes {}
foreach {name model w l nf terminals} $caps {
    set y $channeltop
    for {set k 1} {$k <= $stack} {incr k} {
        set next [device ${name}_$k $model $w $l $nf $terminals $x $y]
        select cell ${name}_$k
        lassign [box values] x0 y0 x1 y1
        if {$k == 1} { set capbox [list $x0 $y0 $x1 $y1] }
        lset capbox 2 [expr {max([lindex $capbox 2], $x1)}]
        lset capbox 3 [expr {max([lindex $capbox 3], $y1)}]
        select clear
        set y [expr {$::lasttop + [u 2.0]}]
    }
    lappend capboxes $capbox
    set x $next
}
set right $x

# ---------------------------------------------------------------- risers and tracks

set extent [dict create]
foreach entry $lanes {
    lassign $entry net lx ly tall
    set ty [dict get $tracky $net]
    set half [expr {[lanewidth $net] / 2}]
    rect m3 [expr {$lx - $half}] [expr {min($ly, $ty) - [u 0.4]}] [expr {$lx + $half}] [expr {max($ly, $ty) + [u 0.4]}]
    # via array under a wide strap
    if {$tall ne "" && $tall >= [u 3.0] && $half >= [u 1.5]} {
        rect m2 [expr {$lx - $half}] [expr {$ly - $tall / 2}] [expr {$lx + $half}] [expr {$ly + $tall / 2}]
        cut v2 [expr {$lx - $half + [u 0.1]}] [expr {$ly - $tall / 2 + [u 0.1]}] \
               [expr {$lx + $half - [u 0.1]}] [expr {$ly + $tall / 2 - [u 0.1]}]
    } else {
        via v2 $lx $ly
    }
    cut v3 [expr {$lx - $half}] [expr {$ty - min($half, [dict get $trackwidth $net] / 2)}] \
            [expr {$lx + $half}] [expr {$ty + min($half, [dict get $trackwidth $net] / 2)}]
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] a b
        dict set extent $net [list [expr {min($a, $lx - $half)}] [expr {max($b, $lx + $half)}]]
    } else {
        dict set extent $net [list [expr {$lx - $half}] [expr {$lx + $half}]]
    }
}

# power straps run the whole width, so the decoupling can reach them
set xmin [u -30]
set xmax [expr {max($right, $rowright) + [u 30]}]
foreach net $power { dict set extent $net [list $xmin $xmax] }

foreach net [concat $nets [dict keys $localspan]] {
    lassign [dict get $extent $net] a b
    set ty [dict get $tracky $net]
    set half [expr {[dict get $trackwidth $net] / 2}]
    rect m4 $a [expr {$ty - $half}] $b [expr {$ty + $half}]
    box values $a [expr {$ty - $half}] [expr {$a + [u 0.6]}] [expr {$ty + $half}]
    label $net c metal4
    # port numbers follow the schematic's order, which the netlist keeps
    if {$net in $ports} { port make [expr {[lsearch -exact $ports $net] + 1}] }
}

# ---------------------------------------------------------------- decoupling over the arrays

# The top plate is contacted along a strip of 1 % of its width, about 2.4 um,
# since a wider strip only adds via3 cuts to a decoupling plate.
proc mim {name w x y} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax 300 lmax 300 ccov 1
    set def [instance list celldef $name]
    writeall force $def
    set rects [magrects $def]
    set bbox [dict get $rects bbox]

    # the top plate is the contact, the metal 4 strip at the edge is the bottom plate
    set best 0
    set top {}
    foreach r [maglayer $rects mimcapcontact] {
        lassign $r x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$area > $best} { set best $area; set top $r }
    }
    lassign $bbox bx0 by0
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    lassign $top x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

set slot [u 243]
set span [u 240]
set count 0
set captop 0
set capbottom 1000000000
foreach b $capboxes {
    set captop [expr {max($captop, [lindex $b 3])}]
    set capbottom [expr {min($capbottom, [lindex $b 1])}]
}
set row0 [expr {$capbottom + [u 5]}]
set row2 [expr {$captop + [u 5]}]
set barA [expr {$row0 + $slot - [u 1.5]}]
set barB [expr {$row0 + 2 * $slot - [u 1.5]}]
set barC [expr {$row2 + $slot - [u 1.5]}]

# two rows over every capacitor, each plate strapped to the bar above it
foreach b $capboxes {
    set cx [expr {[lindex $b 0] + [u 1]}]
    rect m3 $cx $row0 [expr {$cx + 2 * $slot + $span}] [expr {$row2 + 10}]
    foreach j {0 1} bar [list $barA $barB] {
        foreach i {0 1 2} {
            set plate [mim CDEC_[incr count] 240 [expr {$cx + $i * $slot}] [expr {$row0 + $j * $slot}]]
            lassign $plate x0 y0 x1 y1
            set mx [expr {($x0 + $x1) / 2}]
            rect m4 [expr {$mx - [u 5]}] [expr {$y1 - [u 1]}] [expr {$mx + [u 5]}] [expr {$bar + [u 0.6]}]
        }
    }
}

# a row above the arrays: the rest of the input decoupling, then storage
set firstx [expr {[lindex $capboxes 0 0] + [u 1]}]
set lastx $firstx
for {set i 0} {$i < 11} {incr i} {
    set sx [expr {$firstx + $i * $slot}]
    if {$i < 6} {
        set plate [mim CDEC_[incr count] 240 $sx $row2]
        lassign $plate x0 y0 x1 y1
        set mx [expr {($x0 + $x1) / 2}]
        rect m4 [expr {$mx - [u 5]}] [expr {$barB - [u 0.6]}] [expr {$mx + [u 5]}] [expr {$y0 + [u 1]}]
    } else {
        set plate [mim CSTO_[expr {$i - 5}] 224 $sx $row2]
        lassign $plate x0 y0 x1 y1
        set mx [expr {($x0 + $x1) / 2}]
        rect m4 [expr {$mx - [u 5]}] [expr {$y1 - [u 1]}] [expr {$mx + [u 5]}] [expr {$barC + [u 0.6]}]
    }
    set lastx [expr {$sx + $slot}]
}
rect m3 $firstx $row2 $lastx [expr {$row2 + $span + [u 0.5]}]

# bars and their drops to the channel straps
set vcellx [u -20]
set vssx [u -10]
set vstorx [expr {$xmax - [u 10]}]
set capright [expr {[lindex $capboxes end 2] + [u 2]}]
foreach bar [list $barA $barB] {
    rect m4 [expr {$vcellx - [u 2]}] [expr {$bar - [u 0.6]}] $capright [expr {$bar + [u 0.6]}]
    cut v3 [expr {$vcellx - [u 1.5]}] [expr {$bar - [u 0.5]}] [expr {$vcellx + [u 1.5]}] [expr {$bar + [u 0.5]}]
}
rect m3 [expr {$vcellx - [u 1.5]}] [dict get $tracky VCELL] [expr {$vcellx + [u 1.5]}] [expr {$barB + [u 0.6]}]
cut v3 [expr {$vcellx - [u 1.5]}] [expr {[dict get $tracky VCELL] - [u 1.5]}] [expr {$vcellx + [u 1.5]}] [expr {[dict get $tracky VCELL] + [u 1.5]}]

rect m3 [expr {$vssx - [u 1.5]}] $row2 $firstx [expr {$row2 + [u 20]}]
rect m3 [expr {$vssx - [u 1.5]}] [dict get $tracky VSS] [expr {$vssx + [u 1.5]}] [expr {$row2 + [u 20]}]
cut v3 [expr {$vssx - [u 1.5]}] [expr {[dict get $tracky VSS] - [u 1.5]}] [expr {$vssx + [u 1.5]}] [expr {[dict get $tracky VSS] + [u 1.5]}]

rect m4 [expr {$firstx + 6 * $slot}] [expr {$barC - [u 0.6]}] [expr {$vstorx + [u 2]}] [expr {$barC + [u 0.6]}]
cut v3 [expr {$vstorx - [u 1.5]}] [expr {$barC - [u 0.5]}] [expr {$vstorx + [u 1.5]}] [expr {$barC + [u 0.5]}]
rect m3 [expr {$vstorx - [u 1.5]}] [dict get $tracky VSTOR] [expr {$vstorx + [u 1.5]}] [expr {$barC + [u 0.6]}]
cut v3 [expr {$vstorx - [u 1.5]}] [expr {[dict get $tracky VSTOR] - [u 1.5]}] [expr {$vstorx + [u 1.5]}] [expr {[dict get $tracky VSTOR] + [u 1.5]}]

# ---------------------------------------------------------------- output

select top cell
save pwr_slice
writeall force
gds write pwr_slice.gds

# ---------------------------------------------------------------- finger-merged netlist

# Magic's own netlist of the slice keeps every finger, which simulates
# several times slower than the schematic. Parallel fingers are merged
# here into one device with m, and their junction areas and perimeters
# are summed and divided by m, because ngspice multiplies them again.
# Magic's merge option is not used: it lumps a node's whole junction on
# the merged device and then multiplies it by m as well. The kit's mult
# only scales mismatch, so it is given beside m.
proc number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> value suffix]} { return $text }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $suffix]]
    return [expr {$value * $scale}]
}

proc merge_fingers {source target} {
    set file [open $source]
    set lines [split [read $file] "\n"]
    close $file

    set groups [dict create]
    set order {}
    set rest {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]]} { lappend rest $line; continue }
        set parameters [dict create]
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] [number $value]
            } elseif {[string match sky130_* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        dict unset parameters m
        if {[llength $nets] == 4} {
            # source and drain are interchangeable
            lassign $nets drain gate source body
            if {[string compare $drain $source] > 0} {
                set nets [list $source $gate $drain $body]
                foreach {a b} {ad as pd ps} {
                    set value [dict get $parameters $a]
                    dict set parameters $a [dict get $parameters $b]
                    dict set parameters $b $value
                }
            }
        }
        set sizes [lmap key {w l} { expr {[dict exists $parameters $key] ? [dict get $parameters $key] : ""} }]
        set key [list $model $nets $sizes]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0 ad 0 as 0 pd 0 ps 0]
        }
        set group [dict get $groups $key]
        dict set group count [expr {[dict get $group count] + $count}]
        foreach junction {ad as pd ps} {
            if {[dict exists $parameters $junction]} {
                dict set group $junction [expr {[dict get $group $junction] + $count * [dict get $parameters $junction]}]
            }
        }
        dict set group parameters $parameters
        dict set groups $key $group
    }

    set out [open $target w]
    set index 0
    foreach line $rest {
        if {[string match .ends* $line]} {
            foreach key $order {
                lassign $key model nets
                set group [dict get $groups $key]
                set count [dict get $group count]
                set words [concat X$index $nets $model]
                dict for {name value} [dict get $group parameters] {
                    if {$name in {ad as pd ps}} { set value [expr {[dict get $group $name] / $count}] }
                    lappend words $name=[format %.6g $value]
                }
                if {$count != 1} { lappend words mult=[format %g $count] m=[format %g $count] }
                puts $out [join $words]
                incr index
            }
        }
        puts $out $line
    }
    close $out
}

extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o pwr_slice_fingers.spice
merge_fingers pwr_slice_fingers.spice pwr_slice_merged.spice
quit -noprompt
