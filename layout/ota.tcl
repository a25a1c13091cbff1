# Amplifier ota layout

# Device sizes. MOS: width and length (um), fingers, and for an instance array the number of
# instances. rppd: width and length of one stripe (um), bends. MIM: width and length (um).
# Main amplifier
array set size {
    MP0   {240   1    24}
    MP1   {50    1.25 5   10}
    MP2   {50    1.25 5   10}
    MP3   {120   0.4  12}
    MP4   {120   0.4  12}
    MN3   {200   0.45 20}
    MN4   {200   0.45 20}
    MN1   {270   5    27}
    MN2   {270   5    27}
    MPD   {10    1    1}
    MN1C  {90    5    9}
    MN2C  {90    5    9}
    MPB   {40    1    4}
    MNB   {120   5    12}
    MI1   {1     0.4  1}
    MI2   {1     0.45 1}
    MZP1  {1     0.4  1}
    MZC1  {1     0.45 1}
    MZC2  {1     0.45 1}
    MZC3  {1     0.45 1}
    MZC4  {1     0.45 1}
    MZNB  {1     0.45 1}
}

# Gain boost of the NMOS cascodes
array set size {
    MB0   {10    1    1}
    MB1   {40    0.5  4}
    MB2   {40    0.5  4}
    MB3   {10    2    1}
    MB4   {10    2    1}
    MB5   {10    0.45 1}
    MB6   {10    0.45 1}
    MB7   {5     1    1}
    MB8   {5     1    1}
    MB9   {10    0.4  1}
    MB10  {10    0.4  1}
    MC5   {5     1    1}
    MC6   {5     1    1}
    MC1   {5     1    1}
    MC2   {5     1    1}
    MC3   {5     1    1}
    MC4   {5     1    1}
    MC7   {5     2    1}
    MBD   {10    1    1}
    MBR   {10    1    1}
    MRN   {2.6   3.4  1}
    MRS   {2.6   3.4  1}
    MRP   {2     1    1}
    RX1   {0.5   50   4}
    RX2   {0.5   50   4}
    RX3   {0.5   50   4}
    MRX   {2     0.45 1}
    CX    {10    10}
    MZP2  {1     0.4  1}
    MZP5  {1     0.4  1}
    MZN3  {1     0.45 1}
    MZN6  {1     0.45 1}
}

# Gain boost of the PMOS cascodes
array set size {
    MAM   {10    1    1}
    MAN   {5     2    1}
    MA0   {5     2    1}
    MA1   {20    0.5  2}
    MA2   {20    0.5  2}
    MA3   {10    1    1}
    MA4   {10    1    1}
    MA5   {10    0.4  1}
    MA6   {10    0.4  1}
    MA9   {20    0.45 2}
    MA10  {20    0.45 2}
    MA7   {10    2    1}
    MA8   {10    2    1}
    MD5   {5     1    1}
    MD6   {5     1    1}
    MD1   {5     1    1}
    MD2   {5     1    1}
    MD3   {5     1    1}
    MD4   {5     1    1}
    MD7   {10    2    1}
    MAD   {10    1    1}
    MAR   {10    1    1}
    MPR   {25    0.5  3}
    MPC   {12    0.4  1}
    MRU   {2.5   2    1}
    MRT   {10    2    1}
    MRQ   {2     1    1}
    MZP3  {1     0.4  1}
    MZP6  {1     0.4  1}
    MZN4  {1     0.45 1}
    MZN5  {1     0.45 1}
    MZN7  {1     0.45 1}
    MZN8  {1     0.45 1}
}

# Switched-capacitor CMFB
array set size {
    CS1   {8.2   8.2}
    CS2   {8.2   8.2}
    CR1   {8.2   8.2}
    CR2   {8.2   8.2}
    MS1   {0.3   0.45 1}
    MS2   {0.3   0.45 1}
    MS3   {0.3   0.45 1}
    MS4   {0.3   0.45 1}
    MS5   {0.3   0.45 1}
    MS6   {0.3   0.45 1}
    MS7   {0.3   0.45 1}
    MS8   {0.6   0.4  1}
    MS9   {0.3   0.45 1}
    MS10  {0.6   0.4  1}
    MRM   {10    1    1}
    MRD   {30    5    3}
    MCD   {10    1    1}
    MZP4  {1     0.4  1}
    MZN1  {0.3   2    1}
    MZN2  {1     0.45 1}
}

# Set pitches and widths (um)
set track_pitch 0.9
set track_width 0.5
set spine_pitch 1.4
set spine_width 0.6
set ring_width 1.0
set ring_margin 0.6

# Name the ports in schematic order
set ports {vdd vss inp inn outp outn vcmo ibmain ibauxn ibauxp ibcm p1 p1b p2 p2b pd}

# Start the top cell
drc off
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) ota
load ota
units microns

# Snap to the 5 nm grid and paint in um
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Generate one cell for each MOS size
proc devcell {type wf l nf} {
    global devcells
    set key "$type $wf $l $nf"
    if {![info exists devcells($key)]} {
        set devcells($key) [magic::gencell_makecell sg13g2::sg13_hv_$type \
            w $wf l $l nf $nf m 1 guard 0 topc 1 botc 1 viasrc 100 viadrn 100 \
            viagate 0 doports 0 conn_gates 0 gate_ring 0]
    }
    return $devcells($key)
}

# Draw an rppd with the kit's KLayout PCell and read it unchanged. Magic's own rppd leaves out
# EXTBlock and fails DRC at its snake ends, so the PCell's GDS is kept as it is.
proc rescell {key} {
    global size env rescells
    lassign $size($key) w l b
    set name [string map {. p} "rppd_w${w}_l${l}_b${b}"]
    if {![info exists rescells($name)]} {
        if {![info exists env(KLAYOUT_PATH)]} {
            set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
        }
        set text [exec klayout -zz -r ../../layout/rppd.py -rd w=$w -rd l=$l -rd b=$b \
            -rd name=$name -rd out=$name.gds 2>@1]
        if {![regexp -line {^rppd ends (.*)$} $text - geometry]} {
            error "rppd.py gave no geometry for $key: $text"
        }
        gds readonly true
        gds read $name.gds
        gds readonly false
        load ota
        set rescells($name) [list $name $geometry]
    }
    return $rescells($name)
}

# Split a width into fingers on a 10 nm grid, counting the fingers of every instance
proc sized {key} {
    global size
    lassign $size($key) w l nf count
    if {$count eq ""} {set count 1}
    return [list [expr {round(100.0 * $w / $nf) / 100.0}] $l [expr {$nf * $count}]]
}

# Describe a row entry: name, type, finger width, length, fingers, drain, gate, source
proc dev {name type d g s} {
    lassign [sized $name] wf l nf
    return [list $name $type $wf $l $nf $d $g $s]
}

proc dummy {type key} {
    lassign [sized $key] wf l nf
    set rail [expr {$type eq "pmos" ? "vdd" : "vss"}]
    return [list dummy $type $wf $l 1 $rail $rail $rail]
}

# Turn a matched array into rows of units with a dummy at each end. Each letter is one unit
# of the device it maps to; the units of a device must hold its fingers exactly.
proc matched {type rows map} {
    set count [dict create]
    foreach row $rows {
        foreach letter $row {dict incr count $letter}
    }
    dict for {letter unit} $map {
        set key [lindex $unit 0]
        set fingers [lindex [sized $key] 2]
        if {![dict exists $count $letter] || $fingers % [dict get $count $letter] != 0} {
            error "$key: $fingers fingers do not fill the units of letter $letter"
        }
        dict set per $letter [expr {$fingers / [dict get $count $letter]}]
    }
    set result {}
    foreach row $rows {
        set first [lindex [dict get $map [lindex $row 0]] 0]
        set entries [list [dummy $type $first]]
        foreach letter $row {
            lassign [dict get $map $letter] key d g s
            lassign [sized $key] wf l
            lappend entries [list $key$letter $type $wf $l [dict get $per $letter] $d $g $s]
        }
        lappend entries [dummy $type $first]
        lappend result $entries
    }
    return $result
}

# Current sources: 7 rows of 3-finger units, the bias diode across the middle. Each side's
# units are point-symmetric to the other's, so both sides share one centroid; the three CMFB
# units of a side (c, d) sit 1/6 unit off the middle column.
set sources [matched nmos {
    {a b d a}
    {b c a b}
    {a b b c}
    {m m m m}
    {d a a b}
    {a b d a}
    {b c a b}
} {a {MN1 xn vbn vss} b {MN2 xp vbn vss} c {MN1C xn vcmfb vss} d {MN2C xp vcmfb vss}
   m {MNB vbn vbn vss}}]

# Input pair: 4 rows of 5-finger units, rows ordered ABBA, so it is common centroid
set pair [matched pmos {
    {a b a b a}
    {b a b a b}
    {b a b a b}
    {a b a b a}
} {a {MP1 yn inp tail} b {MP2 yp inn tail}}]

# Cascodes: ABBA in one row
set ncas [lindex [matched nmos {{a b b a a b b a}} {a {MN3 outn gnn xn} b {MN4 outp gnp xp}}] 0]
set pcas [lindex [matched pmos {{a b b a a b b a}} {a {MP3 outn gpn yn} b {MP4 outp gpp yp}}] 0]

# Stack the rows bottom to top, with the capacitor row among them
set rows {}

# NMOS of the NMOS-cascode gain boost, with the reference divider
lappend rows [list \
    [dev MB3 nmos fn1 kn vss] [dev MB4 nmos fn2 kn vss] \
    [dev MC7 nmos kn kn vss] [dev MZN6 nmos kn pd vss] \
    [dev MB5 nmos gnp vcn fn1] [dev MB6 nmos gnn vcn fn2] \
    [dev MRN nmos vcn vcn vss] [dev MRS nmos vpcn vcn vss] \
    [dev MZN3 nmos vcn pd vss] [dev MRX nmos rx3 pdb vss] \
    [list resistors rppd {RX1 vcmo rx1} {RX2 rx1 vxref} {RX3 vxref rx3}]]

# PMOS of the NMOS-cascode gain boost
lappend rows [list \
    [dev MBD pmos ibauxn ibauxn vdd] [dev MZP2 pmos ibauxn pdb vdd] \
    [dev MB0 pmos tn ibauxn vdd] [dev MB1 pmos fn1 xp tn] [dev MB2 pmos fn2 xn tn] \
    [dev MB7 pmos en1 ibauxn vdd] [dev MB8 pmos en2 ibauxn vdd] \
    [dev MB9 pmos gnp vpcn en1] [dev MB10 pmos gnn vpcn en2] \
    [dev MC5 pmos sn1 ibauxn vdd] [dev MC6 pmos sn2 ibauxn vdd] \
    [dev MC1 pmos vss xp sn1] [dev MC2 pmos kn vxref sn1] \
    [dev MC3 pmos vss xn sn2] [dev MC4 pmos kn vxref sn2] \
    [dev MBR pmos vcn ibauxn vdd] [dev MRP pmos vpcn vpcn vdd] \
    [dev MZP5 pmos vpcn pdb vdd]]

# Current sources and NMOS cascodes
foreach row $sources {lappend rows $row}
lappend rows $ncas

# CMFB switches and bias, power-down switches
lappend rows [list \
    [dev MI2 nmos pdb pd vss] \
    [dev MZC1 nmos gnp pd vcmo] [dev MZC2 nmos gnn pd vcmo] \
    [dev MZC3 nmos gpp pd vcmo] [dev MZC4 nmos gpn pd vcmo] \
    [dev MZNB nmos vbn pd vss] \
    [dev MRD nmos vbref vbref vss] [dev MZN2 nmos vbref pd vss] \
    [dev MZN1 nmos vcmfb pd vbref] \
    [dev MS1 nmos rtp p1 vbref] [dev MS2 nmos rtn p1 vbref] \
    [dev MS3 nmos rbp p1 vcmo] [dev MS4 nmos rbn p1 vcmo] \
    [dev MS5 nmos rtp p2 vcmfb] [dev MS6 nmos rtn p2 vcmfb] \
    [dev MS7 nmos rbp p2 outp] [dev MS9 nmos rbn p2 outn]]
lappend rows caps

# Tail source, PMOS cascodes and the CMFB's PMOS switches, then the input pair
lappend rows [concat [list [dummy pmos MP0] [dev MP0 pmos tail ibmain vdd]] $pcas \
    [list [dev MS8 pmos rbp p2b outp] [dev MS10 pmos rbn p2b outn]]]
foreach row $pair {lappend rows $row}

# Bias mirrors and PMOS of the PMOS-cascode gain boost
lappend rows [list \
    [dev MPD pmos ibmain ibmain vdd] [dev MZP1 pmos ibmain pdb vdd] \
    [dev MPB pmos vbn ibmain vdd] [dev MI1 pmos pdb pd vdd] \
    [dev MCD pmos ibcm ibcm vdd] [dev MZP4 pmos ibcm pdb vdd] \
    [dev MRM pmos vbref ibcm vdd] \
    [dev MAD pmos ibauxp ibauxp vdd] [dev MZP3 pmos ibauxp pdb vdd] \
    [dev MAM pmos vbna ibauxp vdd] \
    [dev MA3 pmos fp1 ibauxp vdd] [dev MA4 pmos fp2 ibauxp vdd] \
    [dev MA5 pmos gpp vpcp fp1] [dev MA6 pmos gpn vpcp fp2] \
    [dev MD5 pmos sp1 ibauxp vdd] [dev MD6 pmos sp2 ibauxp vdd] \
    [dev MD1 pmos vss gpp sp1] [dev MD2 pmos kp vcp sp1] \
    [dev MD3 pmos vss gpn sp2] [dev MD4 pmos kp vcp sp2] \
    [dev MAR pmos ys ibauxp vdd] [dev MPR pmos vss vcmo ys] \
    [dev MPC pmos vcp vcp ys] [dev MRQ pmos vpcp vpcp vdd] \
    [dev MZP6 pmos vpcp pdb vdd]]

# NMOS of the PMOS-cascode gain boost
lappend rows [list \
    [dev MAN nmos vbna vbna vss] [dev MA0 nmos tp vbna vss] \
    [dev MRU nmos vcp vbna vss] [dev MRT nmos vpcp vbna vss] \
    [dev MZN5 nmos vbna pd vss] [dev MZN4 nmos vcp pd vss] \
    [dev MA1 nmos fp1 yp tp] [dev MA2 nmos fp2 yn tp] \
    [dev MA9 nmos gpp vcp ep1] [dev MA10 nmos gpn vcp ep2] \
    [dev MA7 nmos ep1 kp vss] [dev MA8 nmos ep2 kp vss] \
    [dev MD7 nmos kp kp vss] [dev MZN7 nmos kp pd vss] \
    [dev MZN8 nmos ys pd vss]]

# Line up the capacitors, CMFB ones common centroid with dummies: name, size, top plate, bottom plate
set caps [list \
    [list dummy CS1 vss vss] [list CS1 CS1 vcmfb outp] [list CR1 CR1 rtp rbp] \
    [list CR2 CR2 rtn rbn] [list CS2 CS2 vcmfb outn] [list dummy CS2 vss vss] \
    [list CX CX vxref vss]]

# Keep the spines of differential partners apart
set partners {outp outn xp xn yp yn inp inn gnp gnn gpp gpn}

# Place the capacitors above the last channel; their plates drop on Metal4 into it
proc place_caps {} {
    global caps size channels track_pitch x0 y right ring_width all_drops cap_channel
    lassign [lindex $channels end] base row_pins none nets
    set cap_channel $base
    foreach cap $caps {
        foreach net [lrange $cap 2 3] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set cap_base [expr {$base + [llength $nets] * $track_pitch + 6.5}]
    set cursor [expr {$x0 + $ring_width}]
    set drops {}
    foreach cap $caps {
        lassign $cap name key top bottom
        lassign $size($key) cw cl
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cl doports 0]
        set half [expr {$cw / 2.0 + 0.6}]
        set cx [grid [expr {$cursor + $half}]]
        set cy [grid [expr {$cap_base + $cl / 2.0 + 0.6}]]
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        set left [expr {$cx - $half}]

        # Bring the top plate down: TopMetal1 tab, TopVia1 to a Metal5 island, Via4 to Metal4
        rect metal6 [expr {$left + 1.0}] [expr {$cap_base - 4.0}] [expr {$left + 3.0}] [expr {$cap_base + 1.2}]
        square via5 [expr {$left + 2.0}] [expr {$cap_base - 3.0}] 0.5
        rect metal5 [expr {$left + 1.2}] [expr {$cap_base - 5.0}] [expr {$left + 2.8}] [expr {$cap_base - 2.3}]
        square via4 [expr {$left + 2.0}] [expr {$cap_base - 4.5}] 0.2
        lappend drops [list [expr {$left + 2.0}] $top [expr {$cap_base - 4.3}]]

        # Bring the bottom plate down: Metal5 tab, Via4 to Metal4
        rect metal5 [expr {$left + 6.4}] [expr {$cap_base - 5.0}] [expr {$left + 8.0}] [expr {$cap_base + 0.1}]
        square via4 [expr {$left + 7.2}] [expr {$cap_base - 4.5}] 0.2
        lappend drops [list [expr {$left + 7.2}] $bottom [expr {$cap_base - 4.3}]]

        set cursor [expr {$cx + $half + 2.0}]
        set top_edge [expr {$cy + $half}]
    }
    set right [expr {max($right, $cursor - 2.0)}]
    lset channels end [list $base $row_pins $drops $nets]
    set all_drops $drops
    set y [expr {$top_edge + 2.0}]
    puts [format "layout: %d capacitors, %.1f um high with their drops" [llength $caps] [expr {$y - $cap_base + 5.0}]]
}

# Stack resistors on their side, each 1 um right of the one below, so that the risers from
# their ends pass clear of each other
set res_pitch 4.6
proc place_resistors {resistors} {
    global cursor yc row_pins res_pitch
    set count [llength $resistors]
    set bottom [expr {$yc - $count * $res_pitch / 2 + 0.5}]
    set right $cursor
    set i 0
    foreach item $resistors {
        lassign $item key a b
        lassign [rescell $key] cell geometry
        lassign $geometry xa ya xb yb - x1 y1 x2 y2
        set x [grid [expr {$cursor + 1.5 + $i + 0.61}]]
        set y [grid [expr {$bottom + $i * $res_pitch + $x2}]]
        getcell $cell 90 child 0 0 parent ${x}um ${y}um

        # Turned a quarter clockwise, a point (u, v) of the cell lands at (x + v, y - u)
        set ax [expr {$x + $ya}]
        set ay [expr {$y - $xa}]
        set bx [expr {$x + $yb}]
        set by [expr {$y - $xb}]
        rect metal1 [expr {$ax - 1.05}] [expr {$ay - 0.2}] [expr {$ax + 0.1}] [expr {$ay + 0.2}]
        square via1 [expr {$ax - 0.8}] $ay 0.15
        lappend row_pins [list [expr {$ax - 0.8}] $a [expr {$ay - 0.15}]]
        rect metal1 [expr {$bx - 0.1}] [expr {$by - 0.2}] [expr {$bx + 1.05}] [expr {$by + 0.2}]
        square via1 [expr {$bx + 0.8}] $by 0.15
        lappend row_pins [list [expr {$bx + 0.8}] $b [expr {$by - 0.15}]]
        set right [expr {max($right, $bx + 1.05, $x + $y2)}]
        incr i
    }
    set cursor [expr {$right + 0.6}]
}

# Place rows with guard rings; collect channel pins
set x0 0.0
set y 0.0
set right 0.0
set channels {}

foreach row $rows {
    if {$row eq "caps"} {
        place_caps
        continue
    }
    set nwell [expr {[lindex $row 0 1] eq "pmos"}]
    set rail [expr {$nwell ? "vdd" : "vss"}]

    # Find the row height from the widest finger or the resistor stack
    set top 0.0
    foreach entry $row {
        if {[lindex $entry 1] eq "rppd"} {
            set stack [expr {([llength $entry] - 2) * $res_pitch / 2 + 0.3}]
            set top [expr {max($top, $stack)}]
        } else {
            set top [expr {max($top, [lindex $entry 2] / 2 + ($nwell ? 0.62 : 0.37))}]
        }
    }
    set yc [grid [expr {$y + $ring_width + $ring_margin + $top}]]
    set inner_top [expr {$yc + $top + $ring_margin}]

    # Place the devices left to right. The generator spaces contacts l + 0.38 um apart and a
    # PMOS well reaches 0.77 um past the outer contacts; an NMOS needs 0.7 um for its gate riser.
    set cursor [expr {$x0 + $ring_width + $ring_margin}]
    set row_pins {}
    foreach entry $row {
        if {[lindex $entry 1] eq "rppd"} {
            place_resistors [lrange $entry 2 end]
            continue
        }
        lassign $entry name dtype wf l nf d g s
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0}]
        if {$nwell} {
            set xc [grid [expr {$cursor + 0.77 + $half}]]
            set cursor [expr {$xc + $half + 0.77}]
        } else {
            set xc [grid [expr {$cursor + 0.70 + $half}]]
            set cursor [expr {$xc + $half + 0.15 + 0.4}]
        }
        getcell [devcell $dtype $wf $l $nf] child 0 0 parent ${xc}um ${yc}um

        # Take the source and drain contacts, which alternate from a drain
        for {set k 0} {$k <= $nf} {incr k} {
            set x [grid [expr {$xc - $half + $k * $pitch}]]
            set net [expr {$k % 2 ? $s : $d}]
            lappend row_pins [list $x $net [expr {$yc + $wf / 2 - 0.3}]]

            # Widen the contact metal of narrow fingers to meet M1 minimum area
            if {$wf < 0.6} {
                rect metal1 [expr {$x - 0.25}] [expr {$yc - 0.1}] [expr {$x + 0.25}] [expr {$yc + 0.1}]
            }
        }

        # Strap the gates with bars over the poly contacts and a riser on the left
        set ybar [expr {$yc + $wf / 2 + 0.22}]
        set xg [expr {$xc - $half - 0.55}]
        rect metal1 [expr {$xg - 0.15}] [expr {$ybar - 0.08}] \
            [expr {$xc + $half - 0.19}] [expr {$ybar + 0.08}]
        square via1 $xg $ybar 0.15
        rect metal1 [expr {$xc - $half}] [expr {2 * $yc - $ybar - 0.08}] \
            [expr {$xc + $half}] [expr {2 * $yc - $ybar + 0.08}]
        lappend row_pins [list $xg $g [expr {$ybar - 0.15}]]
    }
    set inner_right [expr {$cursor + $ring_margin}]

    # Draw the guard ring and tie both its upper corners to the rail
    lassign [list $x0 $y [expr {$inner_right + $ring_width}] [expr {$inner_top + $ring_width}]] rx1 ry1 rx2 ry2
    set right [expr {max($right, $rx2 + ($nwell ? 0.62 : 0.0))}]
    set tap [expr {$nwell ? "hvnsd" : "hvpsd"}]
    set tapc [expr {$nwell ? "hvnsc" : "hvpsc"}]
    foreach side [list \
            [list $rx1 $ry1 $rx2 [expr {$ry1 + $ring_width}]] \
            [list $rx1 [expr {$ry2 - $ring_width}] $rx2 $ry2] \
            [list $rx1 $ry1 [expr {$rx1 + $ring_width}] $ry2] \
            [list [expr {$rx2 - $ring_width}] $ry1 $rx2 $ry2]] {
        lassign $side sx1 sy1 sx2 sy2
        rect $tap $sx1 $sy1 $sx2 $sy2
        rect metal1 $sx1 $sy1 $sx2 $sy2
        rect $tapc [expr {$sx1 + 0.25}] [expr {$sy1 + 0.25}] [expr {$sx2 - 0.25}] [expr {$sy2 - 0.25}]
    }
    if {$nwell} {
        rect nwell [expr {$rx1 - 0.62}] [expr {$ry1 - 0.62}] [expr {$rx2 + 0.62}] [expr {$ry2 + 0.62}]
    }
    foreach x [list [expr {$rx1 + 0.5}] [expr {$rx2 - 0.5}]] {
        rect metal1 [expr {$x - 0.3}] [expr {$ry2 - 0.5}] [expr {$x + 0.3}] [expr {$ry2 + 0.75}]
        square via1 $x [expr {$ry2 + 0.45}] 0.15
        lappend row_pins [list $x $rail [expr {$ry2 + 0.3}]]
    }

    # Order the channel above the ring, busiest net nearest the row
    set uses [dict create]
    foreach pin $row_pins {dict incr uses [lindex $pin 1]}
    set nets [lsort -stride 2 -index 1 -integer -decreasing $uses]
    set base [expr {$ry2 + 0.8}]
    lappend channels [list $base $row_pins {} [dict keys $nets]]
    set next [expr {$base + [dict size $uses] * $track_pitch + 1.0 + ($nwell ? 0.62 : 0.0)}]
    puts [format "layout: row %d, %d devices, %.1f x %.1f um ring, %d tracks in %.1f um" \
        [llength $channels] [llength $row] [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}] \
        [dict size $nets] [expr {$next - $ry2}]]
    set y $next
}

# Give a Metal4 spine to every net in two channels and to every port, near the middle of its pins
set where [dict create]
foreach channel $channels {
    lassign $channel base row_pins cap_drops nets
    foreach net $nets {dict lappend where $net $base}
    foreach pin [concat $row_pins $cap_drops] {dict lappend pin_x [lindex $pin 1] [lindex $pin 0]}
}
set wanted {}
dict for {net bases} $where {
    if {[llength $bases] > 1 || $net in $ports} {
        set xs [dict get $pin_x $net]
        lappend wanted [list $net [expr {[tcl::mathfunc::min {*}$xs] / 2 + [tcl::mathfunc::max {*}$xs] / 2}]]
    }
}
foreach port $ports {
    if {![dict exists $where $port]} {lappend wanted [list $port $right]}
}

# Keep spines clear of the capacitor drops and of each other
set spine_nets {}
set x [expr {$x0 + $ring_width + 0.5}]
set left_over [llength $wanted]
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net middle
    set x [expr {max($x, min($middle - 5.0, $right - $left_over * ($spine_pitch + 0.2)))}]
    incr left_over -1
    set index [lsearch $partners $net]
    if {$index >= 0 && [lindex $spine_nets end] eq [lindex $partners [expr {$index ^ 1}]]} {
        set x [expr {$x + $spine_pitch}]
    }
    set bases [expr {[dict exists $where $net] ? [dict get $where $net] : {}}]
    set crossing [expr {[llength $bases] > 0 && [tcl::mathfunc::min {*}$bases] <= $cap_channel
        && [tcl::mathfunc::max {*}$bases] >= $cap_channel}]
    while {$crossing} {
        set clear 1
        foreach drop $all_drops {
            if {abs([lindex $drop 0] - $x) < 0.9} {set clear 0}
        }
        if {$clear} break
        set x [expr {$x + 0.2}]
    }
    set spine_x($net) [grid $x]
    set spine_y($net) {}
    lappend spine_nets $net
    set x [expr {$x + $spine_pitch}]
}
set right [expr {max($right, $x)}]

# Draw the tracks, with M2 risers from the row below and M4 drops from the caps above
foreach channel $channels {
    lassign $channel base row_pins cap_drops nets
    set i 0
    foreach net $nets {
        set ty($net) [grid [expr {$base + $track_pitch / 2 + $i * $track_pitch}]]
        set xlo($net) 1e9
        set xhi($net) -1e9
        incr i
    }
    foreach pin $row_pins {
        lassign $pin x net ystart
        rect metal2 [expr {$x - 0.1}] $ystart [expr {$x + 0.1}] [expr {$ty($net) + 0.15}]
        square via2 $x $ty($net) 0.15
        set xlo($net) [expr {min($xlo($net), $x)}]
        set xhi($net) [expr {max($xhi($net), $x)}]
    }
    foreach drop $cap_drops {
        lassign $drop x net ystart
        rect metal4 [expr {$x - 0.3}] [expr {$ty($net) - 0.2}] [expr {$x + 0.3}] $ystart
        square via3 $x $ty($net) 0.2
        set xlo($net) [expr {min($xlo($net), $x)}]
        set xhi($net) [expr {max($xhi($net), $x)}]
    }
    foreach net $nets {
        if {$net in $spine_nets} {
            set xlo($net) [expr {min($xlo($net), $spine_x($net))}]
            set xhi($net) [expr {max($xhi($net), $spine_x($net))}]
            square via3 $spine_x($net) $ty($net) 0.2
            lappend spine_y($net) $ty($net)
        }
        set half [expr {$track_width / 2}]
        rect metal3 [expr {$xlo($net) - 0.3}] [expr {$ty($net) - $half}] \
            [expr {$xhi($net) + 0.3}] [expr {$ty($net) + $half}]
    }
}

# Draw the spines and label each port above its last via
set port_index 1
foreach net $spine_nets {
    set x $spine_x($net)
    if {[llength $spine_y($net)] == 0} {
        set lo [expr {$y - 2.0}]
        set hi $lo
    } else {
        set lo [tcl::mathfunc::min {*}$spine_y($net)]
        set hi [tcl::mathfunc::max {*}$spine_y($net)]
    }
    set port [expr {$net in $ports}]
    rect metal4 [expr {$x - $spine_width / 2}] [expr {$lo - 0.3}] \
        [expr {$x + $spine_width / 2}] [expr {$hi + ($port ? 1.5 : 0.3)}]
    set label_y($net) $hi
}
foreach port $ports {
    set x $spine_x($port)
    box values [grid [expr {$x - 0.3}]]um [grid [expr {$label_y($port) + 0.5}]]um \
        [grid [expr {$x + 0.3}]]um [grid [expr {$label_y($port) + 1.3}]]um
    label $port c metal4
    select area label
    port make $port_index
    incr port_index
    select clear
}

# Write the cells
puts "layout: [llength $spine_nets] spines, [llength $ports] ports"
writeall force
gds write ota.gds
select top cell
lassign [box values] left bottom right top
puts [format "layout: wrote build/layout/ota.mag and ota.gds, %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
quit -noprompt
