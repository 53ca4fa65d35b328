drc off
crashbackups stop
snap internal
cellname create ota
load ota

# ROWS
# Rows are drawn from the top down. A row names its kind and the net of its
# well or guard ring, then its devices. Each entry is one generated device:
# name, type, finger width, length, fingers, net of the even diffusion strips,
# net of the odd strips, gate net. Strips count from the left, so with two
# fingers the odd strip is the shared middle one. A resistor entry gives its
# segments in place of fingers and its top and bottom nets in place of the
# strips, and has no gate. The count of segments must be odd, so that the
# chain ends at the bottom.
set rows {
    {pfet vdd {
        {MPB   pfet 3.0  0.5  2 vdd ib   ib}
        {MB1   pfet 2.85 0.5  2 vdd vbc  ib}
        {MT    pfet 4.2  0.5  2 vdd tail ib}
        {ML2   pfet 4.8  0.5  4 vdd o2   ib}
        {MPD   pfet 5.0  0.5  2 vdd xpc  xpc}
        {MM3   pfet 3.3  0.35 1 vdd g3   g3}
        {MO3   pfet 3.3  0.35 4 vdd out  g3}
        {KP1   pfet 0.42 0.5  1 vdd ib   en}
        {KP2   pfet 0.42 0.5  1 vdd vbpc en}
        {KP3   pfet 0.42 0.5  1 vdd m    en}
        {KP4   pfet 0.42 0.5  1 vdd g3   en}
        {KP5   pfet 0.42 0.5  1 vdd pc1  en}
        {KP6   pfet 0.42 0.5  1 vdd pc2  en}
        {KP7   pfet 0.42 0.5  1 vdd tail en}
    }}
    {pfet vdd {
        {MP1a  pfet 2.0  3.0  1 vdd pc1  m}
        {MP2a  pfet 2.0  3.0  1 vdd pc2  m}
        {MP2b  pfet 2.0  3.0  1 vdd pc2  m}
        {MP1b  pfet 2.0  3.0  1 vdd pc1  m}
        {MPC1a pfet 2.5  0.5  1 pc1 m    vbpc}
        {MPC2a pfet 2.5  0.5  1 pc2 o1   vbpc}
        {MPC2b pfet 2.5  0.5  1 pc2 o1   vbpc}
        {MPC1b pfet 2.5  0.5  1 pc1 m    vbpc}
    }}
    {pfet tail {
        {DPL   pfet 18.75 0.8 1 tail tail tail}
        {M1a   pfet 18.75 0.8 2 tail f2   inp}
        {M2a   pfet 18.75 0.8 2 tail f1   inm}
        {M2b   pfet 18.75 0.8 2 tail f1   inm}
        {M1b   pfet 18.75 0.8 2 tail f2   inp}
        {M1c   pfet 18.75 0.8 2 tail f2   inp}
        {M2c   pfet 18.75 0.8 2 tail f1   inm}
        {M2d   pfet 18.75 0.8 2 tail f1   inm}
        {M1d   pfet 18.75 0.8 2 tail f2   inp}
        {DPR   pfet 18.75 0.8 1 tail tail tail}
    }}
    {nfet vss {
        {MC1a  nfet 2.0  0.5  1 f1  m    vbc}
        {MC2a  nfet 2.0  0.5  1 f2  o1   vbc}
        {MC2b  nfet 2.0  0.5  1 f2  o1   vbc}
        {MC1b  nfet 2.0  0.5  1 f1  m    vbc}
        {MS2   nfet 2.25 0.5  2 vss o2   o1}
        {MF    nfet 2.2  0.5  4 vss out  o1}
        {MD2   nfet 1.1  0.5  1 vss o2   o2}
        {MS3   nfet 1.1  0.5  2 vss g3   o2}
        {KN1   nfet 0.42 0.5  1 vss vbn  en_b}
        {KN2   nfet 0.42 0.5  1 vss k2   en_b}
        {KD2   nfet 2.1  0.5  1 k2  o1   o1}
        {KN3   nfet 0.42 0.5  1 vss o2   en_b}
        {KN4   nfet 0.42 0.5  1 tail f1  en_b}
        {KN5   nfet 0.42 0.5  1 tail f2  en_b}
    }}
    {nfet vss {
        {MNBa  nfet 8.0  8.0  1 vss vbn  vbn}
        {MN1a  nfet 8.0  8.0  1 vss f1   vbn}
        {MN2a  nfet 8.0  8.0  1 vss f2   vbn}
        {MN2b  nfet 8.0  8.0  1 vss f2   vbn}
        {MN1b  nfet 8.0  8.0  1 vss f1   vbn}
        {MNBb  nfet 8.0  8.0  1 vss vbn  vbn}
        {MB2   nfet 8.4  8.0  1 vss vbpc vbn}
    }}
    {res vss {
        {RB2   res_high_po_0p35 0.35 19.857 7 xpc vbpc}
        {RB1   res_high_po_0p35 0.35 14.0   3 vbc vbn}
        {RC    res_high_po_1p41 1.41 16.7   1 out cz}
    }}
}

# Nets wired on the right of the rows, where Cc is
set right_nets {o1 cz}
set ports {vdd vss inp inm out ib en en_b}

# PITCHES (um)
set device_gap 0.5
set resistor_gap 1.5
set ring_gap 1.2      ;# device box to guard ring centre line
set well_margin 0.45  ;# guard ring centre line to the well edge
set track_pitch 0.7
set track_width 0.3
set spine_pitch 0.9
set spine_width 0.4
set stub_width 0.23
set channel_margin 1.0

# DRAWING HELPERS
# No helper may take the name of a Magic command: the device generators call
# snap, box and the like, and a shadowed snap left every device cell empty.
# Coordinates are in um, rounded to the 5 nm grid.
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc at {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via_box {x y size} {
    set half [expr {$size / 2.0}]
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {via_box $x $y 0.26; sky130::via1_draw}
proc via2 {x y} {via_box $x $y 0.28; sky130::via2_draw}
proc via3 {x y} {via_box $x $y 0.32; sky130::via3_draw}
proc mcon {x y} {
    via_box $x $y 0.33
    paint li
    via_box $x $y 0.17
    sky130::mcon_draw
}

proc in_um {values} {
    set result {}
    foreach value $values {lappend result [magic::i2u $value]}
    return $result
}

# Bounding box of one layer inside a generated cell, in the cell's own um
proc layer_box {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set found [in_um [select bbox]]
    select clear
    load ota
    return $found
}


proc shift_points {points dx dy} {
    set result {}
    foreach point $points {
        lassign $point x y net
        lappend result [list [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $result
}

# DEVICES
# A device is generated with its lower-left corner at (x, 0). The returned
# dict holds its box, the strips that leave upwards and the points that leave
# downwards, each with its net, and the metal that joins its fingers or
# segments. Everything is moved to its row later.
proc make_device {entry x} {
    lassign $entry name type w l count even odd gate
    at $x 0 $x 0
    if {[string match res* $type]} {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nx $count snake 0 guard 0
    } else {
        magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $count guard 0 \
            topc 0 botc 1 viasrc 100 viadrn 100 viagate 100
    }
    set cell [instance list celldef $name]
    load $cell
    select top cell
    lassign [in_um [box values]] cx1 cy1 cx2 cy2
    load ota
    set dx [expr {$x - $cx1}]
    set dy [expr {-$cy1}]
    set device [dict create name $name box [list $x 0 [expr {$x + $cx2 - $cx1}] [expr {$cy2 - $cy1}]] metal {}]

    if {[string match res* $type]} {
        # Segments in series, joined alternately at the bottom and the top
        lassign [layer_box $cell xpolycontact] px1 py1 px2 py2
        set step [expr {$count > 1 ? ($px2 - $px1 - $w) / ($count - 1) : 0}]
        set ends {}
        for {set k 0} {$k < $count} {incr k} {
            lappend ends [expr {$px1 + $w / 2.0 + $k * $step + $dx}]
        }
        set bottom [expr {$py1 + $dy}]
        set top [expr {$py2 + $dy}]
        for {set k 0} {$k < $count - 1} {incr k} {
            set xa [expr {[lindex $ends $k] - 0.12}]
            set xb [expr {[lindex $ends [expr {$k + 1}]] + 0.12}]
            if {$k % 2 == 0} {
                dict lappend device metal [list m1 $xa [expr {$bottom + 0.05}] $xb [expr {$bottom + 0.35}]]
            } else {
                dict lappend device metal [list m1 $xa [expr {$top - 0.35}] $xb [expr {$top - 0.05}]]
            }
        }
        dict set device up [list [list [lindex $ends 0] [expr {$top - 0.1}] $even]]
        dict set device down [list [list [lindex $ends end] [expr {$bottom + 0.1}] $odd]]
        return $device
    }

    set contact [expr {$type eq "pfet" ? "pdiffc" : "ndiffc"}]
    lassign [layer_box $cell $contact] sx1 sy1 sx2 sy2
    lassign [layer_box $cell polycont] gx1 gy1 gx2 gy2
    set strips {}
    set step [expr {($sx2 - $sx1 - 0.17) / $count}]
    for {set k 0} {$k <= $count} {incr k} {
        set net [expr {$k % 2 == 0 ? $even : $odd}]
        lappend strips [list [expr {$sx1 + 0.085 + $k * $step + $dx}] [expr {$sy2 + $dy - 0.05}] $net]
    }
    dict set device up $strips

    # One bar joins the gate contacts of every finger
    set bar_y1 [expr {$gy1 + $dy - 0.03}]
    set bar_y2 [expr {$gy2 + $dy + 0.03}]
    dict lappend device metal [list m1 [expr {$gx1 + $dx - 0.03}] $bar_y1 [expr {$gx2 + $dx + 0.03}] $bar_y2]
    dict set device down [list [list [expr {($gx1 + $gx2) / 2.0 + $dx}] [expr {$bar_y1 + 0.05}] $gate]]
    return $device
}

# GENERATION
set made {}
foreach row $rows {
    lassign $row kind well entries
    set gap [expr {$kind eq "res" ? $resistor_gap : $device_gap}]
    set x 0.0
    set devices {}
    foreach entry $entries {
        set device [make_device $entry $x]
        lappend devices $device
        set x [expr {[lindex [dict get $device box] 2] + $gap}]
    }
    lappend made [list $kind $well $devices]
}

# CHANNELS
# Channel c lies above row c. Its lower tracks take the strips and the guard
# ring of row c, its upper tracks the gates (or resistor ends) of row c - 1,
# so stubs from above and from below never overlap.
set count [llength $made]
set channels {}
for {set c 0} {$c <= $count} {incr c} {
    set upper {}
    set lower {}
    if {$c > 0} {
        foreach device [lindex $made [expr {$c - 1}] 2] {
            foreach point [dict get $device down] {lappend upper [lindex $point 2]}
        }
    }
    if {$c < $count} {
        lappend lower [lindex $made $c 1]
        foreach device [lindex $made $c 2] {
            foreach point [dict get $device up] {lappend lower [lindex $point 2]}
        }
    }
    lappend channels [list [lsort -unique $upper] [lsort -unique $lower]]
}

# STACKING
# y falls from the top of channel 0. Each row's devices sit on a common
# bottom line inside their guard ring.
set y 0.0
set tracks {}            ;# {net channel y}
set row_boxes {}
for {set c 0} {$c <= $count} {incr c} {
    lassign [lindex $channels $c] upper lower
    set y [expr {$y - $channel_margin}]
    foreach net $upper {
        lappend tracks [list $net $c $y]
        set y [expr {$y - $track_pitch}]
    }
    if {[llength $upper] && [llength $lower]} {set y [expr {$y - $track_pitch}]}
    foreach net $lower {
        lappend tracks [list $net $c $y]
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - $channel_margin}]
    if {$c == $count} break

    set devices [lindex $made $c 2]
    set height 0.0
    set width 0.0
    foreach device $devices {
        lassign [dict get $device box] x1 y1 x2 y2
        set height [expr {max($height, $y2)}]
        set width [expr {max($width, $x2)}]
    }
    set top [expr {$y - $ring_gap - $well_margin}]
    set bottom [expr {$top - $height}]
    set moved {}
    foreach device $devices {
        select cell [dict get $device name]
        move s [on_grid [expr {-$bottom}]]um
        select clear
        lassign [dict get $device box] x1 y1 x2 y2
        dict set device box [list $x1 [expr {$y1 + $bottom}] $x2 [expr {$y2 + $bottom}]]
        dict set device up [shift_points [dict get $device up] 0 $bottom]
        dict set device down [shift_points [dict get $device down] 0 $bottom]
        set metal {}
        foreach piece [dict get $device metal] {
            lassign $piece layer x1 y1 x2 y2
            lappend metal [list $layer $x1 [expr {$y1 + $bottom}] $x2 [expr {$y2 + $bottom}]]
        }
        dict set device metal $metal
        lappend moved $device
    }
    lset made $c 2 $moved
    lappend row_boxes [list [expr {-$ring_gap}] [expr {$bottom - $ring_gap}] [expr {$width + $ring_gap}] [expr {$top + $ring_gap}]]
    set y [expr {$bottom - $ring_gap - $well_margin}]
}

proc track_y {net channel} {
    foreach track $::tracks {
        lassign $track name c y
        if {$name eq $net && $c == $channel} {return $y}
    }
    error "no track of $net in channel $channel"
}

# GUARD RINGS AND WELLS
# Each row has its own ring: n taps on the row's well net for the PMOS rows,
# p taps on vss for the rest. A stub from the ring's top left corner joins it
# to its net's track in the channel above.
set ring_rules [dict merge $sky130::ruleset {full_metal 1}]
set ring_stubs {}
for {set r 0} {$r < $count} {incr r} {
    lassign [lindex $made $r] kind well devices
    lassign [lindex $row_boxes $r] x1 y1 x2 y2
    if {$kind eq "pfet"} {
        set rules [dict merge $ring_rules {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    } else {
        set rules [dict merge $ring_rules {plus_diff_type psd plus_contact_type psc sub_type pwell}]
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    at $cx $cy $cx $cy
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $rules
    set sx [expr {$x1 + 0.6}]
    mcon $sx $y2
    lappend ring_stubs [list $r $sx $y2 $well]
}

# STUBS
# m1 from each strip up to its track and from each gate bar down to its track.
set spans {}   ;# net channel -> x extent of its stubs
proc stub {net channel x from} {
    global stub_width spans
    set y [track_y $net $channel]
    set half [expr {$stub_width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($from, $y)}] [expr {$x + $half}] [expr {max($from, $y)}]
    via1 $x $y
    dict lappend spans "$net $channel" $x
}

for {set r 0} {$r < $count} {incr r} {
    foreach device [lindex $made $r 2] {
        foreach piece [dict get $device metal] {rect {*}$piece}
        foreach point [dict get $device up] {
            lassign $point x y net
            stub $net $r $x $y
        }
        foreach point [dict get $device down] {
            lassign $point x y net
            stub $net [expr {$r + 1}] $x $y
        }
    }
}
foreach ring $ring_stubs {
    lassign $ring r x y net
    stub $net $r $x $y
}

# SPINES
# A net with tracks in more than one channel gets an m3 spine: o1 and cz on
# the right beside Cc (cz next to it), every other net on the left.
set used {}
foreach track $tracks {
    lassign $track net c y
    if {[dict exists $spans "$net $c"]} {dict lappend used $net $y}
}
set xmin 1e9
set xmax -1e9
foreach box $row_boxes {
    set xmin [expr {min($xmin, [lindex $box 0] - $well_margin)}]
    set xmax [expr {max($xmax, [lindex $box 2] + $well_margin)}]
}
set spine_x {}
set left 0
set right 0
foreach net $right_nets {
    dict set spine_x $net [expr {$xmax + 1.0 + $right * $spine_pitch}]
    incr right
}
foreach net [lsort [dict keys $used]] {
    if {$net ni $right_nets && [llength [dict get $used $net]] > 1} {
        dict set spine_x $net [expr {$xmin - 1.0 - $left * $spine_pitch}]
        incr left
    }
}

# MILLER CAPACITOR
# Cc sits right of the pair. Its top plate (o1) is reached on m4 from a via3
# on the o1 spine, its bottom plate (cz) on m3 from the cz spine.
set pair_box [lindex $row_boxes 2]
set cap_x [expr {$xmax + 1.0 + $right * $spine_pitch + 1.5}]
at $cap_x 0 $cap_x 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 30 l 30
set cap_cell [instance list celldef CC]
load $cap_cell
select top cell
lassign [in_um [box values]] kx1 ky1 kx2 ky2
load ota
set cap_y [expr {([lindex $pair_box 1] + [lindex $pair_box 3]) / 2.0 - ($ky2 - $ky1) / 2.0}]
select cell CC
move n [on_grid $cap_y]um
select clear
set dx [expr {$cap_x - $kx1}]
set dy [expr {$cap_y - $ky1}]
lassign [layer_box $cap_cell metal3] bx1 by1 bx2 by2
lassign [layer_box $cap_cell mimcapcontact] tx1 ty1 tx2 ty2
set mid [expr {($by1 + $by2) / 2.0 + $dy}]
set x_cz [dict get $spine_x cz]
set x_o1 [dict get $spine_x o1]
rect m3 [expr {$x_cz - 0.2}] [expr {$mid - 6.0}] [expr {$bx1 + $dx + 0.5}] [expr {$mid - 4.0}]
dict lappend used cz [expr {$mid - 5.0}]
via3 $x_o1 [expr {$mid + 5.0}]
rect m4 [expr {$x_o1 - 0.3}] [expr {$mid + 4.0}] [expr {$tx1 + $dx + 1.0}] [expr {$mid + 6.0}]
dict lappend used o1 [expr {$mid + 5.0}]

foreach net [dict keys $spine_x] {
    set x [dict get $spine_x $net]
    set ys [lsort -real [dict get $used $net]]
    set half [expr {$spine_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.25}]
}

# TRACKS
set half_track [expr {$track_width / 2.0}]
foreach track $tracks {
    lassign $track net c y
    if {![dict exists $spans "$net $c"]} continue
    set xs [dict get $spans "$net $c"]
    if {[dict exists $spine_x $net]} {
        lappend xs [dict get $spine_x $net]
        via2 [dict get $spine_x $net] $y
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half_track}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half_track}]
}

# PORTS
# Labelled on the spine where there is one, else on the net's only track.
set index 0
foreach net $ports {
    incr index
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set y [lindex [lsort -real [dict get $used $net]] end]
        at [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal3
    } else {
        set track [lsearch -inline -index 0 $tracks $net]
        lassign $track name c y
        set x [lindex [lsort -real [dict get $spans "$net $c"]] 0]
        at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c metal2
    }
    port make $index
}

# OUTPUT
select top cell
puts "ota: [in_um [box values]] um"
foreach cell [cellname list allcells] {
    catch {cellname filepath $cell .}
}
save ota
writeall force
gds write ota.gds
extract all
ext2spice cthresh 0
ext2spice -o ota.spice
quit -noprompt
