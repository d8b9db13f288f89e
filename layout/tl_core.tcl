# SIZES
# Transistors as in the netlist: total width, length, fingers. Passives: width, length (um).
set size {
    XM1   {8 1 2}
    XM2   {8 1 2}
    XM3   {8 1 2}
    XFA   {4 2 2}
    XFB   {2 2 1}
    XFAN1 {8 1 8}
    XFAN0 {8 4 8}
    XFBN1 {4 1 4}
    XFBN0 {4 4 4}
    XDP1  {21 1 21}
    XDP0  {21 4 21}
    XDN1  {21 1 21}
    XDN0  {21 4 21}
    XD31  {21 1 21}
    XD30  {21 4 21}
    XBP1  {3 1 3}
    XBP0  {3 4 3}
    XBN1  {3 1 3}
    XBN0  {3 4 3}
    XB31  {3 1 3}
    XB30  {3 4 3}
    XR1   {0.5 72}
    XR2   {0.5 72}
    XC1   {14 14}
    XC2   {14 14}
}

# PLACEMENT
set bars 4                  ;# series bars for each averaging resistor
set pairs_per_row 6         ;# sink pairs in one row of the array

# SINKS
# output, cascode, bottom device, middle node, bottom gate
set sinks {
    FA {YA  XFAN1 XFAN0 FAK VNB}
    FB {YB  XFBN1 XFBN0 FBK VNB}
    BP {INP XBP1 XBP0 BPK VNB}
    BN {INN XBN1 XBN0 BNK VNB}
    B3 {N3  XB31 XB30 B3K VNB}
    DP {INP XDP1 XDP0 DPK VDIV}
    DN {INN XDN1 XDN0 DNK VDIV}
    D3 {N3  XD31 XD30 D3K VDIV}
}
# each array's pattern is mirrored along its rows; the first array lies next to the followers
set arrays {{FA FB FA} {BP BN B3} {DP DN D3}}

set pmos {XM1 XM2 XM3 XFA XFB}
# Wiring on these nets loads the gate-drive and follower loops, so their tracks and trunks
# are narrow and kept apart from their neighbours.
set loop_nodes {INP INN N3 YA YB}
set ports {VSS INP INN N3 SA SB G1 G2 YA YB VPF VDIV VNB VNC}

# GRID AND PAINT
set gap 0.6                 ;# contact to contact across a diffusion break
set pitch 0.6               ;# tracks and trunks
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
proc fet {type w l} {
    set key $type/$w/$l
    if {![info exists ::made($key)]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]
        load $cell
        set ::channel($cell) [measure [string index $type 0]fet]
        set ::padbox($cell) [measure pc]
        set ::made($key) $cell
    }
    return $::made($key)
}

proc finger {name} {
    lassign [dict get $::size $name] w l ng
    fet [expr {$name in $::pmos ? "pmos" : "nmos"}] [expr {double($w) / $ng}] $l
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

# One sink unit is VSS |bottom| middle |cascode| output. Units are turned so that
# neighbours share VSS, or an output of the same net; other outputs break the diffusion.
proc sink_row {units} {
    set segments {}
    set segment {}
    set end ""
    foreach unit $units {
        lassign [dict get $::sinks $unit] out cascode bottom middle gate
        set forward [list VSS [list [finger $bottom] $gate] $middle [list [finger $cascode] VNC] $out]
        if {$end eq "VSS"} {
            lappend segment {*}[lrange $forward 1 end]
            set end $out
        } elseif {$end eq $out} {
            lappend segment {*}[lrange [lreverse $forward] 1 end]
            set end VSS
        } else {
            if {$segment ne {}} { lappend segments $segment }
            if {$end eq ""} {
                set segment $forward
                set end $out
            } else {
                set segment [lreverse $forward]
                set end VSS
            }
        }
    }
    lappend segments $segment

    # dummies at both ends, sharing the diffusion where the end is VSS
    set first [lindex $segments 0]
    set cell [lindex $first 1 0]
    if {[lindex $first 0] eq "VSS"} {
        lset segments 0 [concat [lrange [dummy $cell VSS] 0 1] $first]
    } else {
        set segments [linsert $segments 0 [dummy $cell VSS]]
    }
    set last [lindex $segments end]
    set cell [lindex $last end-1 0]
    if {[lindex $last end] eq "VSS"} {
        lset segments end [concat $last [lrange [dummy $cell VSS] 1 2]]
    } else {
        lappend segments [dummy $cell VSS]
    }
    return $segments
}

# Pairs of units from each array, in its pattern and the mirror of it, then the odd units.
proc array_rows {pattern} {
    set odd {}
    foreach unit [lsort -unique $pattern] {
        lassign [dict get $::sinks $unit] out cascode bottom
        set count [fingers $cascode]
        if {$count != [fingers $bottom]} { error "$unit: $cascode and $bottom need equal finger counts" }
        set left($unit) [expr {$count / 2}]
        if {$count % 2} { lappend odd $unit }
    }
    set units {}
    set taken 1
    while {$taken} {
        set taken 0
        foreach unit [concat $pattern [lreverse $pattern]] {
            if {$left($unit) > 0} {
                lappend units $unit $unit
                incr left($unit) -1
                set taken 1
            }
        }
    }
    set units [concat $units $odd]
    set rows {}
    set size [expr {2 * $::pairs_per_row}]
    for {set i 0} {$i < [llength $units]} {incr i $size} {
        lappend rows [lrange $units $i [expr {$i + $size - 1}]]
    }
    return $rows
}

# PLACEMENT OF A ROW
# yb is the bottom edge of the channels; contacts and gates are kept for the routing.
proc place_row {row x0 yb segments} {
    set x [expr {$x0 + 0.15}]
    foreach segment $segments {
        lappend ::contacts($row) [list $x [lindex $segment 0]]
        set left [lindex $segment 0]
        foreach {finger net} [lrange $segment 1 end] {
            lassign $finger cell gate
            lassign $::channel($cell) gx1 gy1 gx2 gy2
            set l [expr {$gx2 - $gx1}]
            set gx [expr {$x + $::to_contact + $l / 2}]
            set ox [snap [expr {$gx - ($gx1 + $gx2) / 2}]]
            set oy [snap [expr {$yb - $gy1}]]
            box values ${ox}um ${oy}um ${ox}um ${oy}um
            getcell $cell child 0 0
            set xr [expr {$gx + $l / 2 + $::to_contact}]
            set top [expr {$yb + $gy2 - $gy1}]
            set padtop [expr {$yb + [lindex $::padbox($cell) 3] - $gy1}]
            if {$gate eq $left && $gate eq $net} {
                # dummy: gate tied to its own diffusion
                rect m1 [expr {$x - 0.13}] [expr {$top - 0.33}] [expr {$xr + 0.13}] [expr {$top - 0.07}]
                rect m1 [expr {$gx - 0.13}] [expr {$top - 0.33}] [expr {$gx + 0.13}] $padtop
            } else {
                lappend ::gates($row) [list $gx $gate]
            }
            set x $xr
            set left $net
            lappend ::contacts($row) [list $x $net]
        }
        set x [expr {$x + $::gap}]
    }
    set ::level($row) [list $yb $top [expr {$yb + [lindex $::padbox($cell) 1] - $gy1}] $padtop]
    return [expr {$x - $::gap + 0.15}]
}

# ROUTING
# Diffusion nets run on metal2 tracks below a row, gate nets above it, and rows meet on
# metal3 trunks at the left edge, where every port is labelled.

proc span {row net {kind contacts}} {
    set xs {}
    foreach item [set ::${kind}($row)] {
        if {[lindex $item 1] eq $net} { lappend xs [lindex $item 0] }
    }
    list [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs]
}

proc lane_width {net} { expr {$net in $::loop_nodes ? 0.2 : 0.3} }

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

# PLAN
load tl_core

set loop_cells [lmap name {XM1 XM2 XM3} {finger $name}]
set follower_cells [lmap name {XFA XFB} {finger $name}]
foreach pattern $arrays { lappend array_plan [array_rows $pattern] }
foreach {unit spec} $sinks {
    finger [lindex $spec 1]
    finger [lindex $spec 2]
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

# trunks: every port, and every net that spans rows
set trunks {VSS VNC VNB VDIV INP INN N3 YA YB SA SB VPF G1 G2 G3}
set seen {}
foreach rows $array_plan {
    foreach units $rows {
        foreach net [lsort -unique [lmap unit $units {lindex [dict get $sinks $unit] 3}]] {
            if {$net in $seen && $net ni $trunks} { lappend trunks $net }
            lappend seen $net
        }
    }
}
set trunk_at {}
set x 0.15
set previous ""
foreach net $trunks {
    set x [expr {$x + ($net in $loop_nodes || $previous in $loop_nodes ? 0.7 : 0.3) + 0.15}]
    dict set trunk_at $net $x
    set x [expr {$x + 0.15}]
    set previous $net
}
set x0 [expr {$x + 1.0}]

# DRAWING
load tl_core

# SINK ARRAY
# Rows are stacked upwards: each has its substrate tie, its diffusion tracks, the devices
# and its gate tracks.
set y 0
set row_index 0
foreach rows [lreverse $array_plan] {
    foreach units [lreverse $rows] {
        set row n[incr row_index]
        set segments [sink_row $units]
        set yp [expr {$y + 0.2}]
        set outs {}
        set middles {}
        foreach unit $units {
            lassign [dict get $sinks $unit] out cascode bottom middle gate
            if {$out ni $outs} { lappend outs $out }
            if {$middle ni $middles} { lappend middles $middle }
        }
        set nets [concat [lsort $outs] [lsort $middles]]
        set yb [expr {[lanes $nets [expr {$yp + 0.25}]] + 0.4}]
        set xr [place_row $row $x0 $yb $segments]
        foreach net $nets { net_track $row $net $yl($net) }
        lassign $level($row) yb top pad padtop
        foreach item $contacts($row) {
            lassign $item x net
            if {$net eq "VSS"} { rect m1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] [expr {$top - 0.07}] }
        }
        tie psd psc $x0 $xr $yp
        rect m2 [expr {[trunk_x VSS] - 0.25}] [expr {$yp - 0.15}] [expr {$x0 + 0.5}] [expr {$yp + 0.15}]
        cut via1 [expr {$x0 + 0.3}] $yp 0.26 0.26
        to_trunk VSS $yp
        set yg [expr {$padtop + 0.35}]
        foreach net [lsort -unique [lmap item $gates($row) {lindex $item 1}]] {
            gate_track $row $net $yg
            set yg [expr {$yg + $pitch}]
        }
        set y [expr {$yg - $pitch + 0.4}]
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

set yf(SB) [expr {$y + 0.35}]
set yf(SA) [expr {$yf(SB) + $pitch}]
set ys1 [expr {[lanes {N3 INN INP} [expr {$yf(SA) + 0.15}]] + 1.3}]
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
    set yg [expr {$yg + $pitch}]
}

set ys2 [expr {[lanes {YB YA} [expr {$yg - $pitch + 0.15}]] + 1.3}]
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
    tie nsd nsc $c1 $c2 $yn
    rect nwell [expr {$c1 - 0.31}] [expr {$yb1 - 0.31}] [expr {$c2 + 0.31}] [expr {$yn + 0.44}]
    rect m3 [expr {$xs - 0.4}] [expr {$yf($net) - 0.4}] [expr {$xs + 0.4}] [expr {$yn + 0.4}]
    rect m2 [expr {$xs - 0.4}] [expr {$yn - 0.15}] [expr {$xs + 0.4}] [expr {$yn + 0.15}]
    cut via2 $xs $yf($net) 0.7 0.26
    foreach yc [list $ys1 $ys2] { cut via2 $xs $yc 0.7 1.16 }
    cut via2 $xs $yn 0.7 0.26
    cut via1 $xs $yn 0.7 0.26
}
foreach net {SB SA} { to_trunk $net $yf($net) }
set y [expr {$yn + 0.8}]

# AVERAGING RESISTORS AND CAPACITORS
# Bars run ABBA between the two capacitors. Each resistor starts and ends on the tracks below.
set order {}
for {set i 0} {$i < 2 * $bars} {incr i} { lappend order [expr {$i % 4 == 0 || $i % 4 == 3 ? "XR1" : "XR2"}] }
lassign $plate(XC1) px1 py1 px2 py2
set c1x [expr {$x0 - $px1}]
set xb [expr {$c1x + $px2 + 2.5}]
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
set yt [expr {$y + 0.15}]
foreach net $nets_below {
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
set xlast [expr {$xb + 1.5 * (2 * $bars - 1)}]
lassign $plate(XC2) qx1 qy1 qx2 qy2
set c2x [expr {$xlast + 2.5 - $qx1}]

# cap connections drop on metal3 to the tracks below the bars
set yc [expr {$yt + 3.2}]
set drops {}
foreach name {XC1 XC2} cx [list $c1x $c2x] top {G1 G2} {
    lassign $plate($name) px1 py1 px2 py2
    set my1 [lindex $mim($name) 1]
    set cy [expr {$yc - $py1}]
    box values [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
    getcell $cap($name) child 0 0
    set edge [expr {$cy + $py1}]
    set xg [expr {$cx + ($px1 + $px2) / 2 - ($px2 - $px1) / 4}]
    set xt [expr {$cx + ($px1 + $px2) / 2 + ($px2 - $px1) / 4}]
    rect m5 [expr {$xg - 0.6}] [expr {$edge - 2.4}] [expr {$xg + 0.6}] [expr {$edge + 0.5}]
    cut via4 $xg [expr {$edge - 2.0}] 0.5 0.5
    cut via3 $xg [expr {$edge - 2.0}] 0.5 0.5
    rect m4 [expr {$xg - 0.4}] [expr {$edge - 2.4}] [expr {$xg + 0.4}] [expr {$edge - 1.6}]
    lappend drops [list $xg [expr {$edge - 2.0}] G3]
    rect m6 [expr {$xt - 1.0}] [expr {$edge - 3.1}] [expr {$xt + 1.0}] [expr {$cy + $my1 + 0.5}]
    cut via5 $xt [expr {$edge - 2.4}] 0.62 0.62
    rect m5 [expr {$xt - 0.41}] [expr {$edge - 2.81}] [expr {$xt + 0.41}] [expr {$edge - 1.99}]
    cut via4 $xt [expr {$edge - 2.4}] 0.5 0.5
    cut via3 $xt [expr {$edge - 2.4}] 0.5 0.5
    rect m4 [expr {$xt - 0.4}] [expr {$edge - 2.8}] [expr {$xt + 0.4}] [expr {$edge - 2.0}]
    lappend drops [list $xt [expr {$edge - 2.4}] $top]
}
foreach drop $drops {
    lassign $drop x ytop net
    rect m3 [expr {$x - 0.25}] [expr {$yr($net) - 0.2}] [expr {$x + 0.25}] [expr {$ytop + 0.25}]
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
