# make layout runs this in Magic from the project root

file mkdir build/layout
cd build/layout
drc off
crashbackups stop
load tia
units microns
snap internal

# sizes in um
set via 0.2
set pad 0.4
set stub 0.3
set stub_pitch 0.8
set strap 0.22
set track_space 0.3

# the first pass only records where the pins fall
set dry 0
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal a up to metal b at one point; on a strap the first pad
# keeps the strap's height
proc stack {x y a b {first 0}} {
    for {set k $a} {$k < $b} {incr k} {
        if {$k == $a && $first > 0} {
            rect metal$k [expr {$x - $::pad / 2.0}] [expr {$y - $first / 2.0}] [expr {$x + $::pad / 2.0}] [expr {$y + $first / 2.0}]
        } else {
            square metal$k $x $y $::pad
        }
        square via$k $x $y $::via
    }
    square metal$b $x $y $::pad
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc place {name generator x params} {
    box ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::$generator $name {*}$params
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

proc center_at {name y} {
    select cell $name
    set bbox [box values]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    move n ${dy}um
    select clear
}

# pins: net x y side (n rises on metal3, p falls on metal5)
set pins {}
proc pin {net x y side} {
    lappend ::pins [list $net $x $y $side]
}

# transistors
# strips are the source and drain contacts, numbered from the left; the
# generator connects every gate along a bar above and below the fingers
set devices {}
proc mos {row name type wf nf l strips gate {cover 100}} {
    global cursor devices
    set params [list w $wf l $l nf $nf topc 1 botc 1 conn_gates 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 diffcov $cover]
    set bbox [place $name $type $cursor $params]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set supply [expr {$row eq "n" ? "VSS" : "VDDA"}]
    set signal [lsearch -all -inline -not -exact [lsort -unique $strips] $supply]
    set count [expr {[llength $signal] + 1}]
    set slot [expr {max($width, $count * $::stub_pitch)}]
    set cx [expr {$cursor + $slot / 2.0}]
    set offset [expr {$cx - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    select cell $name
    move e ${offset}um
    select clear
    lappend devices [list $row $name $cx $wf $nf $l $strips $gate $slot $cover]
    set cursor [expr {$cursor + $slot + 0.6}]
}

# resistors: n segments side by side in series, the first one starting
# at the bottom; a tap {k net} is the joint before segment k. l is one
# length or a list of n, and each run of equal lengths is one generator cell.
set resistors {}
proc res {name w l n first last {taps {}} {reverse 0}} {
    global cursor resistors
    if {[llength $l] == 1} { set l [lrepeat $n $l] }
    set p [expr {$w + 0.18}]
    set width [expr {$n * $w + ($n - 1) * 0.18}]
    set start 0
    set part 0
    while {$start < $n} {
        set end $start
        while {$end + 1 < $n && [lindex $l [expr {$end + 1}]] == [lindex $l $start]} { incr end }
        set count [expr {$end - $start + 1}]
        set cell [expr {$part ? "${name}_$part" : $name}]
        set left [expr {$reverse ? $cursor + $width - ($end + 1) * $p + 0.18 : $cursor + $start * $p}]
        set params [list w $w l [lindex $l $start] nx $count snake 0 guard 0 vias 0 bar 0]
        set bbox [place $cell rsil $left $params]
        select cell $cell
        move e [expr {$left - [lindex $bbox 0]}]um
        select clear
        lappend cells [list $cell [lindex $l $start]]
        set start [expr {$end + 1}]
        incr part
    }
    set cx [expr {$cursor + $width / 2.0}]
    lappend resistors [list $name $cx $w $l $n $first $last $taps $reverse $cells]
    set cursor [expr {$cursor + max($width, $::stub_pitch) + 0.8}]
}

proc pitch {l} { return [expr {$l + 0.38}] }

proc alt {nf even odd} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $odd : $even}]
    }
    return $strips
}

# placement, left to right
# Core and replica mirror each other about the middle, so the pairs whose
# mismatch sets the offset (M1, the mirror) stay close. Each feedback resistor
# stands between its mirror array and M1, and IB sits over MF to keep Y short.
set cursor 1.6
res xrls 1 18.08 11 xcore_sls VDDA
res xr 3 21.565 5 X VDDA {} 1

set cursor [expr {$cursor + 1.0}]
set cursor_n $cursor
mos n xinvn sg13_lv_nmos 1 1 0.13 [alt 1 VSS xcore_enb] EN_A
mos n xm3c sg13_lv_nmos 4 4 0.13 [alt 4 D3 X] VCN 30
mos n xmc sg13_lv_nmos 6.7 8 0.13 [alt 8 D1 X] VCN 30
mos n xoy sg13_lv_nmos 1 1 0.13 [alt 1 VSS Y] xcore_enb
set mf_x $cursor
mos n xmf sg13_lv_nmos 6.2 2 0.43 [alt 2 OUT Y] X 50
# mirror array: a dummy finger at each end, then M3 M4 M3 by drain strip
mos n xmirror sg13_lv_nmos 2.2 8 0.13 {VSS VSS D3 VSS OUT VSS D3 VSS VSS} Y 70
res xrf 0.5 14.83 8 OUT IN
mos n xm1 sg13_lv_nmos 6 16 0.13 [alt 16 VSS D1] IN 50
set middle [expr {$cursor - 0.3}]
mos n xm1r sg13_lv_nmos 6 8 0.13 [alt 8 VSS xreplica_d1] xreplica_inr 50
res xrfr 0.5 14.83 16 OUTR xreplica_inr {{8 xreplica_rfmid}} 1
# M4's single finger would need its drain at the diffusion's end, so it
# stands beside the replica's array
mos n xmirrorr sg13_lv_nmos 2.2 4 0.13 {VSS VSS xreplica_d3 VSS VSS} YR 50
mos n xm4r sg13_lv_nmos 2.2 1 0.13 [alt 1 VSS OUTR] YR 50
set mfr_x $cursor
mos n xmfr sg13_lv_nmos 6.2 1 0.43 [alt 1 OUTR YR] XR 50
mos n xoyr sg13_lv_nmos 1 1 0.13 [alt 1 VSS YR] xreplica_enb
mos n xmcr sg13_lv_nmos 6.7 4 0.13 [alt 4 xreplica_d1 XR] VCN 30
mos n xm3cr sg13_lv_nmos 4 2 0.13 [alt 2 xreplica_d3 XR] VCN 30
mos n xinvnr sg13_lv_nmos 1 1 0.13 [alt 1 VSS xreplica_enb] EN_A
set end_n $cursor

# pmos row, mirrored about the same middle
set cursor $cursor_n
mos p xinvp sg13_lv_pmos 1 1 0.13 [alt 1 VDDA xcore_enb] EN_A
mos p xi2 sg13_lv_pmos 2.2 18 0.2 [alt 18 VDDA X] GP1 40
set cursor [expr {max($cursor, $mf_x)}]
mos p xib sg13_lv_pmos 3.6 2 0.2 [alt 2 VDDA Y] GPB 50
mos p xi1 sg13_lv_pmos 3.3 28 0.2 [alt 28 VDDA X] GP1 30
mos p xils sg13_lv_pmos 4 8 0.13 [alt 8 xcore_sls IN] GLS 30
set cursor [expr {max($cursor, $middle + 0.3)}]
mos p xilsr sg13_lv_pmos 4 4 0.13 [alt 4 xreplica_sls xreplica_inr] GLS 30
mos p xi1r sg13_lv_pmos 3.3 14 0.2 [alt 14 VDDA XR] GP1 30
set cursor [expr {max($cursor, $mfr_x)}]
mos p xibr sg13_lv_pmos 3.6 1 0.2 [alt 1 VDDA YR] GPB 50
mos p xi2r sg13_lv_pmos 2.2 9 0.2 [alt 9 VDDA XR] GP1 40
mos p xinvpr sg13_lv_pmos 1 1 0.13 [alt 1 VDDA xreplica_enb] EN_A
set end_p $cursor

set cursor [expr {max($end_n, $end_p) + 1.0}]
res xrr 1.5 {24.57 24.57 19.78 19.78 19.78} 5 XR VDDA {{2 XT}}
res xrlsr 0.5 18.43 11 xreplica_sls VDDA
set caps_x [expr {$cursor + 3.0}]

# caps of the replica, in a column at the right
set caps {{xcin 10 xreplica_inr}}
foreach cap $caps {
    lassign $cap name size net
    place $name cap_cmim $caps_x [list w $size l $size]
}

# rows
proc widest {row} {
    set most 0
    foreach device $::devices {
        if {[lindex $device 0] eq $row} { set most [expr {max($most, [lindex $device 3])}] }
    }
    return $most
}
set res_bottom 1.6
set y_n [expr {$res_bottom + 0.37 + [widest n] / 2.0}]
set channel_bottom [expr {$y_n + [widest n] / 2.0 + 1.4}]
set rf_top [expr {$res_bottom + [tcl::mathfunc::max {*}[lindex [lsearch -inline -index 0 $resistors xrf] 3]] + 0.4}]

# transistor wiring, pins recorded for the channel
proc levels {row cy wf cover signal has_supply} {
    set h [expr {min($wf / 2.0 - 0.25, ($wf - 0.14) * $cover / 200.0 - 0.15)}]
    if {$row eq "n"} { set near [expr {$cy + $h}]; set far [expr {$cy - $h}]; set step -0.6 } \
    else { set near [expr {$cy - $h}]; set far [expr {$cy + $h}]; set step 0.6 }
    set result {}
    set k 0
    foreach net $signal {
        if {!$has_supply && $k == 1} { lappend result $net $far } \
        else { lappend result $net [expr {$near + $k * $step}] }
        incr k
    }
    return [list $result $far]
}

proc wire_mos {device cy} {
    global strap via
    lassign $device row name cx wf nf l strips gate slot cover
    set p [pitch $l]
    set supply [expr {$row eq "n" ? "VSS" : "VDDA"}]
    set rail [expr {$row eq "n" ? $::vss_y : $::vdda_y}]
    set top [expr {$row eq "n" ? 3 : 5}]
    set signal {}
    foreach net $strips {
        if {$net ne $supply && [lsearch -exact $signal $net] < 0} { lappend signal $net }
    }
    set has_supply [expr {[lsearch -exact $strips $supply] >= 0}]
    lassign [levels $row $cy $wf $cover $signal $has_supply] level supply_y
    set count [expr {[llength $signal] + 1}]
    set left [expr {$cx - $slot / 2.0}]
    set k 0
    foreach net [concat $signal [list $gate]] {
        set stub_x($net) [expr {$left + ($k + 0.5) * $slot / $count}]
        incr k
    }

    # straps and supply drops
    foreach net [concat $signal [list $supply]] {
        set xs {}
        for {set s 0} {$s <= $nf} {incr s} {
            if {[lindex $strips $s] eq $net} { lappend xs [expr {$cx + ($s - $nf / 2.0) * $p}] }
        }
        if {$xs eq {}} continue
        if {$net eq $supply} {
            foreach x $xs {
                square via1 $x $supply_y $via
                set back [expr {$rail > $supply_y ? -0.15 : 0.15}]
                vwire metal2 $x [expr {$supply_y + $back}] $rail 0.3
            }
            continue
        }
        set y [dict get $level $net]
        foreach x $xs { square via1 $x $y $via }
        lappend xs $stub_x($net)
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {$high - $low < 0.4} {
            set low [expr {($low + $high) / 2.0 - 0.2}]
            set high [expr {$low + 0.4}]
        }
        set xs [list $low $high]
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y $strap
        stack $stub_x($net) $y 2 $top $strap
        pin $net $stub_x($net) $y $row
    }

    # gate, from the bar nearest the channel
    set first [expr {$cx + (0.5 - $nf / 2.0) * $p}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $p}]
    set x $stub_x($gate)
    if {$row eq "n"} { set bar [expr {$cy + $wf / 2.0 + 0.22}]; set dir 1 } \
    else { set bar [expr {$cy - $wf / 2.0 - 0.22}]; set dir -1 }
    if {$x < $first} { hwire metal1 $x $first $bar 0.16 }
    if {$x > $last} { hwire metal1 $last $x $bar 0.16 }
    set y [expr {$bar + $dir * 0.45}]
    vwire metal1 $x $bar [expr {$bar + $dir * 0.65}] $::pad
    stack $x $y 1 $top
    pin $gate $x $y $row

    # the unused contact of a single finger is too small alone
    if {$nf == 1} {
        set other [expr {$row eq "n" ? $cy - $wf / 2.0 - 0.22 : $cy + $wf / 2.0 + 0.22}]
        rect metal1 [expr {$cx - 0.13}] [expr {$other - ($dir > 0 ? 0.3 : 0.08)}] \
            [expr {$cx + 0.13}] [expr {$other + ($dir > 0 ? 0.08 : 0.3)}]
    }
}

proc wire_res {resistor} {
    global via
    lassign $resistor name cx w l n first last taps reverse cells
    foreach cell $cells {
        lassign $cell cell length
        if {!$::dry} { center_at $cell [expr {$::res_bottom + $length / 2.0 + 0.2}] }
    }
    set p [expr {$reverse ? -($w + 0.18) : $w + 0.18}]
    set bottom $::res_bottom
    set h [expr {$w / 2.0 - 0.02}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$cx + ($i - ($n - 1) / 2.0) * $p}]
        set top [expr {$bottom + [lindex $l $i] + 0.4}]
        lappend tops $top
        rect metal1 [expr {$x - $h}] [expr {$bottom - 0.13}] [expr {$x + $h}] [expr {$bottom + 0.13}]
        rect metal1 [expr {$x - $h}] [expr {$top - 0.13}] [expr {$x + $h}] [expr {$top + 0.13}]
        if {$i < $n - 1} {
            if {$i % 2 == 0 && [lindex $l $i] != [lindex $l [expr {$i + 1}]]} {
                error "$name: segments $i and [expr {$i + 1}] meet at the top but differ in length"
            }
            set y [expr {$i % 2 ? $bottom : $top}]
            hwire metal1 $x [expr {$x + $p}] $y 0.26
        }
    }
    set ends [list [list $first [expr {$cx - ($n - 1) / 2.0 * $p}] $bottom]]
    lappend ends [list $last [expr {$cx + ($n - 1) / 2.0 * $p}] [expr {$n % 2 ? [lindex $tops end] : $bottom}]]
    foreach tap $taps {
        lassign $tap k net
        set x [expr {$cx + ($k - 0.5 - ($n - 1) / 2.0) * $p}]
        lappend ends [list $net $x [expr {($k - 1) % 2 ? $bottom : [lindex $tops $k]}]]
    }
    foreach end $ends {
        lassign $end net x y
        if {$net eq "VDDA"} {
            stack $x $y 1 2
            vwire metal2 $x $y $::vdda_y 0.3
        } elseif {$y == $bottom} {
            stack $x $y 1 3
            pin $net $x $y n
        } else {
            stack $x $y 1 5
            pin $net $x $y p
        }
    }
}

# caps: top plate through topmetal1 to a via beside the cap, bottom plate
# down a metal5 strap to the ground rail
proc wire_caps {} {
    global caps caps_x
    set y 1.6
    set strap_x [expr {$caps_x + 11.2 + 0.4}]
    foreach cap $caps {
        lassign $cap name size net
        set plate [expr {$size + 1.2}]
        set cy [expr {$y + $plate / 2.0}]
        set cx [expr {$caps_x + $plate / 2.0}]
        if {!$::dry} { center_at $name $cy }
        set via_x [expr {$caps_x - 1.4 - 1.8 * [lsearch -exact $caps $cap]}]
        rect metal6 $via_x [expr {$cy - 0.82}] $cx [expr {$cy + 0.82}]
        square metal6 $via_x $cy 1.64
        square via5 $via_x $cy 0.62
        square metal5 $via_x $cy 1.0
        pin $net $via_x $cy p
        rect metal5 [expr {$caps_x + $plate - 0.2}] [expr {$y + 0.2}] [expr {$strap_x + 0.4}] [expr {$y + 1.2}]
        set y [expr {$y + $plate + 2.0}]
    }
    vwire metal5 $strap_x 0.5 [expr {$y - 2.0}] 0.8
    stack $strap_x 0.5 2 5
}

# first pass: pin positions along the rows only
set vss_y 0.5
set vdda_y 0
set dry 1
foreach device $devices { wire_mos $device 0 }
foreach resistor $resistors { wire_res $resistor }
wire_caps
set dry 0

# channel: one metal4 track a net, nets packed left to right
# the signal nodes get a track row of their own, away from their neighbours
set quiet {X Y OUT IN XR}
set widths {X 0.8 IN 0.6 OUT 0.6 XR 0.6 xreplica_inr 0.6 OUTR 0.6}
set span [dict create]
foreach p $pins {
    lassign $p net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
set order [lsort -real -index 1 [lmap net [dict keys $span] {list $net [lindex [dict get $span $net] 0]}]]
set rows {}
set track [dict create]
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $span $net] low high
    set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
    set alone [expr {[lsearch -exact $quiet $net] >= 0}]
    set placed -1
    for {set r 0} {$r < [llength $rows] && !$alone} {incr r} {
        lassign [lindex $rows $r] end height space
        if {$end + 1.0 < $low && $space == $track_space} {
            lset rows $r [list $high [expr {max($height, $width)}] $space]
            set placed $r
            break
        }
    }
    if {$placed < 0} {
        lappend rows [list [expr {$alone ? 1e9 : $high}] $width [expr {$alone ? 1.0 : $track_space}]]
        set placed [expr {[llength $rows] - 1}]
    }
    dict set track $net [list $placed $width]
}
set y $channel_bottom
set row_y {}
set before 0
foreach row $rows {
    lassign $row end height space
    set y [expr {$y + max($before, $space)}]
    lappend row_y [expr {$y + $height / 2.0}]
    set y [expr {$y + $height}]
    set before $space
}
set channel_top [expr {max($y, $rf_top + 0.5)}]

set y_p [expr {$channel_top + 1.4 + [widest p] / 2.0}]
set res_top 0
foreach resistor $resistors {
    set res_top [expr {max($res_top, $res_bottom + [tcl::mathfunc::max {*}[lindex $resistor 3]] + 0.6)}]
}
set vdda_low [expr {max($y_p + [widest p] / 2.0 + 0.6, $res_top + 0.5)}]
set vdda_y [expr {$vdda_low + 0.5}]
puts "tracks [llength $rows], channel $channel_bottom to $channel_top, pmos row at $y_p, supply rail at $vdda_y"

# second pass: move everything into place and wire it
set pins {}
foreach device $devices {
    set row [lindex $device 0]
    set cy [expr {$row eq "n" ? $y_n : $y_p}]
    center_at [lindex $device 1] $cy
    wire_mos $device $cy
}
foreach resistor $resistors { wire_res $resistor }
wire_caps

foreach net [dict keys $span] {
    lassign [dict get $span $net] low high
    lassign [dict get $track $net] r width
    set y [lindex $row_y $r]
    hwire metal4 [expr {$low - 0.3}] [expr {$high + 0.3}] $y $width
    dict set span $net [list $low $high $y]
}
foreach p $pins {
    lassign $p net x y side
    set ty [lindex [dict get $span $net] 2]
    set width [expr {$net eq "X" ? 0.6 : $stub}]
    if {$side eq "n"} {
        vwire metal3 $x $y $ty $width
        stack $x $ty 3 4
    } else {
        vwire metal5 $x $y $ty $width
        stack $x $ty 4 5
    }
}

# supply rails, substrate ring and the well
set width [expr {$caps_x + 13.0}]
set pmos_left 1e9
set pmos_right -1e9
foreach device $devices {
    lassign $device row name cx wf nf l strips gate slot
    if {$row eq "p"} {
        set pmos_left [expr {min($pmos_left, $cx - $slot / 2.0)}]
        set pmos_right [expr {max($pmos_right, $cx + $slot / 2.0)}]
    }
}
set well_low [expr {$y_p - [widest p] / 2.0 - 1.2}]
set well_high [expr {$vdda_low + 1.3}]
rect nwell [expr {$pmos_left - 0.4}] $well_low [expr {$pmos_right + 0.4}] $well_high
set height [expr {$well_high + 1.4}]

proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}
tap psd psc 0.2 0.2 [expr {$width - 0.2}] 0.8
tap psd psc 0.2 [expr {$height - 0.8}] [expr {$width - 0.2}] [expr {$height - 0.2}]
tap psd psc 0.2 0.2 0.8 [expr {$height - 0.2}]
tap psd psc [expr {$width - 0.8}] 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]
tap nsd nsc $pmos_left [expr {$vdda_low + 0.2}] $pmos_right [expr {$vdda_low + 0.8}]

rect metal2 0.2 0 [expr {$width - 0.2}] 1.0
rect metal2 1.0 $vdda_low [expr {$width - 1.0}] [expr {$vdda_low + 1.0}]
for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 1.0}]} {
    square via1 $x 0.5 $via
}
for {set x [expr {$pmos_left + 0.3}]} {$x < $pmos_right - 0.2} {set x [expr {$x + 1.0}]} {
    square via1 $x $vdda_y $via
}

# ports
proc port_label {name layer x y} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}
port_label VSS metal2 [expr {$width / 2.0}] 0.5
port_label VDDA metal2 [expr {$width / 2.0}] $vdda_y
foreach net {IN X XR GP1 GPB VCN GLS EN_A XT} {
    lassign [dict get $span $net] low high y
    port_label $net metal4 [expr {$low - 0.1}] $y
}

select top cell
puts "tia: [format %.1f $width] um by [format %.1f $height] um"
if {[info exists env(TIA_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes]  [lrange $boxes 0 3]" }
    foreach device $devices { puts "  [lrange $device 0 2] slot [lindex $device 8]" }
}
gds write tia
quit -noprompt
