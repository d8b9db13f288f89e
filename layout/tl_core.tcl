# SIZES
# Transistors as in the netlist: total width, length, fingers. Passives: width, length (um).
set size {
    XM1    {26 3.25 8}
    XM2    {26 3.25 8}
    XM3    {26 3.25 8}
    XFA    {100 4 10}
    XFB    {50 4 5}
    XFAN1  {8 1 32}
    XFAN0A {32 4 32}
    XFAN0B {32 4 32}
    XFAN0C {32 4 32}
    XFAN0D {32 4 32}
    XFBN1  {4 1 16}
    XFBN0A {16 4 16}
    XFBN0B {16 4 16}
    XFBN0C {16 4 16}
    XFBN0D {16 4 16}
    XDP1   {21.42 1 63}
    XDP0   {63 12 63}
    XDN1   {21.42 1 63}
    XDN0   {63 12 63}
    XD31   {21.42 1 63}
    XD30   {63 12 63}
    XBP1   {3 1 6}
    XBP0A  {6 4 6}
    XBP0B  {6 4 6}
    XBN1   {3 1 6}
    XBN0A  {6 4 6}
    XBN0B  {6 4 6}
    XB31   {3 1 6}
    XB30A  {6 4 6}
    XB30B  {6 4 6}
    XR1    {0.5 72}
    XR2    {0.5 72}
    XC1    {20 20}
    XC2    {20 20}
}

# PLACEMENT
set bars 6                  ;# series bars for each averaging resistor
set row_length 170          ;# longest row of sink devices

# SINKS
# output, cascode, bottom devices from the top of the stack down, the drain of each, bottom gate
set sinks {
    FA {YA  XFAN1 {XFAN0A XFAN0B XFAN0C XFAN0D} {FAK FA3 FA2 FA1} VNB}
    FB {YB  XFBN1 {XFBN0A XFBN0B XFBN0C XFBN0D} {FBK FB3 FB2 FB1} VNB}
    BP {INP XBP1  {XBP0A XBP0B} {BPK BP1} VNB}
    BN {INN XBN1  {XBN0A XBN0B} {BNK BN1} VNB}
    B3 {N3  XB31  {XB30A XB30B} {B3K B31} VNB}
    DP {INP XDP1  XDP0 DPK VDIV}
    DN {INN XDN1  XDN0 DNK VDIV}
    D3 {N3  XD31  XD30 D3K VDIV}
}
# Bottom devices lie in double rows, one group of kinds to each, and the double rows of an array
# are ordered so that the centroids of its groups coincide. The first array lies lowest.
set arrays {{{DP BP} {DN BN} {D3 B3}} {FA FB}}
# Each pattern is one double row of cascodes above the arrays, and a kind's cascodes are shared
# out between its places in the pattern.
set cascode_rows {{DP DN D3 D3 DN DP BP BN B3 B3 BN BP} {FA FB FA}}

set pmos {XM1 XM2 XM3 XFA XFB}
# Wiring on these nets loads the gate-drive and follower loops, so their tracks and trunks
# are narrow and kept apart from their neighbours.
set loop_nodes {INP INN N3 YA YB}
set ports {VSS INP INN N3 SA SB G1 G2 YA YB VPF VDIV VNB VNC}

# GRID AND PAINT
set gap 0.6                 ;# contact to contact across a diffusion break
set pitch 0.6               ;# tracks and trunks
set sink_track 0.2          ;# width of the sink tracks
set to_contact 0.19         ;# gate edge to contact centre, as the generator draws it
set vias {}

proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc area {x1 y1 x2 y2} { box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um }

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Cuts are painted last, so that no later metal replaces them.
proc cut {layer x y w h} {
    lappend ::vias [list $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
}

proc measure {layer} {
    box values -200um -200um 200um 200um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# UNIT CELLS
# Each finger comes with its gate contact on top, and turned, with it below.
proc fet {type w l} {
    set key $type/$w/$l
    if {![info exists ::made($key)]} {
        foreach top {1 0} {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 topc $top botc [expr {!$top}] \
                viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]
            load $cell
            set ::channel($cell) [measure [string index $type 0]fet]
            set ::padbox($cell) [measure pc]
            lappend cells $cell
        }
        set ::made($key) [lindex $cells 0]
        set ::turned([lindex $cells 0]) [lindex $cells 1]
    }
    return $::made($key)
}

# The generator centres a finger on the 5 nm grid, so finger widths are rounded to 10 nm. 21 um in
# 63 fingers is drawn 20.79 um wide, 1% narrow, which is as far as LVS allows.
proc finger {name} {
    lassign [dict get $::size $name] w l ng
    fet [expr {$name in $::pmos ? "pmos" : "nmos"}] [format %.2f [expr {round(100.0 * $w / $ng) / 100.0}]] $l
}

proc fingers {name} { lindex [dict get $::size $name] 2 }

proc length {cell} {
    lassign $::channel($cell) x1 y1 x2 y2
    expr {$x2 - $x1}
}

# CHAINS
# A diffusion segment is a list: net {cell gate} net {cell gate} ... net.
# A finger whose gate and both sides share one net is a dummy.

proc chain {devices source} {
    set net [lindex $devices 0 2]
    set segment [list $net]
    foreach device $devices {
        lassign $device cell gate drain
        set net [expr {$net eq $source ? $drain : $source}]
        lappend segment [list $cell $gate] $net
    }
    return $segment
}

proc dummy {cell net} { list $net [list $cell $net] $net }

proc width {segments} {
    set x [expr {0.3 - $::gap}]
    foreach segment $segments {
        set x [expr {$x + $::gap}]
        foreach {finger net} [lrange $segment 1 end] {
            set x [expr {$x + [length [lindex $finger 0]] + 2 * $::to_contact}]
        }
    }
    return $x
}

proc sink {kind field} {
    lindex [dict get $::sinks $kind] [lsearch {out cascode bottoms drains gate} $field]
}

# one unit's bottom devices, from VSS up to the cascode's source
proc stack {kind} {
    set segment VSS
    foreach bottom [lreverse [sink $kind bottoms]] net [lreverse [sink $kind drains]] {
        lappend segment [list [finger $bottom] [sink $kind gate]] $net
    }
    return $segment
}

# Units of a kind alternate, so that neighbours share VSS or the cascode's source. A unit
# followed by another kind ends on VSS, and the two share it.
proc bottom_row {units} {
    set segments {}
    set segment {}
    set end ""
    foreach unit $units next [lrange $units 1 end] {
        set forward [stack $unit]
        set top [lindex $forward end]
        if {$end eq "VSS"} {
            lappend segment {*}[lrange $forward 1 end]
            set end $top
        } elseif {$end eq $top} {
            lappend segment {*}[lrange [lreverse $forward] 1 end]
            set end VSS
        } else {
            if {$segment ne {}} { lappend segments $segment }
            if {$next ne "" && $next ne $unit} {
                set segment [lreverse $forward]
                set end VSS
            } else {
                set segment $forward
                set end $top
            }
        }
    }
    lappend segments $segment
    set first [lindex $segments 0]
    lset segments 0 [concat [lrange [dummy [lindex $first 1 0] [lindex $first 0]] 0 1] $first]
    set last [lindex $segments end]
    lset segments end [concat $last [lrange [dummy [lindex $last end-1 0] [lindex $last end]] 1 2]]
    lindex [alone $segments {}] 0
}

# positions for the double rows of each group, so that every group has the same mean position
proc centroid_order {counts} {
    set total [::tcl::mathop::+ {*}$counts]
    set targets {}
    foreach count $counts {
        if {$count * ($total - 1) % 2} { return "" }
        lappend targets [expr {$count * ($total - 1) / 2}]
    }
    next_place 0 $total $counts $targets {}
}

proc next_place {position total left targets order} {
    if {$position == $total} { return $order }
    for {set g 0} {$g < [llength $left]} {incr g} {
        set m [expr {[lindex $left $g] - 1}]
        if {$m < 0} continue
        set t [expr {[lindex $targets $g] - $position}]
        if {$t < $m * ($position + 1) + $m * ($m - 1) / 2 || $t > $m * ($total - 1) - $m * ($m - 1) / 2} continue
        set found [next_place [expr {$position + 1}] $total [lreplace $left $g $g $m] \
            [lreplace $targets $g $g $t] [concat $order $g]]
        if {$found ne ""} { return $found }
    }
    return ""
}

# The double rows of an array, from the bottom: each is a lower and an upper row of units.
# Every double row holds the same share of its group, and the upper row takes the odd unit.
proc array_rows {groups} {
    set counts [lmap group $groups {lmap kind $group {fingers [sink $kind cascode]}}]
    foreach group $groups {
        foreach kind $group {
            foreach bottom [sink $kind bottoms] {
                if {[fingers $bottom] != [fingers [sink $kind cascode]]} {
                    error "$kind: [sink $kind cascode] and $bottom need equal finger counts"
                }
            }
        }
    }
    set first [lindex $counts 0]
    set kinds [lindex $groups 0]
    set found 0
    for {set r 1} {$r <= [lindex $first 0] && !$found} {incr r} {
        if {[lsearch -not [lmap n $first {expr {$n % $r}}] 0] >= 0} continue
        set share [lmap n $first {expr {$n / $r}}]
        set rows {}
        foreach n $counts {
            set k [expr {[lindex $n 0] / [lindex $share 0]}]
            if {[llength $n] != [llength $share] || [lmap part $share {expr {$k * $part}}] ne $n} break
            lappend rows $k
        }
        if {[llength $rows] < [llength $counts]} continue
        if {[llength [lmap part $share {expr {$part % 2 ? 1 : [continue]}}]] > 1} continue
        set found [expr {[width [lindex [double_row $kinds $share] 1]] <= $::row_length}]
    }
    if {!$found} {
        error "$groups: the units cannot be shared equally between double rows of at most $::row_length um,\
            with at most one kind of a group odd in each"
    }
    set order [centroid_order $rows]
    if {$order eq ""} { error "$groups: no order of the double rows has coinciding centroids" }
    set plan {}
    foreach g $order {
        lassign [double_row [lindex $groups $g] $share] lower upper
        lappend plan [list $lower {} $upper]
    }
    return $plan
}

# The kind with an odd share comes last, so that the lower row, one unit short, is the upper
# row cut short.
proc double_row {kinds share} {
    set upper {}
    set lower {}
    foreach odd {0 1} {
        foreach kind $kinds part $share {
            if {$part % 2 != $odd} continue
            lappend upper {*}[lrepeat [expr {($part + 1) / 2}] $kind]
            lappend lower {*}[lrepeat [expr {$part / 2}] $kind]
        }
    }
    list [bottom_row $lower] [bottom_row $upper]
}

# A double row of cascodes: the segments of the upper row, and for each finger whether the
# lower row has it too. Both rows keep every finger in place, so their contacts line up.
proc cascode_row {pattern} {
    foreach kind $pattern {
        incr places($kind)
        set seen($kind) 0
    }
    set segments {}
    set keep {}
    set count [llength $pattern]
    foreach kind $pattern {
        set n [fingers [sink $kind cascode]]
        set s $places($kind)
        set j $seen($kind)
        incr seen($kind)
        set base [expr {$n / (2 * $s)}]
        set extra [expr {$n % (2 * $s)}]
        set upper [expr {$base + ($extra > $j)}]
        set lower [expr {$base + ($extra > $s + $j)}]
        if {!$upper} { error "$kind: [sink $kind cascode] has too few fingers for [expr {2 * $s}] places" }
        set cell [finger [sink $kind cascode]]
        set source [lindex [sink $kind drains] 0]
        set net $source
        set segment [list $net]
        for {set i 0} {$i < $upper} {incr i} {
            set net [expr {$net eq $source ? [sink $kind out] : $source}]
            lappend segment [list $cell VNC] $net
        }
        if {[incr count -1] == 0 && $upper % 2} { set segment [lreverse $segment] }
        lappend segments $segment
        lappend keep [lmap i [lsearch -all [lrepeat $upper x] x] {expr {$i < $lower}}]
    }
    set first [lindex $segments 0]
    lset segments 0 [concat [lrange [dummy [lindex $first 1 0] [lindex $first 0]] 0 1] $first]
    lset keep 0 [concat 1 [lindex $keep 0]]
    set last [lindex $segments end]
    lset segments end [concat $last [lrange [dummy [lindex $last end-1 0] [lindex $last end]] 1 2]]
    lset keep end [concat [lindex $keep end] 1]
    lassign [alone $segments $keep] segments keep
    list $segments $keep $segments
}

# A finger under 0.3 um wide gets a wider diffusion at its contacts, which would come too near
# the next gate, so it is given a diffusion of its own.
proc alone {segments keep} {
    set parts {}
    set masks {}
    foreach segment $segments mask $keep {
        set part [lindex $segment 0]
        set bits {}
        set i 0
        foreach {finger net} [lrange $segment 1 end] {
            lassign $::channel([lindex $finger 0]) x1 y1 x2 y2
            if {$y2 - $y1 < 0.3} {
                if {[llength $part] > 1} {
                    lappend parts $part
                    lappend masks $bits
                }
                lappend parts [list [lindex $part end] $finger $net]
                lappend masks [list [lindex $mask $i]]
                set part [list $net]
                set bits {}
            } else {
                lappend part $finger $net
                lappend bits [lindex $mask $i]
            }
            incr i
        }
        if {[llength $part] > 1} {
            lappend parts $part
            lappend masks $bits
        }
    }
    list $parts $masks
}

# PLACEMENT OF A ROW
# The plan of a row lists its fingers {cell gate x dummy}, its contacts and gates {x net cell}
# and its right edge. Fingers that keep leaves out are gaps in the diffusion.
proc row_plan {x0 segments {keep {}}} {
    set x [expr {$x0 + 0.15}]
    set fingers {}
    set contacts {}
    set gates {}
    foreach segment $segments mask $keep {
        set left [lindex $segment 0]
        set placed 0
        set i 0
        foreach {finger net} [lrange $segment 1 end] {
            lassign $finger cell gate
            set l [length $cell]
            set gx [expr {$x + $::to_contact + $l / 2}]
            set xr [expr {$gx + $l / 2 + $::to_contact}]
            if {[lindex $mask $i] ne "0"} {
                if {!$placed} { lappend contacts [list $x $left $cell] }
                set dummy [expr {$gate eq $left && $gate eq $net}]
                lappend fingers [list $cell $gate $gx $dummy]
                if {!$dummy} { lappend gates [list $gx $gate $cell] }
                lappend contacts [list $xr $net $cell]
                set placed 1
            } else {
                set placed 0
            }
            set x $xr
            set left $net
            incr i
        }
        set x [expr {$x + $::gap}]
    }
    list $fingers $contacts $gates [expr {$x - $::gap + 0.15}]
}

# edge is the bottom of the channels, or their top for a turned row
proc draw_row {row edge flip plan} {
    lassign $plan fingers contacts gates
    lappend ::contacts($row) {*}$contacts
    lappend ::gates($row) {*}$gates
    foreach finger $fingers {
        lassign $finger cell gate gx dummy
        if {$flip} { set cell $::turned($cell) }
        lassign $::channel($cell) gx1 gy1 gx2 gy2
        lassign $::padbox($cell) px1 py1 px2 py2
        set oy [expr {$flip ? $edge - $gy2 : $edge - $gy1}]
        set ox [snap [expr {$gx - ($gx1 + $gx2) / 2}]]
        box values ${ox}um [snap $oy]um ${ox}um [snap $oy]um
        getcell $cell child 0 0
        if {$dummy} {
            # dummy: gate tied to its own diffusion
            set reach [expr {($gx2 - $gx1) / 2 + $::to_contact + 0.13}]
            if {$flip} {
                set y1 [expr {$oy + $gy1 + 0.07}]
                set y2 [expr {$y1 + 0.26}]
                set yp [expr {$oy + $py1}]
            } else {
                set y2 [expr {$oy + $gy2 - 0.07}]
                set y1 [expr {$y2 - 0.26}]
                set yp [expr {$oy + $py2}]
            }
            rect m1 [expr {$gx - $reach}] $y1 [expr {$gx + $reach}] $y2
            rect m1 [expr {$gx - 0.13}] [expr {min($y1, $yp)}] [expr {$gx + 0.13}] [expr {max($y2, $yp)}]
        }
    }
    set ::rows($row) [list $edge $flip]
    set yb [expr {$oy + $gy1}]
    set top [expr {$oy + $gy2}]
    set ::level($row) [list $yb $top [expr {$oy + $py1}] [expr {$oy + $py2}]]
}

proc place_row {row x0 yb segments} {
    set plan [row_plan $x0 $segments]
    draw_row $row $yb 0 $plan
    lindex $plan 3
}

# how far the gate contacts of a row reach past its channels
proc pad_reach {plan flip} {
    set reach 0
    foreach finger [lindex $plan 0] {
        set cell [lindex $finger 0]
        if {$flip} { set cell $::turned($cell) }
        lassign $::channel($cell) gx1 gy1 gx2 gy2
        lassign $::padbox($cell) px1 py1 px2 py2
        set reach [expr {max($reach, $flip ? $gy2 - $py1 : $py2 - $gy1)}]
    }
    return $reach
}

# ROUTING
# In the PMOS rows diffusion nets run on metal2 tracks below a row and gate nets above it. Rows
# meet on metal3 trunks at the left edge, where every port is labelled.

proc span {row net {kind contacts}} {
    set xs {}
    foreach item [set ::${kind}($row)] {
        if {[lindex $item 1] eq $net} { lappend xs [lindex $item 0] }
    }
    list [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]
}

proc lane_width {net} { expr {$net in $::loop_nodes ? 0.2 : $::sink_track} }

proc cut_height {w} { expr {max(0.2, $w - 0.04)} }

# centres of tracks stacked upwards from edge; returns the new top edge
proc lanes {nets edge {name yl}} {
    upvar 1 $name y
    set previous ""
    foreach net $nets {
        set w [lane_width $net]
        set space [expr {$net in $::loop_nodes || $previous in $::loop_nodes ? 0.7 : 0.3}]
        set y($net) [expr {$edge + $space + $w / 2}]
        set edge [expr {$y($net) + $w / 2}]
        set previous $net
    }
    return $edge
}

proc trunk_x {net} { dict get $::trunk_at $net }

proc to_trunk {net y {w 0.3}} {
    cut via2 [trunk_x $net] $y 0.26 [cut_height $w]
    lappend ::reach($net) $y
}

# the track runs from x1 to x2; x1 is empty for a net that reaches its trunk
proc track {row net y {w 0.3} {x1 ""} {x2 ""} {kind contacts}} {
    lassign [span $row $net $kind] lo hi
    if {$x1 eq ""} {
        if {$net in $::trunks} {
            set x1 [expr {[trunk_x $net] - 0.25}]
            to_trunk $net $y $w
        } else {
            set x1 [expr {$lo - 0.25}]
        }
    }
    if {$x2 eq ""} { set x2 [expr {$hi + 0.25}] }
    rect m2 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
    lassign $::level($row) yb top pad padtop
    foreach item [set ::${kind}($row)] {
        lassign $item x n
        if {$n ne $net || $x < $x1 || $x > $x2} continue
        set end [expr {[cut_height $w] / 2 + 0.05}]
        if {$kind eq "contacts"} {
            rect m1 [expr {$x - 0.13}] [expr {$y - $end}] [expr {$x + 0.13}] [expr {$top - 0.07}]
        } else {
            rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$y + $end}]
        }
        cut via1 $x $y 0.26 [cut_height $w]
    }
}

proc gate_track {row net y} { track $row $net $y 0.3 "" "" gates }

proc net_track {row net y} { track $row $net $y [lane_width $net] }

# substrate and well ties
proc tie {diffusion contact x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    cut $contact [expr {($x1 + $x2) / 2}] $y [expr {$x2 - $x1 - 0.14}] 0.16
}

# BANDS
# A band holds the tracks between two rows of a double row (diffusion) or between double rows
# (gates). Strips from the row below rise to their tracks and strips from above come down, so
# where two strips of different nets come within 0.45 um, the lower one's track must lie lower.
proc band_order {below above tie} {
    set nets [lsort -unique [lmap item [concat $below $above] {lindex $item 1}]]
    set under {}
    foreach a $below {
        foreach b $above {
            if {abs([lindex $a 0] - [lindex $b 0]) > 0.45 || [lindex $a 1] eq [lindex $b 1]} continue
            if {$tie && [lindex $b 1] eq "VSS"} {
                error "VSS from above meets [lindex $a 1] from below at x = [lindex $a 0]"
            }
            dict lappend under [lindex $b 1] [lindex $a 1]
        }
    }
    set first [expr {$tie ? {VSS} : {}}]
    set left [concat $first [lsort [lmap net $nets {expr {$net in $::loop_nodes || $net in $first ? [continue] : $net}}]] \
        [lsort [lmap net $nets {expr {$net in $::loop_nodes ? $net : [continue]}}]]]
    set order {}
    while {[llength $left]} {
        set pick ""
        foreach net $left {
            set waits 0
            if {[dict exists $under $net]} {
                foreach other [dict get $under $net] { if {$other in $left} { set waits 1 } }
            }
            if {!$waits} {
                set pick $net
                break
            }
        }
        if {$pick eq ""} { error "no order of the tracks $left suits both rows" }
        lappend order $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    return $order
}

# strips of a row's contacts or gates: {x net y}, y where each leaves its cell
proc strips {row kind} {
    lassign $::rows($row) edge flip
    lmap item [set ::${kind}($row)] {
        lassign $item x net cell
        if {$flip} { set cell $::turned($cell) }
        lassign $::channel($cell) gx1 gy1 gx2 gy2
        lassign $::padbox($cell) px1 py1 px2 py2
        set h [expr {$gy2 - $gy1}]
        if {$kind eq "contacts"} {
            set y [expr {$flip ? $edge - $h / 2 : $edge + $h / 2}]
        } else {
            set y [expr {$flip ? $edge - $gy2 + $py2 : $edge - $gy1 + $py1}]
        }
        list $x $net $y
    }
}

proc band_draw {name below above} {
    upvar #0 band_$name band
    set all [concat $below $above]

    # Contacts on the tie sit at every VSS strip and at most 3 um apart in between (LU.d1 allows
    # 6 um of tie past a contact); those between strips rise to the VSS track on their own.
    set extra {}
    if {$band(tie) ne ""} {
        set yt $band(tie)
        set columns [lsort -real -unique [lmap item $all {lindex $item 0}]]
        foreach x1 [lrange $columns 0 end-1] x2 [lrange $columns 1 end] {
            set k [expr {int(ceil(($x2 - $x1) / 3.0)) - 1}]
            for {set i 1} {$i <= $k} {incr i} {
                set x [expr {$x1 + ($x2 - $x1) * $i / ($k + 1)}]
                lappend extra [list $x VSS [expr {$yt - 0.15}]]
                cut psc $x $yt 0.16 0.16
            }
        }
        foreach item $all {
            if {[lindex $item 1] eq "VSS"} { cut psc [lindex $item 0] $yt 0.16 0.16 }
        }
        rect psd [expr {[lindex $columns 0] - 0.3}] [expr {$yt - 0.2}] [expr {[lindex $columns end] + 0.3}] [expr {$yt + 0.2}]
    }

    foreach net $band(order) {
        set y $band(y,$net)
        set w [lane_width $net]
        set end [expr {[cut_height $w] / 2 + 0.05}]
        set xs {}
        foreach item [concat $below $extra] {
            lassign $item x n from
            if {$n ne $net} continue
            rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y + $end}]
            lappend xs $x
        }
        foreach item $above {
            lassign $item x n from
            if {$n ne $net} continue
            set to [expr {$n eq "VSS" && $band(tie) ne "" ? $band(tie) - 0.15 : $y - $end}]
            rect m1 [expr {$x - 0.13}] $to [expr {$x + 0.13}] $from
            lappend xs $x
        }

        # strips that nearly meet are joined at the track and share a cut
        set xs [lsort -real $xs]
        set first ""
        foreach x [concat $xs inf] {
            if {$first ne "" && $x - $last >= 0.45} {
                rect m1 [expr {$first - 0.13}] [expr {$y - $end}] [expr {$last + 0.13}] [expr {$y + $end}]
                cut via1 [expr {($first + $last) / 2}] $y 0.26 [cut_height $w]
                set first ""
            }
            if {$first eq ""} { set first $x }
            set last $x
        }
        set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$net in $::trunks} {
            set x1 [expr {[trunk_x $net] - 0.25}]
            to_trunk $net $y $w
        } else {
            set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.25}]
        }
        rect m2 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
    }
}

# PLAN
load tl_core

set loop_cells [lmap name {XM1 XM2 XM3} {finger $name}]
set follower_cells [lmap name {XFA XFB} {finger $name}]
foreach {unit spec} $sinks {
    finger [sink $unit cascode]
    foreach bottom [sink $unit bottoms] { finger $bottom }
}
if {$bars % 2} { error "bars must be even, so that both resistors end below the array" }

lassign [dict get $size XR1] rw rl
set bar [magic::gencell_makecell sg13g2::rhigh w $rw l [expr {double($rl) / $bars}] bar 0 guard 0 vias 0 doports 0]
load $bar
set bar_ends [measure pc]
foreach name {XC1 XC2} {
    lassign [dict get $size $name] cw cl
    set cap($name) [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cl doports 0]
    load $cap($name)
    set mim($name) [measure mimcap]
    set plate($name) [measure m5]
}

# the PMOS rows: loop devices, then followers, each in three wells (SA, SB, SA)
if {[fingers XM1] != [fingers XM2] || [fingers XM1] % 2 || [fingers XFA] % 2} {
    error "XM1 and XM2 need one even finger count, XFA an even count"
}
set pair {}
for {set i 0} {$i < [fingers XM1]} {incr i} {
    lappend pair [expr {$i % 4 == 0 || $i % 4 == 3 ? {XM1 G1 INP} : {XM2 G2 INN}}]
}
set pair [lmap device $pair {lset device 0 [finger [lindex $device 0]]}]
lassign $loop_cells m1cell m2cell m3cell
set three {}
for {set i 0} {$i < [fingers XM3]} {incr i} { lappend three [list $m3cell G3 N3] }
set loop_row [list \
    [list [dummy $m1cell SA] [chain $pair SA] [dummy $m1cell SA]] \
    [list [dummy $m3cell SB] [chain $three SB] [dummy $m3cell SB]] \
    [list [dummy $m1cell SA] [chain [lreverse $pair] SA] [dummy $m1cell SA]]]

lassign $follower_cells facell fbcell
set fa {}
for {set i 0} {$i < [fingers XFA] / 2} {incr i} { lappend fa [list $facell VPF YA] }
set fb {}
for {set i 0} {$i < [fingers XFB]} {incr i} { lappend fb [list $fbcell VPF YB] }
set follower_row [list \
    [list [dummy $facell SA] [chain $fa SA] [dummy $facell SA]] \
    [list [dummy $fbcell SB] [chain $fb SB] [dummy $fbcell SB]] \
    [list [dummy $facell SA] [lreverse [chain $fa SA]] [dummy $facell SA]]]

# the double rows of sinks from the bottom: lower row, what it keeps, upper row
set stack {}
foreach groups $arrays { lappend stack {*}[array_rows $groups] }
foreach pattern $cascode_rows { lappend stack [cascode_row $pattern] }
foreach double $stack {
    lassign $double lower keep upper
    if {[width $upper] > $row_length} { error "a row of [width $upper] um is longer than $row_length um" }
}

# bands from the bottom: gate bands between double rows, a diffusion band inside each
proc sink_bands {x0} {
    set bands {}
    set below {}
    foreach double $::stack {
        lassign $double lower keep upper
        set l [row_plan $x0 $lower $keep]
        set u [row_plan $x0 $upper]
        lappend bands [list gate $below $l]
        lappend bands [list diffusion $l $u]
        set below $u
    }
    lappend bands [list gate $below {}]
}

# trunks: every port, and every net that spans bands. Nets whose bands lie apart share a lane,
# and the nets of the PMOS rows count as one band above the sinks.
set trunks {VSS VNC VNB VDIV INP INN N3 YA YB SA SB VPF G1 G2 G3}
set index 0
foreach band [sink_bands 0] {
    lassign $band kind below above
    incr index
    set column [expr {$kind eq "gate" ? 2 : 1}]
    foreach net [lsort -unique [lmap item [concat [lindex $below $column] [lindex $above $column]] {lindex $item 1}]] {
        if {[info exists first($net)] && $net ni $trunks} { lappend trunks $net }
        if {![info exists first($net)]} { set first($net) $index }
        set last($net) $index
    }
}
incr index
foreach net $trunks {
    if {![info exists first($net)]} { set first($net) $index }
    if {$net in {SA SB VPF G1 G2 G3 INP INN N3 YA YB}} { set last($net) $index }
}
set lanes {}
foreach net $trunks {
    set free -1
    if {$net ni $loop_nodes} {
        for {set i 0} {$i < [llength $lanes] && $free < 0} {incr i} {
            set free $i
            foreach other [lindex $lanes $i] {
                if {$other in $loop_nodes || ($last($other) >= $first($net) && $first($other) <= $last($net))} { set free -1 }
            }
        }
    }
    if {$free < 0} {
        lappend lanes [list $net]
    } else {
        lset lanes $free [concat [lindex $lanes $free] $net]
    }
}
set trunk_at {}
set x 0.15
set previous 0
foreach lane $lanes {
    set loop [expr {[lindex $lane 0] in $loop_nodes}]
    set x [expr {$x + ($loop || $previous ? 0.7 : 0.3) + 0.15}]
    foreach net $lane { dict set trunk_at $net $x }
    set x [expr {$x + 0.15}]
    set previous $loop
}
set x0 [expr {$x + 1.0}]

# DRAWING
load tl_core

# SINK ARRAY
# Double rows are stacked upwards. The lower row is turned, with its gate contacts below, so the
# diffusion tracks between the rows serve both, and each gate band serves the rows on both sides.
set y 0
set count 0
set previous ""
set cascode_band [expr {2 * ([llength $stack] - [llength $cascode_rows]) + 1}]
foreach band [sink_bands $x0] {
    lassign $band kind below above
    set name b[incr count]
    upvar #0 band_$name info
    if {$count == $cascode_band} { set arrays_top $y }
    if {$kind eq "gate"} {
        set info(order) [band_order [lmap item [lindex $below 2] {lrange $item 0 1}] \
            [lmap item [lindex $above 2] {lrange $item 0 1}] 0]
        set info(tie) ""
        set edge [lanes $info(order) $y yl]
        foreach net $info(order) { set info(y,$net) $yl($net) }
        if {$above ne {}} {
            set rim [expr {$edge + 0.3 + [pad_reach $above 1]}]
            draw_row ${name}l $rim 1 $above
            set lower ${name}l
            set y $rim
        } else {
            set y [expr {$edge + 0.3}]
        }
        band_draw $name [expr {$previous eq "" ? {} : [strips $previous gates]}] \
            [expr {$above eq {} ? {} : [strips ${name}l gates]}]
    } else {
        set tie [expr {"VSS" in [lmap item [concat [lindex $below 1] [lindex $above 1]] {lindex $item 1}]}]
        set info(order) [band_order [lmap item [lindex $below 1] {lrange $item 0 1}] \
            [lmap item [lindex $above 1] {lrange $item 0 1}] $tie]
        if {$tie} {
            set info(tie) [expr {$y + 0.55}]
            set edge [expr {$info(tie) + 0.05}]
        } else {
            set info(tie) ""
            set edge $y
        }
        set edge [lanes $info(order) $edge yl]
        foreach net $info(order) { set info(y,$net) $yl($net) }
        set rim [expr {$edge + 0.3}]
        draw_row ${name}u $rim 0 $above
        band_draw $name [strips $lower contacts] [strips ${name}u contacts]
        set previous ${name}u
        set y [expr {$rim + [pad_reach $above 0]}]
    }
}

# PMOS ROWS
# Each column keeps its own well. The source tracks next to the rows are joined in each
# column by a metal3 spine: the follower senses at the loop devices' common source, and the
# current from the port enters at the bottom of the spine.
set columns {}
set xc $x0
for {set c 0} {$c < 3} {incr c} {
    set w [expr {max([width [lindex $loop_row $c]], [width [lindex $follower_row $c]])}]
    lappend columns [list $xc [expr {$xc + $w}]]
    set xc [expr {$xc + $w + 2.7}]
}
set wells {SA SB SA}

# C1 and C2 hang from just below the loop devices, so the rows are raised where the plates
# would otherwise reach over the bottom devices.
set plates [::tcl::mathfunc::max {*}[lmap name {XC1 XC2} {expr {[lindex $plate($name) 3] - [lindex $plate($name) 1]}}]]
set yf(SB) [expr {$y + 0.35}]
set yf(SA) [expr {$yf(SB) + $pitch}]
set ys1 [expr {[lanes {N3 INN INP} [expr {$yf(SA) + 0.15}]] + 1.3}]
set lift [expr {max(0, $arrays_top + 0.3 + $plates + 0.5 - ($ys1 + 0.95))}]
foreach name {yf(SB) yf(SA) ys1} { set $name [expr {[set $name] + $lift}] }
foreach net {N3 INN INP} { set yl($net) [expr {$yl($net) + $lift}] }
set yb1 [expr {$ys1 + 0.95}]
for {set c 0} {$c < 3} {incr c} {
    lassign [lindex $columns $c] c1 c2
    set segments [lindex $loop_row $c]
    place_row p1 [expr {($c1 + $c2 - [width $segments]) / 2}] $yb1 $segments
}
foreach net {N3 INN INP} { net_track p1 $net $yl($net) }
foreach net {SB SA} {
    set c [lindex [lsearch -all $wells $net] end]
    set xs [expr {[::tcl::mathop::+ {*}[lindex $columns $c]] / 2 + 0.6}]
    rect m2 [expr {[trunk_x $net] - 0.25}] [expr {$yf($net) - 0.15}] [expr {$xs + 0.5}] [expr {$yf($net) + 0.15}]
}
for {set c 0} {$c < 3} {incr c} {
    lassign [lindex $columns $c] c1 c2
    track p1 [lindex $wells $c] $ys1 1.2 $c1 $c2
}
lassign $level(p1) yb top pad padtop
foreach item $contacts(p1) {
    lassign $item x net
    if {$net in $wells} {
        rect m2 [expr {$x - 0.25}] $ys1 [expr {$x + 0.25}] [expr {$top - 0.07}]
        cut via1 $x [expr {($yb + $top) / 2}] 0.26 [expr {$top - $yb - 0.3}]
    }
}
set yg [expr {$padtop + 0.35}]
foreach net {G1 G2 G3} {
    gate_track p1 $net $yg
    set yr($net) $yg
    set yg [expr {$yg + $pitch}]
}

# A second well tie between the rows keeps the loop devices within 20 um of a tie (LU.a). No
# strip crosses it, since the gate strips end below it and the follower drains above.
set ym [expr {$yg - $pitch + 0.8}]
set ys2 [expr {[lanes {YB YA} [expr {$ym + 0.2}]] + 1.3}]
set yb2 [expr {$ys2 + 0.95}]
for {set c 0} {$c < 3} {incr c} {
    lassign [lindex $columns $c] c1 c2
    set segments [lindex $follower_row $c]
    place_row p2 [expr {($c1 + $c2 - [width $segments]) / 2}] $yb2 $segments
}
foreach net {YB YA} { net_track p2 $net $yl($net) }
for {set c 0} {$c < 3} {incr c} {
    lassign [lindex $columns $c] c1 c2
    track p2 [lindex $wells $c] $ys2 1.2 $c1 $c2
}
lassign $level(p2) yb top pad padtop
set yv [expr {$padtop + 0.35}]
gate_track p2 VPF $yv
set yn [expr {$yv + 0.85}]

for {set c 0} {$c < 3} {incr c} {
    lassign [lindex $columns $c] c1 c2
    set net [lindex $wells $c]
    set xs [expr {($c1 + $c2) / 2 + 0.6}]
    foreach yt [list $ym $yn] {
        tie nsd nsc $c1 $c2 $yt
        rect m2 [expr {$xs - 0.4}] [expr {$yt - 0.15}] [expr {$xs + 0.4}] [expr {$yt + 0.15}]
        cut via2 $xs $yt 0.7 0.26
        cut via1 $xs $yt 0.7 0.26
    }
    rect nwell [expr {$c1 - 0.31}] [expr {$yb1 - 0.31}] [expr {$c2 + 0.31}] [expr {$yn + 0.44}]
    rect m3 [expr {$xs - 0.4}] [expr {$yf($net) - 0.4}] [expr {$xs + 0.4}] [expr {$yn + 0.4}]
    cut via2 $xs $yf($net) 0.7 0.26
    foreach yc [list $ys1 $ys2] { cut via2 $xs $yc 0.7 1.16 }
}
foreach net {SB SA} { to_trunk $net $yf($net) }
set y [expr {$yn + 0.8}]

# AVERAGING RESISTORS AND CAPACITORS
# The bars run ABBA right of the PMOS columns, on the gate tracks of the loop devices, which are
# carried over to them. C1 and C2 lie over the right end of the cascode rows, whose matching
# does not matter, and rise to the same tracks on metal3.
set order {}
for {set i 0} {$i < 2 * $bars} {incr i} { lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "XR1" : "XR2"}] }
set xb [expr {[lindex $columns end 1] + 2.5}]
set nets_below {G1 G2 G3}
set nets_above {}
set ends {}
foreach name {XR1 XR2} {
    set start [dict get {XR1 G1 XR2 G2} $name]
    set k 0
    set previous $start
    foreach i [lsearch -all $order $name] {
        set x [expr {$xb + 1.5 * $i}]
        incr k
        set bottom_first [expr {$k % 2}]
        set next [expr {$k == $bars ? "G3" : "${name}_$k"}]
        lappend ends [list $x [expr {$bottom_first ? "bottom" : "top"}] $previous]
        lappend ends [list $x [expr {$bottom_first ? "top" : "bottom"}] $next]
        set previous $next
    }
}
foreach item $ends {
    lassign $item x side net
    if {$side eq "bottom" && $net ni $nets_below} { lappend nets_below $net }
    if {$side eq "top"} { lappend nets_above $net }
}
set nets_above [lsort -unique $nets_above]

lassign $bar_ends ex1 ey1 ex2 ey2
set yt [expr {$yr(G3) + $pitch}]
foreach net $nets_below {
    if {[info exists yr($net)]} continue
    set yr($net) $yt
    set yt [expr {$yt + $pitch}]
}
set ybar [expr {$yt + 0.6 - $ey1}]
set ytop [expr {$ybar + $ey2 + 0.6}]
foreach net $nets_above {
    set yr($net) $ytop
    set ytop [expr {$ytop + $pitch}]
}
for {set i 0} {$i < 2 * $bars} {incr i} {
    box values [snap [expr {$xb + 1.5 * $i}]]um [snap $ybar]um [snap [expr {$xb + 1.5 * $i}]]um [snap $ybar]um
    getcell $bar child 0 0
}

# The plates end under the loop devices, and their tabs stand above them, right of the columns.
set right 0
foreach band [sink_bands $x0] {
    foreach plan [lrange $band 1 2] { if {$plan ne {}} { set right [expr {max($right, [lindex $plan 3])}] } }
}
set edge [expr {$yb1 - 0.5}]
lassign $plate(XC2) qx1 qy1 qx2 qy2
set c2x [expr {$right - $qx2}]
lassign $plate(XC1) px1 py1 px2 py2
set c1x [expr {$c2x + $qx1 - 2.0 - $px2}]
set drops {}
foreach name {XC1 XC2} cx [list $c1x $c2x] top {G1 G2} {
    lassign $plate($name) px1 py1 px2 py2
    set my2 [lindex $mim($name) 3]
    set cy [expr {$edge - $py2}]
    box values [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
    getcell $cap($name) child 0 0
    set xg [expr {$cx + $px2 - 8.0}]
    set xt [expr {$cx + $px2 - 3.0}]
    if {$xg < [lindex $columns end 1] + 1.5} { error "$name: its tabs would stand in the PMOS columns" }
    rect m5 [expr {$xg - 0.6}] [expr {$edge - 0.5}] [expr {$xg + 0.6}] [expr {$edge + 2.4}]
    cut via4 $xg [expr {$edge + 2.0}] 0.5 0.5
    cut via3 $xg [expr {$edge + 2.0}] 0.5 0.5
    rect m4 [expr {$xg - 0.4}] [expr {$edge + 1.6}] [expr {$xg + 0.4}] [expr {$edge + 2.4}]
    lappend drops [list $xg [expr {$edge + 2.0}] G3]
    rect m6 [expr {$xt - 1.0}] [expr {$cy + $my2 - 0.5}] [expr {$xt + 1.0}] [expr {$edge + 3.1}]
    cut via5 $xt [expr {$edge + 2.4}] 0.62 0.62
    rect m5 [expr {$xt - 0.41}] [expr {$edge + 1.99}] [expr {$xt + 0.41}] [expr {$edge + 2.81}]
    cut via4 $xt [expr {$edge + 2.4}] 0.5 0.5
    cut via3 $xt [expr {$edge + 2.4}] 0.5 0.5
    rect m4 [expr {$xt - 0.4}] [expr {$edge + 2.0}] [expr {$xt + 0.4}] [expr {$edge + 2.8}]
    lappend drops [list $xt [expr {$edge + 2.4}] $top]
}
foreach drop $drops {
    lassign $drop x ytab net
    rect m3 [expr {$x - 0.25}] [expr {$ytab - 0.25}] [expr {$x + 0.25}] [expr {$yr($net) + 0.2}]
    cut via2 $x $yr($net) 0.26 0.26
}

# tracks and bar ends
foreach net [concat $nets_below $nets_above] {
    set xs {}
    foreach item [concat $ends $drops] {
        if {[lindex $item end] eq $net} { lappend xs [lindex $item 0] }
    }
    set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.35}]
    if {$net in $trunks} {
        set x1 [expr {[trunk_x $net] - 0.25}]
        to_trunk $net $yr($net)
    } else {
        set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.35}]
    }
    rect m2 $x1 [expr {$yr($net) - 0.15}] $x2 [expr {$yr($net) + 0.15}]
}
foreach item $ends {
    lassign $item x side net
    if {$side eq "bottom"} {
        set ye [expr {$ybar + $ey1 + 0.08}]
        rect m1 [expr {$x - 0.13}] [expr {$yr($net) - 0.15}] [expr {$x + 0.13}] $ye
    } else {
        set ye [expr {$ybar + $ey2 - 0.08}]
        rect m1 [expr {$x - 0.13}] $ye [expr {$x + 0.13}] [expr {$yr($net) + 0.15}]
    }
    cut via1 $x $yr($net) 0.26 0.26
}

# TRUNKS AND PORTS
foreach net $trunks {
    set x [trunk_x $net]
    set lo [::tcl::mathfunc::min {*}$reach($net)]
    set hi [::tcl::mathfunc::max {*}$reach($net)]
    rect m3 [expr {$x - 0.15}] [expr {$lo - 0.25}] [expr {$x + 0.15}] [expr {$hi + 0.25}]
    if {$net in $ports} {
        area [expr {$x - 0.15}] [expr {$hi - 0.25}] [expr {$x + 0.15}] [expr {$hi + 0.25}]
        label $net c m3
        select area label
        port make
        select clear
    }
}

foreach item $vias {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

select top cell
gds write tl_core.gds
quit -noprompt
