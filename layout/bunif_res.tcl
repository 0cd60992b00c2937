# Bunif resonator core layout

# Write into LAYOUT_DIR when make gives one, which then moves the finished files into build/layout
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# Remove the last GDS first, because Magic exits with status 0 even after an error in this script
file delete -force $out/bunif_res.gds

# Resonator devices: type, total width (um), length (um), fingers, drain, gate, source, body
set core_devices {
    xmon   n 5    2    1  obias   ibias   vss     vss
    xmos   n 2    0.13 1  opbias  osc     obias   vss
    xmod   p 6.4  1    2  opbias  opbias  vdd     vdd
    xmoff  p 0.5  0.13 1  opbias  osc     vdd     vdd
    xmob   p 1    1    1  onbias  opbias  vdd     vdd
    xmnd   n 1    1    1  onbias  onbias  vss     vss
    xmot1  p 1    1    1  otailp  opbias  vdd     vdd
    xmo1   p 2    0.5  1  xn      outp    otailp  vdd
    xmo2   p 2    0.5  1  xp      midp    otailp  vdd
    xmot2  p 1    1    1  otailn  opbias  vdd     vdd
    xmo3   p 2    0.5  1  xp      outn    otailn  vdd
    xmo4   p 2    0.5  1  xn      midn    otailn  vdd
    xmk1   n 1    1    1  xp      onbias  vss     vss
    xmk2   n 1    1    1  xn      onbias  vss     vss
    xsd1   n 1    0.13 1  dp1     osc     xp      vss
    xsd2   n 1    0.13 1  dp2     osc     xp      vss
    xsd3   n 1    0.13 1  dp3     osc     xn      vss
    xsd4   n 1    0.13 1  dp4     osc     xn      vss
    dn     n 1    0.13 1  vss     vss     vss     vss
    dp     p 2    0.5  1  vdd     vdd     vdd     vdd
}

# Resonator resistors: width, length (um), segments, ends
set core_resistors {
    xrn1a  2    37.1  1  outn  rnp
    xrn1b  2    37.1  1  rnp   xp
    xrn2a  2    37.1  1  outp  rnn
    xrn2b  2    37.1  1  rnn   xn
    xrp1   2    38    1  outp  midp
    xrp2   2    38    1  outn  midn
    rdummy 2    37.1  1  vss   vss
    xrd1   0.5  149.7 4  midp  dp1
    xrd2a  0.5  160.5 4  outn  dp2a
    xrd2b  0.5  160.5 4  dp2a  dp2
    xrd3   0.5  149.7 4  midn  dp3
    xrd4a  0.5  160.5 4  outp  dp4a
    xrd4b  0.5  160.5 4  dp4a  dp4
}

# Trim bank: fixed plate, unit plate, Q-tuning plate (um), and switches (total width, length, fingers)
set trim_fixed 29.11
set trim_unit 4.62
set q_plate 13.5

# Trim bank unit map, bottom row first: the bit of each unit, x for the shorted dummy
set unit_map {
    {4 3 4 4 3 4 3 4}
    {3 4 2 1 0 2 4 4}
    {4 4 2 x 1 2 4 3}
    {4 3 4 3 4 4 3 4}
}

set trim_switches {
    xsw0  1   0.13 1
    xsw1  2   0.13 1
    xsw2  4   0.13 2
    xsw3  8   0.13 4
    xsw4  16  0.13 8
}

# Op-amp devices: type, total width (um), length (um), fingers, drain, gate, source, body
set amp_devices {
    xmb0    n 5     2    1   ibias   ibias    vss     vss
    xmb1    n 5     2    1   pbias   ibias    vss     vss
    xmb2    p 4     0.5  1   pbias   pbias    vdd     vdd
    xmb3    n 5     2    1   ptail   ibias    vss     vss
    xmb4    p 12.5  1    2   ptail   ptail    vdd     vdd
    xmr     p 25    1    4   nfix    ptail    vdd     vdd
    xmrd    n 10    2    2   nfix    nfix     vss     vss
    xmtail  p 200   1    32  tail    ptail    vdd     vdd
    xm1     p 192   0.5  24  firstp  ap       tail    tail
    xm2     p 192   0.5  24  firstn  an       tail    tail
    xm3     n 10    2    2   firstn  nfix     vss     vss
    xm4     n 10    2    2   firstp  nfix     vss     vss
    xm3c    n 10    1    2   firstn  ncmfb    vss     vss
    xm4c    n 10    1    2   firstp  ncmfb    vss     vss
    xm5     n 96    0.4  16  outp    firstp   vss     vss
    xm6     n 96    0.4  16  outn    firstn   vss     vss
    xm7     p 136   0.5  34  outp    pbias    vdd     vdd
    xm8     p 136   0.5  34  outn    pbias    vdd     vdd
    xmctail p 75    1    12  ctail   ptail    vdd     vdd
    xmc1    p 96    0.5  24  ncmfb   cmsense  ctail   ctail
    xmc2    p 96    0.5  24  ndump   vcm      ctail   ctail
    xmd1    n 5     1    1   ncmfb   ncmfb    vss     vss
    xmd2    n 5     1    1   ndump   ndump    vss     vss
    xms1    p 2     0.5  1   kick    cmsense  vdd     vdd
    xms2    n 1     2    1   kick    ibias    vss     vss
    xms3    p 4     0.13 1   firstp  kick     vdd     vdd
    xms4    p 4     0.13 1   firstn  kick     vdd     vdd
    dn8     n 6     0.4  1   vss     vss      vss     vss
    dt8     p 8     0.5  1   tail    tail     tail    tail
    dp4     p 4     0.5  1   vdd     vdd      vdd     vdd
}

# Op-amp resistors: width, length (um), segments, ends
set amp_resistors {
    xrz1  2    2    1  firstp  zerop
    xrz2  2    2    1  firstn  zeron
    xrs1  0.5  154  4  outp    cmsense
    xrs2  0.5  154  4  outn    cmsense
}

# Op-amp plates: side (um), top plate, bottom plate
set amp_plates {
    xcc1  23.1  zerop  outp
    xcc2  23.1  zeron  outn
    xcs1  8     outp   cmsense
    xcs2  8     outn   cmsense
}

set ports {xp xn ap an outp outn vcm ibias d0 d1 d2 d3 d4 osc vdd vss}

# Routing pitches (um)
set track_pitch 0.8
set trunk_pitch 1.2
set device_gap 1.4

# Grid helpers
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via between metal level and the level above, with its pads long in x (h) or y (v)
proc pad {layer x y shape} {
    if {$shape eq "h"} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc via {level x y {lower v} {upper v}} {
    set above [expr {$level + 1}]
    if {$level == 5} {
        square metal5 $x $y 0.62
        square metal6 $x $y 1.64
        square via5 $x $y 0.62
        return
    }
    pad metal$level $x $y $lower
    pad metal$above $x $y $upper
    square via$level $x $y 0.2
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Lead a net out of the current band on a metal3 stub, and record where it leaves
proc stub {x y net side} {
    global band_exits band_bottom band_height
    if {$side eq "bottom"} {
        rect metal3 [expr {$x - 0.1}] $band_bottom [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$band_bottom + $band_height}]
    }
    lappend band_exits [list [snap $x] $net $side]
}

# Place one kit device cell with its lower left corner at x y
proc place {generator x y args} {
    global drawing instance_count
    if {!$drawing} return
    incr instance_count
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator g$instance_count {*}$args
}

# Table lookups
proc devices_of {table} {
    set result {}
    foreach {name type width length fingers drain gate source body} $table {
        dict set result $name [list $type $width $length $fingers $drain $gate $source $body]
    }
    return $result
}

proc count_units {rows} {
    set counts {}
    foreach row $rows {
        foreach token $row {
            dict incr counts [lindex [split $token :] end]
        }
    }
    return $counts
}

# MOS band: one row of devices over a tap strip, gates and drains leave at the top
proc mos_band {type devices tokens units nets} {
    global band_bottom band_height band_left band_indent device_gap
    set y0 $band_bottom
    set diff_y [expr {$y0 + 2.2}]
    set x [expr {$band_left + 1.4 + $band_indent}]
    set top_max 0
    set bulk {}
    foreach token $tokens {
        if {[string index $token 0] eq "@"} {
            set x [expr {$band_left + [string range $token 1 end]}]
            continue
        }
        set name [lindex [split $token :] end]
        lassign [dict get $devices $name] kind width length fingers drain gate source body
        if {$kind ne $type} { error "$name is not of type $type" }
        if {$bulk ne "" && $body ne $bulk} { error "$name has its body on $body, not on the band's $bulk" }
        set bulk $body
        set count [expr {$drain eq $gate && $gate eq $source ? 1 : [dict get $units $name]}]
        if {$fingers % $count} { error "$name: $fingers fingers do not split into $count units" }
        set nf [expr {$fingers / $count}]
        set finger [expr {double($width) / $fingers}]
        set pitch [expr {$length + 0.38}]
        foreach role {drain gate source} {
            set net [set $role]
            if {[dict exists $nets $token:$net]} { set $role [dict get $nets $token:$net] }
        }

        # place the generated device
        if {$type eq "p"} {
            place sg13_lv_pmos [expr {$x - 0.31}] [expr {$diff_y - 0.31}] w $finger l $length nf $nf \
                guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        } else {
            place sg13_lv_nmos $x [expr {$diff_y - 0.18}] w $finger l $length nf $nf \
                guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        }
        set top [expr {$diff_y + $finger}]
        set first [expr {$x + 0.15}]
        set last_even [expr {$first + 2 * ($nf / 2) * $pitch}]
        set last_odd [expr {$first + (2 * (($nf - 1) / 2) + 1) * $pitch}]

        # strap sources below the diffusion
        for {set k 0} {$k <= $nf} {incr k 2} {
            set sx [expr {$first + $k * $pitch}]
            rect metal1 [expr {$sx - 0.13}] [expr {$diff_y - 0.5}] [expr {$sx + 0.13}] [expr {$diff_y + 0.1}]
        }
        rect metal1 [expr {$first - 0.15}] [expr {$diff_y - 0.5}] [expr {$last_even + 0.15}] [expr {$diff_y - 0.24}]
        stack 1 3 $first [expr {$diff_y - 0.37}]
        stub $first [expr {$diff_y - 0.37}] $source bottom

        # strap drains on metal2 across the middle
        set mid [expr {$diff_y + $finger / 2.0}]
        for {set k 1} {$k <= $nf} {incr k 2} {
            square via1 [expr {$first + $k * $pitch}] $mid 0.2
        }
        rect metal2 [expr {$first + $pitch - 0.15}] [expr {$mid - 0.15}] [expr {$last_odd + 0.15}] [expr {$mid + 0.15}]
        via 2 $last_odd $mid
        stub $last_odd $mid $drain top

        # bring the gate bar out to the left
        set gate_y [expr {$top + 0.29}]
        rect metal1 [expr {$first - 0.5}] [expr {$top + 0.14}] [expr {$first + 0.05}] [expr {$top + 0.30}]
        via 1 [expr {$first - 0.35}] $gate_y h h
        via 2 [expr {$first - 0.35}] $gate_y h v
        stub [expr {$first - 0.35}] $gate_y $gate top

        set top_max [expr {max($top_max, $top)}]
        set x [expr {$x + 0.3 + $nf * $pitch + $device_gap + 0.6}]
    }
    set right [expr {$x - $device_gap}]

    # draw the tap strip, 1 um wide for NBL.a
    if {$type eq "p"} {
        set tap nsubdiff
        set contact nsc
    } else {
        set tap psubdiff
        set contact psc
    }
    rect $tap [expr {$band_left + 0.3}] [expr {$y0 + 0.3}] [expr {$right - 0.3}] [expr {$y0 + 1.3}]
    rect $contact [expr {$band_left + 0.45}] [expr {$y0 + 0.45}] [expr {$right - 0.45}] [expr {$y0 + 1.15}]
    rect metal1 [expr {$band_left + 0.4}] [expr {$y0 + 0.4}] [expr {$right - 0.4}] [expr {$y0 + 1.2}]
    stack 1 3 [expr {$band_left + 0.6}] [expr {$y0 + 0.8}]
    stub [expr {$band_left + 0.6}] [expr {$y0 + 0.8}] $bulk bottom

    set band_height [expr {$top_max - $y0 + 0.44 + 1.0}]
    if {$type eq "p"} {
        rect nwell $band_left $y0 $right [expr {$top_max + 0.8}]
    }
    return $right
}

# Resistor band: chains of equal segments linked alternately at top and bottom
proc res_band {resistors tokens} {
    global band_bottom band_height band_left band_indent
    set y [expr {$band_bottom + 1.0}]
    set x [expr {$band_left + 0.5 + $band_indent}]
    set tallest 0
    set table {}
    foreach {name width length segments from to} $resistors {
        dict set table $name [list $width $length $segments $from $to]
    }
    foreach token $tokens {
        lassign [dict get $table $token] width length segments from to
        set piece [snap [expr {double($length) / $segments}]]
        set tallest [expr {max($tallest, $piece)}]
        set bottom_y [expr {$y + 0.19}]
        set top_y [expr {$y + $piece + 0.67}]
        set previous {}
        for {set s 0} {$s < $segments} {incr s} {
            place rppd $x $y w $width l $piece bar 0 guard 0 doports 0
            set centre [expr {$x + $width / 2.0}]
            if {$s == 0} {
                via 2 $centre $bottom_y
                stub $centre $bottom_y $from bottom
            } else {
                set link_y [expr {$s % 2 ? $top_y : $bottom_y}]
                rect metal2 [expr {$previous - 0.18}] [expr {$link_y - 0.18}] [expr {$centre + 0.18}] [expr {$link_y + 0.18}]
            }
            set previous $centre
            set x [expr {$x + $width + 1.2}]
        }
        if {$segments % 2} {
            via 2 $previous $top_y
            stub $previous $top_y $to top
        } else {
            via 2 $previous $bottom_y
            stub $previous $bottom_y $to bottom
        }
        set x [expr {$x + 0.8}]
    }
    set band_height [expr {$tallest + 0.86 + 2.2}]
    return $x
}

# MIM plate with its bottom plate led out on a stub at offset from the left edge
proc plate {x y size top bottom offset} {
    place cap_cmim $x $y w $size l $size doports 0
    set via_x [expr {$x + $offset}]
    stack 3 5 $via_x [expr {$y + 0.3}]
    stub $via_x [expr {$y + 0.3}] $bottom bottom
}

# Bring a top plate down from TopMetal1 below the band's plates
proc top_plate_via {x net top_of_sheet} {
    global band_bottom
    set y [expr {$band_bottom + 2.0}]
    stack 3 6 $x $y
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] $top_of_sheet
    stub $x $y $net bottom
}

# Capacitor band: trim banks and single plates side by side
proc cap_band {items} {
    global band_bottom band_height band_left band_indent trim_fixed trim_unit unit_map
    set y [expr {$band_bottom + 4.0}]
    set x [expr {$band_left + 0.5 + $band_indent}]
    set tallest 0
    foreach item $items {
        lassign $item kind name top bottom size
        if {$kind eq "plate"} {
            set span [expr {$size + 1.2}]
            plate $x $y $size $top $bottom 0.5
            top_plate_via [expr {$x + 2.0}] $top [expr {$y + $span / 2.0}]
            set tallest [expr {max($tallest, $span)}]
            set x [expr {$x + $span + 1.5}]
            continue
        }

        # place the fixed part, then the units, each pair of a bit symmetric about the centre
        set span [expr {$trim_fixed + 1.2}]
        plate $x $y $trim_fixed $top $bottom 1.0
        set unit_x [expr {$x + $span + 0.7}]
        set unit_span [expr {$trim_unit + 1.2}]
        set unit_pitch [expr {$unit_span + 0.7}]
        for {set column 0} {$column < 8} {incr column} {
            for {set row 0} {$row < 4} {incr row} {
                set bit [lindex $unit_map $row $column]
                set net [expr {$bit eq "x" ? $top : "$name.plate$bit"}]
                plate [expr {$unit_x + $column * $unit_pitch}] [expr {$y + $row * $unit_pitch}] $trim_unit \
                    $top $net [expr {0.5 + 0.6 * $row}]
            }
        }
        set right [expr {$unit_x + 8 * $unit_pitch - 0.7}]
        rect metal6 [expr {$x + 0.6}] [expr {$y + 0.6}] [expr {$right - 0.6}] [expr {$y + $span - 0.6}]
        top_plate_via [expr {$x + 3.0}] $top [expr {$y + 1.0}]
        set tallest [expr {max($tallest, $span)}]
        set x [expr {$right + 1.5}]
    }
    set band_height [expr {$tallest + 4.0 + 1.0}]
    return $x
}

# Trim banks of each side: Cp, Cn, Cp in one array
set trim_p [list {trim xcp1a midp xp} {trim xcn1 outn xp} {trim xcp1b midp xp} [list plate xcq1 midp xp $q_plate]]
set trim_n [list {trim xcp2a midn xn} {trim xcn2 outp xn} {trim xcp2b midn xn} [list plate xcq2 midn xn $q_plate]]

# Switches go under their bank's fixed plate, clear of the unit stubs
proc switch_tokens {banks} {
    global trim_fixed trim_unit
    set tokens {}
    set x 0.5
    foreach bank $banks {
        lassign $bank kind name top bottom
        if {$kind ne "trim"} continue
        lappend tokens @[expr {$x + 5.0}]
        set x [expr {$x + $trim_fixed + 1.9 + 8 * ($trim_unit + 1.9) - 0.7 + 1.5}]
        foreach bit {4 3 2 1 0} {
            lappend tokens $name:xsw$bit
        }
    }
    return $tokens
}

proc switch_nets {banks} {
    set nets {}
    foreach bank $banks {
        lassign $bank kind name top bottom
        if {$kind ne "trim"} continue
        foreach bit {0 1 2 3 4} {
            dict set nets $name:xsw$bit:plate $name.plate$bit
            dict set nets $name:xsw$bit:bot $bottom
        }
    }
    return $nets
}

# Write the switch table in the form of the device tables
set switch_devices {}
foreach {name width length fingers} $trim_switches {
    set bit [string index $name end]
    lappend switch_devices $name n $width $length $fingers plate d$bit bot vss
}

# Bands from the bottom up
set core [devices_of $core_devices]
set switches [devices_of $switch_devices]
set bands {}
lappend bands [list mos n switches [switch_tokens $trim_p] [switch_nets $trim_p]]
lappend bands [list cap $trim_p]
lappend bands [list mos n switches [switch_tokens $trim_n] [switch_nets $trim_n]]
lappend bands [list cap $trim_n]
lappend bands [list res core_resistors {rdummy xrn1a xrn2a xrp1 xrp2 xrn2b xrn1b rdummy}]
lappend bands [list res core_resistors {xrd1 xrd3 xrd2a xrd2b xrd4b xrd4a}]
lappend bands [list mos n core {dn xmon xmos xmnd xmk1 xmk2 xsd1 xsd2 xsd4 xsd3 dn} {}]
lappend bands [list mos p core {dp xmod xmoff xmob xmot1 xmo1 xmo2 xmo4 xmo3 xmot2 dp} {}]

# Op-amp rows: dummies at the ends, matched halves in ABBA order
set amp [devices_of $amp_devices]
set amp_rows {
    {dn8 xm5 xm6 xm6 xm5 xm5 xm6 xm6 xm5 dn8 xm3 xm4 xm4 xm3 xm3c xm4c xm4c xm3c}
    {xmb0 xmb1 xmb3 xmrd xmd1 xmd2 xms2}
    {dt8 xm1 xm2 xm2 xm1 xm1 xm2 xm2 xm1 dt8}
    {xmc1 xmc2 xmc2 xmc1}
    {xmtail xmctail xmb2 xmb4 xmr}
    {dp4 xm7 xm8 xm8 xm7 dp4 xms1 xms3 xms4}
}
set amp_units [count_units $amp_rows]
lappend bands [list mos n amp [lindex $amp_rows 0] {}]
lappend bands [list mos n amp [lindex $amp_rows 1] {}]
lappend bands [list mos p amp [lindex $amp_rows 2] {}]
lappend bands [list mos p amp [lindex $amp_rows 3] {}]
lappend bands [list mos p amp [lindex $amp_rows 4] {}]
lappend bands [list mos p amp [lindex $amp_rows 5] {}]
lappend bands [list res amp_resistors {xrz1 xrz2 xrs1 xrs2}]
set plate_items {}
foreach {name size top bottom} $amp_plates {
    lappend plate_items [list plate $name $top $bottom $size]
}
lappend bands [list cap $plate_items]

# Draw one band at band_bottom; returns its right edge
proc draw_band {band} {
    global core switches amp amp_units core_resistors amp_resistors
    set kind [lindex $band 0]
    switch $kind {
        mos {
            lassign $band kind type table tokens nets
            set devices [set $table]
            set units [expr {$table eq "amp" ? $amp_units : [count_units [list $tokens]]}]
            if {$table eq "switches"} {
                set units {}
                foreach token $tokens { dict set units [lindex [split $token :] end] 1 }
            }
            return [mos_band $type $devices $tokens $units $nets]
        }
        res {
            lassign $band kind table tokens
            return [res_band [set $table] $tokens]
        }
        cap {
            return [cap_band [lindex $band 1]]
        }
    }
}

# First pass: band heights and exits without drawing
set drawing 0
set instance_count 0
set band_left 0
set band_bottom 0
set band_height 0
set band_info {}

# Exits of two bands that meet in a channel must keep 0.5 um apart
proc crowded {below above} {
    foreach one $below {
        lassign $one x1 net1 side1
        if {$side1 ne "top"} continue
        foreach other $above {
            lassign $other x2 net2 side2
            if {$side2 ne "bottom"} continue
            set apart [expr {abs($x1 - $x2)}]
            if {$apart < 0.5 && !($apart == 0 && $net1 eq $net2)} { return 1 }
        }
    }
    return 0
}

# Shift each band right in 0.5 um steps until its exits clear the band below
# Trim banks stay put, because their switches are placed under them by position.
set below {}
set shifts {}
for {set b 0} {$b < [llength $bands]} {incr b} {
    set band [lindex $bands $b]
    set movable [expr {[string first "trim " $band] < 0}]
    set band_indent 0
    while 1 {
        set band_exits {}
        set right [draw_band $band]
        if {!$movable || ![crowded $below $band_exits] || $band_indent > 20} break
        set band_indent [expr {$band_indent + 0.5}]
    }
    lappend shifts $band_indent
    lappend band_info [list $band_height $band_exits $right]
    set below $band_exits
}

# Channel contents: nets that reach each channel from below and from above
set channel_count [expr {[llength $bands] + 1}]
set channel_nets [lrepeat $channel_count {}]
set net_channels {}
for {set b 0} {$b < [llength $bands]} {incr b} {
    foreach exit [lindex $band_info $b 1] {
        lassign $exit x net side
        set c [expr {$side eq "bottom" ? $b : $b + 1}]
        set from [expr {$side eq "bottom" ? "above" : "below"}]
        set entry [lindex $channel_nets $c]
        dict lappend entry $net $from
        lset channel_nets $c $entry
        dict lappend net_channels $net $c
    }
}

# Sort nets by their reversed names, which parts the halves of a pair (outp, outn) where other nets allow
proc apart {nets} {
    set keyed {}
    foreach net $nets {
        lappend keyed [list [string reverse $net] $net]
    }
    return [lmap pair [lsort -index 0 $keyed] {lindex $pair 1}]
}

# Trunks on the left for ports and for nets that span channels
set trunks {}
foreach net [apart [lsort -unique [concat $ports [dict keys $net_channels]]]] {
    if {$net in $ports || [llength [lsort -unique [dict get $net_channels $net]]] > 1} {
        dict set trunks $net [dict size $trunks]
    }
}
set trunk_width [expr {[dict size $trunks] * $trunk_pitch + 1.5}]

# Track order in each channel: nets from below only, then both sides, then above only
set track_y {}
set channel_y {}
set y 0
for {set c 0} {$c < $channel_count} {incr c} {
    set entry [lindex $channel_nets $c]
    set order {}
    foreach group {below both above} {
        foreach net [apart [dict keys $entry]] {
            set sides [lsort -unique [dict get $entry $net]]
            set kind [expr {[llength $sides] > 1 ? "both" : [lindex $sides 0]}]
            if {$kind eq $group} { lappend order $net }
        }
    }
    set y [expr {$y + 0.8}]
    foreach net $order {
        dict set track_y $c $net [snap $y]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.5}]
    lappend channel_y $y
    if {$c < [llength $bands]} {
        set y [expr {$y + [lindex $band_info $c 0]}]
    }
}

# Second pass: draw every band at its place
set drawing 1
load bunif_res -quiet
set band_left $trunk_width
set spans {}
for {set b 0} {$b < [llength $bands]} {incr b} {
    set band_bottom [lindex $channel_y $b]
    set band_exits {}
    set band_height [lindex $band_info $b 0]
    set band_indent [lindex $shifts $b]
    puts "drawing band $b at [snap $band_bottom] um"
    draw_band [lindex $bands $b]
    lappend spans $band_exits
}

# Run each stub on metal3 to its track in the channel
set failures 0
set track_extent {}
set stubs_in {}
set trunk_span {}
for {set b 0} {$b < [llength $bands]} {incr b} {
    set bottom [lindex $channel_y $b]
    set top [expr {$bottom + [lindex $band_info $b 0]}]
    foreach exit [lindex $spans $b] {
        lassign $exit x net side
        set c [expr {$side eq "bottom" ? $b : $b + 1}]
        set ty [dict get $track_y $c $net]
        if {$side eq "bottom"} {
            rect metal3 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $bottom
        } else {
            rect metal3 [expr {$x - 0.1}] $top [expr {$x + 0.1}] [expr {$ty + 0.15}]
        }

        # one via serves two stubs of a net that meet side by side
        set near {}
        if {[dict exists $track_extent "$c $net"]} {
            foreach other [dict get $track_extent "$c $net"] {
                if {abs($other - $x) < 0.5} { set near $other }
            }
        }
        if {$near eq ""} {
            via 3 $x $ty v h
        } else {
            rect metal3 [expr {min($x, $near) - 0.15}] [expr {$ty - 0.25}] [expr {max($x, $near) + 0.15}] [expr {$ty + 0.25}]
        }
        dict lappend track_extent "$c $net" $x
        dict lappend stubs_in $c [list $x $ty $side $net]
    }
}

# Check that no two stubs of a channel come too close
dict for {c list} $stubs_in {
    foreach one $list {
        foreach other $list {
            lassign $one x1 y1 side1 net1
            lassign $other x2 y2 side2 net2
            set apart [expr {abs($x1 - $x2)}]
            if {$apart >= 0.5 || $net1 eq $net2} continue
            if {($side1 eq "top" && $side2 eq "bottom" && $y1 >= $y2 - 0.75) || ($side1 eq $side2 && $x1 < $x2)} {
                puts "stubs too close in channel $c at x $x1 and $x2: $net1 and $net2"
                incr failures
            }
        }
    }
}

# Draw the tracks on metal4, from the trunk or the first stub to the last
set track_start {}
dict for {key xs} $track_extent {
    lassign $key c net
    set ty [dict get $track_y $c $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunks $net]} {
        set tx [expr {0.6 + [dict get $trunks $net] * $trunk_pitch}]
        set low $tx
        via 3 $tx $ty v h
        dict lappend trunk_span $net $ty
    }
    rect metal4 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {$high + 0.15}] [expr {$ty + 0.15}]
    if {![dict exists $track_start $net]} {
        dict set track_start $net [list $low $ty]
    }
}

# Draw the trunks and label the ports on them
dict for {net index} $trunks {
    set tx [expr {0.6 + $index * $trunk_pitch}]
    set ys [dict get $trunk_span $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 0.8)}]
    rect metal3 [expr {$tx - 0.15}] $low [expr {$tx + 0.15}] $high
    set port [lsearch $ports $net]
    if {$port >= 0} {
        box [snap [expr {$tx - 0.15}]]um [snap $low]um [snap [expr {$tx + 0.15}]]um [snap [expr {$low + 0.3}]]um
        label $net c metal3
        port make [expr {$port + 1}]
    }
}

# Label each inner net once, at the start of its first track, with its flat name in the schematic
# The merged extraction of make layout takes its net names from these labels, and the benches probe
# some of them (xamp_ncmfb). One label a net, because Magic would join two like-named pieces across an open.
set amp_nets {}
foreach {name type width length fingers drain gate source body} $amp_devices {
    lappend amp_nets $drain $gate $source $body
}
foreach {name width length segments from to} $amp_resistors {
    lappend amp_nets $from $to
}
foreach {name size top bottom} $amp_plates {
    lappend amp_nets $top $bottom
}
dict for {net start} $track_start {
    if {$net in $ports} continue
    lassign $start x y
    if {[regexp {^(\w+)\.(\w+)$} $net -> bank plate]} {
        set name ${bank}_$plate
    } elseif {$net in $amp_nets} {
        set name xamp_$net
    } else {
        set name $net
    }
    box [snap [expr {$x - 0.15}]]um [snap [expr {$y - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$y + 0.15}]]um
    label $name c metal4
}

if {$failures} {
    puts "layout has $failures routing clashes, no GDS written"
    exit 1
}

# Write the GDS
select top cell
puts "cell size [box width] x [box height] um"
file mkdir $out
gds write $out/bunif_res.gds
puts "wrote $out/bunif_res.gds"

# Add EXTBlock, which Magic leaves out of its GDS and without which no rppd is extracted
puts [exec klayout -b -r layout/add_extblock.py -rd gds=$out/bunif_res.gds]
quit -noprompt
