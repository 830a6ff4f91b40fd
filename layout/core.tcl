drc off
units internal
snap internal
load core -silent

# lengths are in um, magic's internal unit is 5 nm
proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc at {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# place a generated device with its origin, or with the lower left of its fixed box, at x y
proc place {name type x y orient anchor args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    if {$anchor eq "corner"} {
        set x [expr {$x - [lindex $fixed 0] / 200.0}]
        set y [expr {$y - [lindex $fixed 1] / 200.0}]
    }
    # a turned selection keeps its lower left corner, so the move comes from the turned cell box
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set ox [expr {-[lindex $fixed 0]}]
    set oy [expr {-[lindex $fixed 1]}]
    set corners [list [expr {$x1 - $ox}] [expr {$y1 - $oy}] [expr {$x2 - $ox}] [expr {$y2 - $oy}]]
    switch $orient {
        90 {clockwise 90}
        180 {clockwise 180}
        270 {clockwise 270}
        h {sideways}
    }
    lassign [box values] x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {px py} [list {*}$corners [lindex $corners 0] [lindex $corners 3] [lindex $corners 2] [lindex $corners 1]] {
        switch $orient {
            0 {lappend xs $px; lappend ys $py}
            90 {lappend xs $py; lappend ys [expr {-$px}]}
            180 {lappend xs [expr {-$px}]; lappend ys [expr {-$py}]}
            270 {lappend xs [expr {-$py}]; lappend ys $px}
            h {lappend xs [expr {-$px}]; lappend ys $py}
        }
    }
    set dx [expr {[grid $x] - ($x1 - [tcl::mathfunc::min {*}$xs])}]
    set dy [expr {[grid $y] - ($y1 - [tcl::mathfunc::min {*}$ys])}]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select clear
    set ::origin($name) [list $x $y]
    set ::fixed($name) [lmap v $fixed {expr {$v / 200.0}}]
}

proc via1 {x y} {
    lappend ::vias [list $x $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc strap {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

# channels of horizontal met2 tracks; each track may carry several nets side by side
proc channel {name y0 step tracks} {
    set i 0
    foreach track $tracks {
        foreach net $track {
            set ::track($name,$net) [expr {$y0 + $i * $step}]
            set ::reach($name,$net) {}
        }
        incr i
    }
}

proc land {name net x y} {
    if {![info exists ::track($name,$net)]} {error "no track for $net in $name"}
    lappend ::reach($name,$net) $x
    lappend ::stubs($name) [list $net $x $y $::track($name,$net)]
    via1 $x $::track($name,$net)
    stub $x $y $::track($name,$net)
}

proc reach {name net x} {
    lappend ::reach($name,$net) $x
}

proc tracks {} {
    foreach key [lsort [array names ::reach]] {
        set xs $::reach($key)
        if {[llength $xs] == 0} continue
        lassign [split $key ,] name net
        set y $::track($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        lappend ::spans($name) [list $net $y $x1 $x2]
    }
}

# vias of one net that land on a track from both sides a little apart share one metal1 pad
proc pads {} {
    foreach a $::vias {
        foreach b $::vias {
            lassign $a xa ya
            lassign $b xb yb
            if {$ya == $yb && $xb > $xa && $xb - $xa < 0.5} {
                rect m1 [expr {$xa - 0.13}] [expr {$ya - 0.18}] [expr {$xb + 0.13}] [expr {$ya + 0.18}]
            }
        }
    }
}

# stop on tracks or stubs of different nets that would touch
proc check {} {
    foreach name [array names ::spans] {
        foreach a $::spans($name) {
            foreach b $::spans($name) {
                lassign $a na ya a1 a2
                lassign $b nb yb b1 b2
                if {$na ne $nb && $ya == $yb && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3 && $na < $nb} {
                    error "tracks of $na and $nb touch in $name ($a1 $a2) ($b1 $b2)"
                }
            }
        }
        if {![info exists ::stubs($name)]} continue
        foreach a $::stubs($name) {
            foreach b $::stubs($name) {
                lassign $a na xa ya ta
                lassign $b nb xb yb tb
                if {$na eq $nb || $na > $nb} continue
                if {abs($xa - $xb) >= 0.43} continue
                set a1 [expr {min($ya, $ta) - 0.18}]
                set a2 [expr {max($ya, $ta) + 0.18}]
                set b1 [expr {min($yb, $tb) - 0.18}]
                set b2 [expr {max($yb, $tb) + 0.18}]
                if {$a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {
                    error "stubs of $na and $nb touch in $name at $xa"
                }
            }
        }
    }
}

# vertical met3 link of one net across channels
proc trunk {net x channels {extra {}}} {
    set ys $extra
    foreach name $channels {
        set y $::track($name,$net)
        reach $name $net $x
        via2 $x $y
        lappend ys $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.8)}]
    strap m3 0.33 $x $y1 $x $y2
}

# heights in the rows beside the array, from the centre of m_n
proc mn {offset} {
    return [expr {$::body_y + $offset}]
}

# the middle of the gap between two neighbours in a row
proc between {left right} {
    return [expr {([lindex $::origin($left) 0] + [lindex $::fixed($left) 2] + [lindex $::origin($right) 0] + [lindex $::fixed($right) 0]) / 2.0}]
}

# vertical met1 link of one net across channels, passing others on its way
proc link {net x channels {passes {}}} {
    set ys {}
    foreach name $channels {
        set y $::track($name,$net)
        reach $name $net $x
        via1 $x $y
        lappend ys $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    stub $x $y1 $y2
    foreach name [concat $channels $passes] {
        lappend ::stubs($name) [list $net $x $y1 $y2]
    }
}

# device rows: fixed boxes abut, bottoms on the row's base line
proc row {base x {orient 0}} {
    set ::row_orient $orient
    set ::row_base $base
    set ::row_x $x
    set ::row_height 0
}

proc skip {distance} {
    set ::row_x [expr {$::row_x + $distance}]
    set ::row_height 0
}

# guard rings of unequal height may not overlap, so such neighbours stand apart
proc device {name type params} {
    set params [dict merge {topc 1 botc 0} $params]
    box values 0 0 0 0
    set def [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    set height [lindex [cellname list property $def FIXED_BBOX] 3]
    if {$::row_height != 0 && $height != $::row_height} {
        set ::row_x [expr {$::row_x + 0.45}]
    }
    set ::row_height $height
    place $name $type $::row_x $::row_base $::row_orient corner {*}$params
    set ::orient($name) $::row_orient
    set ::row_x [expr {$::row_x + [lindex $::fixed($name) 2] - [lindex $::fixed($name) 0]}]
    set ::devparams($name) $params
}

# join the guard rings of a chain along their common bottom edge
proc rings {first last} {
    set y [expr {[lindex $::origin($first) 1] + [lindex $::fixed($first) 1]}]
    set x1 [expr {[lindex $::origin($first) 0] + [lindex $::fixed($first) 0]}]
    set x2 [expr {[lindex $::origin($last) 0] + [lindex $::fixed($last) 2]}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# the kit's mos generator spaces source and drain columns by l + 0.29 um and centres the gate
# contact 0.51 um inside the top of its fixed box
proc column {name index} {
    set nf [expr {[dict exists $::devparams($name) nf] ? [dict get $::devparams($name) nf] : 1}]
    set pitch [expr {[dict get $::devparams($name) l] + 0.29}]
    return [expr {[lindex $::origin($name) 0] + ($index - $nf / 2.0) * $pitch}]
}

proc pad {name} {
    set offset [expr {[lindex $::fixed($name) 3] - 0.51}]
    if {$::orient($name) == 180} {set offset [expr {-$offset}]}
    return [expr {[lindex $::origin($name) 1] + $offset}]
}

# stubs from sources and drains and from the gate to their channels
proc wire {name sd_channel gate_channel nets gate {beside {}}} {
    set y [lindex $::origin($name) 1]
    set i 0
    foreach net $nets {
        land $sd_channel $net [column $name $i] $y
        incr i
    }
    if {$beside eq ""} {
        gate $name $gate_channel $gate
    } else {
        gate_beside $name $gate_channel $gate $beside
    }
}

# a gate that meets the via of the device across the channel, whose column is a little off its own
proc gate_beside {name channel net other} {
    set x [lindex $::origin($name) 0]
    set to [lindex $::origin($other) 0]
    set y $::track($channel,$net)
    stub $x [pad $name] $y
    rect m1 [expr {min($x, $to) - 0.13}] [expr {$y - 0.18}] [expr {max($x, $to) + 0.13}] [expr {$y + 0.18}]
}

proc gate {name channel net} {
    set nf [expr {[dict exists $::devparams($name) nf] ? [dict get $::devparams($name) nf] : 1}]
    if {$nf > 1} {
        set reach [expr {($nf - 1) / 2.0 * ([dict get $::devparams($name) l] + 0.29) + 0.155}]
        set x [lindex $::origin($name) 0]
        rect m1 [expr {$x - $reach}] [expr {[pad $name] - 0.115}] [expr {$x + $reach}] [expr {[pad $name] + 0.115}]
    }
    land $channel $net [lindex $::origin($name) 0] [pad $name]
}

# guard ring tie at the left edge of a device
proc tie {name net channel} {
    set x [expr {[lindex $::origin($name) 0] + [lindex $::fixed($name) 0]}]
    set y [lindex $::origin($name) 1]
    mcon $x $y
    land $channel $net $x $y
}

proc pin {name index layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# mim array
# each second-mim unit is turned a quarter and shifted 0.92 um toward its column's open side, so the
# first unit's capm contact lies wholly under capm2 and its vss contact strip keeps 1.34 um from
# capm2. neighbouring columns are mirrored so that their vss strips coincide. the column on the left
# holds the sixteenth bank unit alone; the slot below it carries the vss stack from met3 to met5.
set unit {w 7.1 l 7.1}
set pitch_y 8.0
set column_x {-9.78 0 8.44 18.22 26.66}
set column_orient {h 0 h 0 h}
set upper_shift {0.92 -0.92 0.92 -0.92 0.92}
# the unit over the membrane's column stands 0.25 um higher, so its capm2 keeps 1.34 um from the
# membrane's met4, which is vmem
set upper_lift {0 0 0 0 0.25}
# lower and upper units of each column, by row
set column_rows {{1} {0 1} {0 1} {0 1} {1}}

place XC1 cap_mim_m3_1 26.66 0 h origin {*}$unit
set lower 0
set upper 0
foreach col {0 1 2 3 4} rows $column_rows {
    foreach row $rows {
        place XC_LOWER$lower cap_mim_m3_1 [lindex $column_x $col] [expr {$row * $pitch_y}] [lindex $column_orient $col] origin {*}$unit
        incr lower
    }
    set x [expr {[lindex $column_x $col] + [lindex $upper_shift $col]}]
    foreach row $rows {
        if {$row == 0} {
            place XC_UPPER$upper cap_mim_m3_2 $x -1.345 90 origin {*}$unit
        } else {
            place XC_UPPER$upper cap_mim_m3_2 $x [expr {$pitch_y + 1.345 + [lindex $upper_lift $col]}] 270 origin {*}$unit
        }
        incr upper
    }
}

# mim vss
set array_left -14.6
rect m3 $array_left -3.75 31.14 [expr {$pitch_y + 3.75}]
foreach x {4.22 22.44} {
    rect m4 [expr {$x - 0.24}] 3.6 [expr {$x + 0.24}] [expr {$pitch_y - 3.6}]
}
rect m4 -11.6 -2.8 -8.0 1.8
at -11.4 -2.6 -8.2 -0.6
paint via3
at -11.4 -0.2 -8.2 1.6
sky130::via4_draw
rect m5 -13.0 -3.47 20.77 [expr {$pitch_y + 3.47}]
rect m5 20.77 [expr {$pitch_y - 1.0}] 24.5 [expr {$pitch_y + 3.47}]

# mim plate
foreach col {1 2 3} {
    set x [expr {[lindex $column_x $col] + [lindex $upper_shift $col]}]
    rect m4 [expr {$x - 3.95}] 3.8 [expr {$x + 3.95}] 4.2
}
rect m4 2.9 -6.64 5.5 -5.3
rect m4 13.2 -6.64 13.5 [expr {$pitch_y + 6.64}]
rect m5 13.2 -6.75 13.5 -5.15
rect m5 13.2 [expr {$pitch_y + 5.15}] 13.5 [expr {$pitch_y + 6.75}]
rect m4 -5.05 3.8 -4.75 [expr {$pitch_y + 6.64}]
rect m5 -5.05 [expr {$pitch_y + 5.15}] -4.75 [expr {$pitch_y + 6.75}]
rect m4 24.035 [expr {$pitch_y + 3.0}] 25.6 [expr {$pitch_y + 6.64}]
rect m4 21.1 [expr {$pitch_y + 5.2}] 25.6 [expr {$pitch_y + 6.64}]

# channels beside the array
set cell_bottom -6.75
set pitch 0.56
# m_n sits 2.3 um below the membrane's centre, so the rows beside the array end level with its top
set body_y -2.3
# the track below vmem stays free as far as m_n
channel C0 [mn -2.45] -$pitch {{vmem vclamp} plate vss discharge}
channel C1 [mn 3.79] $pitch {{vclamp fire_bar fast} hold {slow flush} fire vddv store
    {pass_pulldown hold_pulldown discharge} clear vss vdd}
set base_bank_n [mn [expr {3.79 + 9 * $pitch + 0.5}]]
channel C2 [expr {$base_bank_n + 2.21}] $pitch {{fire slow} {store fast} range fire_bar}
set base_bank_p [expr {$base_bank_n + 2.21 + 3 * $pitch + 0.45}]
channel C3 [expr {$base_bank_p + 2.76}] $pitch {{fire_bar fast flush_pullup} {pass_pullup slow flush}
    vddv {hold_pullup vdd} store}
set left_edge [expr {$array_left - 0.3}]
set x_vdd 33.7

# cell body row
row [mn -1.725] 36.5
# m_c's metal1 covers a fifth of its width, which takes about 0.2 fF of coupling off vmem
device XMC nfet_01v8_lvt {w 4 l 0.15 viasrc 20 viadrn 20}
# the reset stands apart from m_c, so its gate stub and the row beyond it clear the stubs of the bank row
skip 0.75
device XMX nfet_01v8 {w 0.42 l 0.5}
device XMHM nfet_01v8 {w 0.42 l 0.15}
device XMN nfet_01v8_lvt {w 1.875 l 0.15 nf 4}
device XM_SWITCH_N nfet_01v8_lvt {w 4 l 0.25 nf 2}
skip 1.3
device XM_SWITCH_P pfet_01v8_lvt {w 4 l 0.35 nf 4}
skip 1.3
device XMF nfet_01v8 {w 0.42 l 0.15}
device XMR nfet_01v8_lvt {w 0.42 l 0.63}
device XM_PARK nfet_01v8 {w 0.42 l 0.15}
device XMT nfet_01v8 {w 3 l 0.4}
device XMHO nfet_01v8 {w 0.42 l 0.15}
device XM_RESET nfet_01v8 {w 1 l 0.5}
device XM_FLUSH nfet_01v8 {w 2 l 0.15}
device XMHC nfet_01v8 {w 0.42 l 0.15}
device XMCD nfet_01v8 {w 2 l 1}

# leak device
# ml stands turned a quarter in the gap between the array and the rows, its drain at the foot of
# the vmem port and its gate bar on the far side from the vmem strap
set leak_x 32.14
set leak_y 4.0
place XML nfet_01v8 $leak_x $leak_y 270 origin w 0.42 l 16 nf 1 topc 1 botc 0

# bank latch rows
set bank_x 44.89
row $base_bank_n $bank_x
# the gates of the two rows line up, so that no gate stub crosses another
foreach {name params} {
    XM_FIRE_N {w 0.42 l 0.15} XM_PASS_N1 {w 0.42 l 0.15} XM_PASS_N2 {w 0.42 l 0.15}
    XM_HOLD_N2 {w 0.42 l 0.15} XM_HOLD_N1 {w 0.42 l 0.15} XM_SLOW_N {w 0.5 l 0.15}
    XM_FAST_N {w 0.5 l 0.15} XM_FLUSH_NA {w 0.42 l 0.15} XM_FLUSH_NB {w 0.42 l 0.15}
} {
    device $name nfet_01v8 $params
    # m_hold_p2 is taller than its neighbours and stands apart from both
    if {$name in {XM_PASS_N1 XM_PASS_N2}} {skip 0.45}
}
row $base_bank_p $bank_x 180
foreach {name params} {
    XM_FIRE_P {w 0.42 l 0.15} XM_PASS_P2 {w 0.42 l 0.15} XM_HOLD_P2 {w 1.26 l 0.15}
    XM_PASS_P1 {w 0.42 l 0.15} XM_HOLD_P1 {w 0.42 l 0.15} XM_SLOW_P {w 1 l 0.15}
    XM_FAST_P {w 1 l 0.15} XM_FLUSH_PA {w 0.84 l 0.15} XM_FLUSH_PB {w 0.84 l 0.15}
} {
    device $name pfet_01v8 $params
}

# cell body wiring
wire XMC C0 C1 {discharge vmem} vclamp
wire XMX C0 C1 {vss vmem} fire
wire XMHM C0 C1 {vmem vss} hold
tie XM_SWITCH_N vss C0
rings XMC XM_SWITCH_N
wire XMF C0 C1 {discharge vss} fire
wire XMR C0 C1 {vss vclamp} clear
wire XM_PARK C0 C1 {plate vss} hold
land C0 vclamp [column XMT 0] [lindex $origin(XMT) 1]
gate XMT C1 vddv
land C0 vss [column XMHO 1] [lindex $origin(XMHO) 1]
gate XMHO C1 hold
wire XM_RESET C0 C1 {vss plate} fast
wire XM_FLUSH C0 C1 {plate vss} flush
wire XMHC C0 C1 {vss vclamp} hold
wire XMCD C0 C1 {vss vss} discharge
trunk discharge [between XMHC XMCD] {C0 C1}
tie XMF vss C0
rings XMF XMCD

# bank latch wiring
wire XM_FIRE_N C1 C2 {vss fire_bar} fire
wire XM_PASS_N1 C1 C2 {vss pass_pulldown} range
wire XM_PASS_N2 C1 C2 {pass_pulldown store} fire_bar
wire XM_HOLD_N2 C1 C2 {store hold_pulldown} fire
wire XM_HOLD_N1 C1 C2 {hold_pulldown vss} slow
wire XM_SLOW_N C1 C2 {vss slow} store
wire XM_FAST_N C1 C2 {vss fast} slow
wire XM_FLUSH_NA C1 C2 {vss flush} fast
wire XM_FLUSH_NB C1 C2 {flush vss} fire_bar
tie XM_FIRE_N vss C1
rings XM_FIRE_N XM_FLUSH_NB
wire XM_FIRE_P C3 C2 {vddv fire_bar} fire
wire XM_PASS_P1 C3 C2 {vddv pass_pullup} fire
wire XM_HOLD_P2 C3 C2 {hold_pullup store} fire_bar
wire XM_PASS_P2 C3 C2 {store pass_pullup} range
wire XM_HOLD_P1 C3 C2 {hold_pullup vddv} slow
wire XM_SLOW_P C3 C2 {vddv slow} store
wire XM_FAST_P C3 C2 {vddv fast} slow
wire XM_FLUSH_PA C3 C2 {vddv flush_pullup} fast
wire XM_FLUSH_PB C3 C2 {flush_pullup flush} fire_bar
tie XM_FIRE_P vdd C3
rings XM_FIRE_P XM_FLUSH_PB

# bank links across the rows
# fire's trunk keeps 0.3 um of met3 spacing from the pmos switch's well strap
trunk fire [expr {max([between XM_PASS_N2 XM_HOLD_N2], [lindex $origin(XM_SWITCH_P) 0] - 1.77 + 0.63)}] {C1 C2}
trunk fire_bar [between XM_FIRE_N XM_PASS_N1] {C1 C2 C3}
trunk store [between XM_HOLD_N2 XM_HOLD_N1] {C1 C2 C3}
trunk slow [between XM_HOLD_N1 XM_SLOW_N] {C1 C2 C3}
trunk fast [between XM_SLOW_N XM_FAST_N] {C1 C2 C3}
trunk flush [between XM_FAST_N XM_FLUSH_NA] {C1 C3}
trunk vss [between XMT XMHO] {C0 C1}
trunk vclamp [expr {[lindex $origin(XMN) 0] - 0.7}] {C0 C1}

# m_n: fingers joined on met2, gate looped round on met1
lassign $origin(XMN) x y
foreach dx {-0.96 0 0.96} {via1 [expr {$x + $dx}] [mn -0.5]}
foreach dx {-0.48 0.48} {via1 [expr {$x + $dx}] [mn 0.5]}
rect m1 [expr {$x - 1.5}] [mn 1.10] [expr {$x + 0.865}] [mn 1.33]
rect m1 [expr {$x - 1.5}] [mn -1.33] [expr {$x + 0.385}] [mn -1.10]
rect m1 [expr {$x - 1.5}] [mn -1.33] [expr {$x - 1.26}] [mn 1.88]
via1 [expr {$x - 1.38}] [mn 1.7]
land C0 vmem [expr {$x - 1.38}] [mn -1.2]

# bank switch: nmos gate looped round on met1, pmos gate fingers joined by a bar
lassign $origin(XM_SWITCH_N) x y
via1 $x [mn 1.7]
foreach dx {-0.54 0.54} {via1 [expr {$x + $dx}] [mn 0]}
rect m1 [expr {$x + 0.125}] [mn 3.22] [expr {$x + 1.04}] [mn 3.45]
rect m1 [expr {$x - 0.415}] [mn -1.33] [expr {$x + 1.04}] [mn -1.10]
rect m1 [expr {$x + 0.81}] [mn -1.33] [expr {$x + 1.04}] [mn 3.45]
land C1 slow [expr {$x + 0.925}] [mn 3.3]
lassign $origin(XM_SWITCH_P) x y
foreach dx {-0.64 0.64} {via1 [expr {$x + $dx}] [mn 1.7]}
foreach dx {-1.28 0 1.28} {via1 [expr {$x + $dx}] [mn 0]}
gate XM_SWITCH_P C1 fast

# pmos switch's well to vdd on met3
lassign $origin(XM_SWITCH_P) x y
set x [expr {$x - 1.77}]
mcon $x $y
via1 $x $y
via2 $x $y
reach C1 vdd $x
via2 $x $track(C1,vdd)
strap m3 0.33 $x $y $x $track(C1,vdd)

# lanes over the cell body row
set x_mn [lindex $origin(XMN) 0]
set x_vout [expr {$x_mn + 1.3}]
set x_bank [expr {([lindex $origin(XM_SWITCH_N) 0] + [lindex $fixed(XM_SWITCH_N) 2] + [lindex $origin(XM_SWITCH_P) 0] + [lindex $fixed(XM_SWITCH_P) 0]) / 2.0}]
set x_reset [expr {([lindex $origin(XM_SWITCH_P) 0] + [lindex $fixed(XM_SWITCH_P) 2] + [lindex $origin(XMF) 0] + [lindex $fixed(XMF) 0]) / 2.0}]
set x_xmt_vout [column XMT 1]
strap m2 0.26 [expr {$x_mn - 1.14}] [mn -0.5] [expr {$x_vout + 0.19}] [mn -0.5]
strap m2 0.26 [expr {$x_mn - 0.66}] [mn 0.5] [expr {$x_mn + 0.66}] [mn 0.5]
strap m2 0.26 [expr {[lindex $origin(XM_SWITCH_N) 0] - 0.72}] [mn 0] [expr {$x_reset + 0.19}] [mn 0]
strap m2 0.26 [expr {$x_mn - 1.51}] [mn 1.7] [expr {[lindex $origin(XM_SWITCH_P) 0] + 0.82}] [mn 1.7]

# vmem: membrane plate down to the cell body and out to the port
set y $track(C0,vmem)
rect m4 30.6 [expr {$y - 0.3}] 32.83 [expr {$y + 0.3}]
rect m4 30.6 [expr {$y - 0.3}] 31.0 -3.0
via3 32.66 $y
via2 32.66 $y
reach C0 vmem 32.66
strap m3 0.33 32.66 $cell_bottom 32.66 $y

# vout up to the schmitt trigger, and to XMT on met4 above the bank switch and the plate strap
via2 $x_vout [mn -0.5]
foreach x [list $x_vout $x_xmt_vout] {via3 $x [mn -0.5]}
via1 $x_xmt_vout [mn -0.5]
via2 $x_xmt_vout [mn -0.5]
rect m3 [expr {$x_xmt_vout - 0.21}] [mn -0.8] [expr {$x_xmt_vout + 0.21}] [mn -0.2]
strap m4 0.33 $x_vout [mn -0.5] $x_xmt_vout [mn -0.5]
set y [expr {[lindex $origin(XMHO) 1] - 0.2}]
foreach x [list $x_xmt_vout [column XMHO 0]] {via1 $x $y}
rect m1 [expr {$x_xmt_vout - 0.13}] $y [expr {$x_xmt_vout + 0.13}] [mn -0.5]
rect m2 [expr {$x_xmt_vout - 0.18}] $y [expr {$x_xmt_vout + 0.18}] [mn -0.5]
strap m2 0.26 $x_xmt_vout $y [column XMHO 0] $y

# vddv from m_n's drains to the rows beside the array and out at the top edge
via2 $x_mn [mn 0.5]
trunk vddv $x_mn {C1 C3} [list [mn 0.5]]

# plate from the bank switch to the stacked bank and the reset devices
via2 $x_bank [mn 0]
strap m3 0.33 $x_bank [mn 0] $x_bank 5.0
via3 $x_bank 5.0
rect m4 30.5 4.8 [expr {$x_bank + 0.2}] 5.2
via2 $x_reset [mn 0]
reach C0 plate $x_reset
via2 $x_reset $track(C0,plate)
strap m3 0.33 $x_reset $track(C0,plate) $x_reset [mn 0]

# leak device wiring
# the source joins the guard ring, which meets vss on its left side
set x_leak_drain [expr {$leak_x + 0.155}]
set x_leak_gate [expr {$leak_x - 0.33}]
set y_leak_ring [expr {$leak_y + 8.715}]
land C0 vmem $x_leak_drain [expr {$leak_y - 8.145}]
rect m1 [expr {$x_leak_drain - 0.115}] [expr {$leak_y + 8.03}] [expr {$x_leak_drain + 0.115}] $y_leak_ring
mcon $x_leak_drain $y_leak_ring
mcon [expr {$leak_x - 0.84}] $track(C1,vss)
via1 31.35 $track(C1,vss)
# vleak leaves on the gate bar's metal1, since met3 here would come within 1.34 um of the membrane's capm
rect m1 [expr {$x_leak_gate - 0.115}] $cell_bottom [expr {$x_leak_gate + 0.115}] [expr {$leak_y - 7.9}]

# vss into the mim bottom plates
reach C1 vss 31.35
via2 31.35 $track(C1,vss)
rect m3 31.0 [expr {$track(C1,vss) - 0.25}] 31.6 [expr {$track(C1,vss) + 0.25}]

# pulse path
# the schmitt trigger, the pulse latch, the delay line and the isolation gate stand in two row pairs
# under the mim array, whose bottom plates shield them as vss on met3. row a runs from the fire
# buffer on the left to the trigger on the right, beside the cell body; row b runs back from the
# isolation gate by the spike port through the delay stages to clear. the section meets the rest of
# the core only at the trunks of vout, hold, fire, clear, vdd and vddv beside the array and at the
# spike port, so it can be replaced as a whole.
set pulse_x -9.0
set pulse_bx -8.5
# the rows stand high enough that vddv and vdd leave the array above the cell body's vss track
channel PA0 -5.95 $pitch {vss {fire pulse_bar pulse set_bar held trip upper unpowered} {set lower vddv wake_pulse}}
set base_pulse_an [expr {$track(PA0,lower) + 0.75}]
channel PA1 [expr {$base_pulse_an + 2.85}] $pitch {{pulse_bar held vout} {pulse set unpowered} {expired set_bar trip vddv} hold fire late_bar}
set base_pulse_ap [expr {$track(PA1,fire) + 0.75}]
channel PAB [expr {$base_pulse_ap + 3.0}] $pitch {{expired unpowered} {fire pulse set_bar held set vss trip}
    {pulse_bar between across gated upper} vddv vdd {hold_bar block spike idle late clear}
    {shielded series source_a source_b source_c} late_bar}
set base_pulse_bp [expr {$track(PAB,late_bar) + 0.75}]
channel PB1 [expr {$base_pulse_bp + 2.85}] $pitch {{vss fire} {hold_bar block idle late late_bar unpowered} vdd hold}
set base_pulse_bn [expr {$track(PB1,hold) + 0.75}]
channel PB0 [expr {$base_pulse_bn + 3.0}] $pitch {vss {hold_bar block idle late late_bar expired clear}
    {spike sink_a sink_b sink_c}}

# columns of a row pair, each with one nmos and one pmos; the joints between columns stay free
# for the links across the rows
proc columns {pair x nbase norient pbase porient list} {
    set heights {n 0 p 0}
    set ::joints($pair) [list $x]
    foreach {ndevice pdevice} $list {
        set ends {}
        foreach side {n p} entry [list $ndevice $pdevice] base [list $nbase $pbase] orient [list $norient $porient] {
            row $base $x $orient
            set ::row_height [dict get $heights $side]
            foreach {name type params} $entry {device $name $type $params}
            dict set heights $side $::row_height
            lappend ends $::row_x
        }
        set x [tcl::mathfunc::max {*}$ends]
        lappend ::joints($pair) $x
    }
}

# one n-well along a pmos row, so that columns standing apart keep a single well
proc well {first last} {
    set y [expr {[lindex $::origin($first) 1] + [lindex $::fixed($first) 1]}]
    set x1 [expr {[lindex $::origin($first) 0] + [lindex $::fixed($first) 0]}]
    set x2 [expr {[lindex $::origin($last) 0] + [lindex $::fixed($last) 2]}]
    set height 0
    foreach name [array names ::fixed] {
        lassign $::origin($name) x
        lassign $::fixed($name) left bottom right top
        if {$x >= $x1 && $x <= $x2 && abs([lindex $::origin($name) 1] + $bottom - $y) < 0.01} {
            set height [expr {max($height, $top - $bottom)}]
        }
    }
    # the generator's well stands 0.265 um outside the fixed box; the strip goes a little further, so it has no steps
    rect nwell $x1 [expr {$y - 0.27}] $x2 [expr {$y + $height + 0.27}]
}

proc joint {pair index} {
    return [lindex $::joints($pair) $index]
}

# the kit's generator alternates the gate contacts of a multi-finger device between top and bottom,
# so the wide devices of the rows are drawn as two single-finger devices in parallel
set n {w 0.42 l 0.15}
set wide_n {w 0.84 l 0.15}
set long_n {w 1 l 0.5}
set p {w 0.42 l 0.15}
set wide_p {w 0.84 l 0.15}
set long {w 0.42 l 2}
columns A $pulse_x $base_pulse_an 0 $base_pulse_ap 180 [list \
    [list XMN19 nfet_01v8 $wide_n] [list XMP19 pfet_01v8 $wide_p] \
    {} [list XMP19_2 pfet_01v8 $wide_p] \
    [list XMN18 nfet_01v8 $n] [list XMP18 pfet_01v8 $wide_p] \
    [list XMN9 nfet_01v8 $wide_n] [list XMP9 pfet_01v8 $wide_p] \
    [list XMN10 nfet_01v8 $n] [list XMP10 pfet_01v8 $wide_p] \
    [list XMN25 nfet_01v8 $n] [list XMP22 pfet_01v8 {w 0.42 l 0.5}] \
    {} [list XMP25 pfet_01v8 $p] \
    [list XMN11 nfet_01v8 $n] [list XMP11 pfet_01v8 $wide_p] \
    [list XMN12 nfet_01v8 $n] [list XMP12 pfet_01v8 $wide_p] \
    [list XMN4 nfet_01v8 $n] [list XMP4 pfet_01v8 $wide_p] \
    [list XMN7 nfet_01v8 $n] [list XMP7 pfet_01v8 $wide_p] \
    [list XMN23 nfet_01v8 $n] [list XMP3 pfet_01v8 {w 0.42 l 1}] \
    [list XMN2 nfet_01v8_lvt $long_n] [list XMP2 pfet_01v8 $long] \
    [list XMN2_2 nfet_01v8_lvt $long_n] [list XMP1 pfet_01v8 $long] \
    [list XMN1 nfet_01v8_lvt $long_n] {} \
    [list XMN1_2 nfet_01v8_lvt $long_n] [list XMP20 pfet_01v8 $p] \
    [list XMN20 nfet_01v8 $n] {} \
]
columns B $pulse_bx $base_pulse_bn 180 $base_pulse_bp 0 [list \
    [list XMN42 nfet_01v8 $n] [list XMP42 pfet_01v8 $p] \
    [list XMN43 nfet_01v8 $n] [list XMP43 pfet_01v8 $p] \
    [list XMN44 nfet_01v8 $n] [list XMP44 pfet_01v8 $p] \
    [list XMN6 nfet_01v8 $n] [list XMP5 pfet_01v8 $wide_p] \
    {} [list XMP5_2 pfet_01v8 $wide_p] \
    [list XMN5 nfet_01v8 $wide_n] [list XMP6 pfet_01v8 $wide_p] \
    {} [list XMP6_2 pfet_01v8 $wide_p] \
    [list XMN17 nfet_01v8 $n] [list XMP17 pfet_01v8 $wide_p] \
    [list XMN13 nfet_01v8 $n] [list XMP13 pfet_01v8 $p] \
    [list XMN26 nfet_01v8 $long] [list XMP26 pfet_01v8 $long] \
    [list XMN14 nfet_01v8 $n] [list XMP14 pfet_01v8 $p] \
    [list XMN27 nfet_01v8 $long] [list XMP27 pfet_01v8 $long] \
    [list XMNca nfet_01v8 $n] [list XMPca pfet_01v8 $p] \
    [list XMNcb nfet_01v8 {w 0.42 l 3.3}] [list XMPcb pfet_01v8 {w 0.42 l 3.3}] \
    [list XMN15 nfet_01v8 $n] [list XMP15 pfet_01v8 $wide_p] \
]

# wake reset at the left end of row a, and its gate capacitor at the left end of row b
# the columns end 0.45 um short of row a, since their guard rings are shorter than the fire buffer's
set wake_x -14.46
columns W $wake_x $base_pulse_an 0 $base_pulse_ap 180 [list \
    [list XMN45 nfet_01v8 {w 0.42 l 2}] [list XMP45 pfet_01v8 $p] \
    [list XMN46 nfet_01v8 $n] {} \
]
columns V $wake_x $base_pulse_bn 180 $base_pulse_bp 0 [list [list XMCU nfet_01v8 {w 1 l 3}] {}]

# row a: fire buffer, latch, held gate, set gate, trigger
wire XMN19 PA0 PA1 {fire vss} pulse_bar
wire XMN18 PA0 PA1 {pulse_bar vss} pulse
wire XMN9 PA0 PA1 {pulse vss} held
wire XMN10 PA0 PA1 {pulse set} expired
wire XMN25 PA0 PA1 {vss set_bar} set
wire XMN11 PA0 PA1 {vss held} fire
wire XMN12 PA0 PA1 {held vss} set
wire XMN4 PA0 PA1 {vss set} trip
wire XMN7 PA0 PA1 {set vss} hold
wire XMN23 PA0 PA1 {lower trip} set
wire XMN2 PA0 PA1 {lower trip} vout
wire XMN2_2 PA0 PA1 {trip lower} vout
wire XMN1 PA0 PA1 {lower vss} vout
wire XMN1_2 PA0 PA1 {vss lower} vout
wire XMN20 PA0 PA1 {upper vddv} hold
tie XMN10 vss PA0
rings XMN45 XMN20
wire XMP19 PAB PA1 {fire vddv} pulse_bar
wire XMP19_2 PAB PA1 {vddv fire} pulse_bar
wire XMP18 PAB PA1 {pulse_bar vddv} pulse
wire XMP9 PAB PA1 {pulse between} held
wire XMP10 PAB PA1 {between vddv} expired
wire XMP22 PAB PA1 {vddv between} set_bar
wire XMP25 PAB PA1 {set_bar vddv} set
wire XMP11 PAB PA1 {across held} fire
wire XMP12 PAB PA1 {across vddv} set
wire XMP4 PAB PA1 {gated set} trip
wire XMP7 PAB PA1 {gated vddv} hold
wire XMP3 PAB PA1 {vss upper} trip
wire XMP2 PAB PA1 {upper trip} vout XMN2
wire XMP1 PAB PA1 {upper vddv} vout XMN2_2
wire XMP20 PAB PA1 {trip vddv} late_bar
tie XMP11 vdd PAB
rings XMP45 XMP20
well XMP45 XMP20

# row a links
link fire [joint A 0] {PA0 PA1 PAB}
link pulse_bar [joint A 2] {PA0 PA1 PAB}
link pulse [joint A 3] {PA0 PA1 PAB}
link expired [joint A 5] {PA1 PAB}
link set_bar [joint A 6] {PA0 PA1 PAB}
link held [joint A 8] {PA0 PA1 PAB}
link set [joint A 10] {PA0 PA1 PAB}
link trip [joint A 13] {PA0 PA1 PAB}
link late_bar [expr {[joint A 16] + 0.45}] {PA1 PAB}
link upper [joint A 16] {PA0 PAB} PA1
link vddv [expr {[joint A 17] + 0.3}] {PA0 PAB} PA1

# row b: isolation gate, idle inverter, delay stages, clear
wire XMN42 PB0 PB1 {vss hold_bar} hold
wire XMN43 PB0 PB1 {vss block} hold_bar
wire XMN44 PB0 PB1 {block vss} fire
wire XMN6 PB0 PB1 {vss spike} block
wire XMN5 PB0 PB1 {spike vss} idle
wire XMN17 PB0 PB1 {vss idle} fire
wire XMN13 PB0 PB1 {vss sink_a} idle
wire XMN26 PB0 PB1 {sink_a late} vdd
wire XMN14 PB0 PB1 {vss sink_b} late
wire XMN27 PB0 PB1 {sink_b late_bar} vdd
wire XMNca PB0 PB1 {vss sink_c} late_bar
wire XMNcb PB0 PB1 {sink_c expired} vdd
wire XMN15 PB0 PB1 {vss clear} late_bar
tie XMN6 vss PB0
rings XMN42 XMN15
wire XMP42 PAB PB1 {vdd hold_bar} hold
wire XMP43 PAB PB1 {shielded vdd} hold_bar
wire XMP44 PAB PB1 {block shielded} fire
wire XMP5 PAB PB1 {series vdd} block
wire XMP5_2 PAB PB1 {vdd series} block
wire XMP6 PAB PB1 {series spike} idle
wire XMP6_2 PAB PB1 {spike series} idle
wire XMP17 PAB PB1 {vddv idle} fire
wire XMP13 PAB PB1 {vddv source_a} idle
wire XMP26 PAB PB1 {source_a late} vss
wire XMP14 PAB PB1 {vddv source_b} late
wire XMP27 PAB PB1 {source_b late_bar} vss
wire XMPca PAB PB1 {vddv source_c} late_bar
wire XMPcb PAB PB1 {source_c expired} vss
wire XMP15 PAB PB1 {vddv clear} late_bar
tie XMP5 vdd PAB
rings XMP42 XMP15
well XMP42 XMP15

# row b links
link fire [joint B 0] {PAB PB1}
link hold_bar [joint B 1] {PB0 PB1 PAB}
link block [joint B 2] {PB0 PB1 PAB}
link spike [joint B 6] {PB0 PAB} PB1
link idle [joint B 8] {PB0 PB1 PAB}
link vdd [joint B 7] {PB1 PAB}
link late [joint B 10] {PB0 PB1 PAB}
link late_bar [joint B 12] {PB0 PB1 PAB}
link vss [joint B 13] {PB0 PB1}
link expired [joint B 14] {PB0 PAB} PB1
link clear [joint B 15] {PB0 PAB} PB1

# wake reset wiring
# pulse comes to the reset on a track of its own, since fire and pulse_bar stand between on its own track
wire XMN45 PA0 PA1 {vss unpowered} vddv
wire XMN46 PA0 PA1 {wake_pulse vss} unpowered
wire XMP45 PAB PA1 {vdd unpowered} vddv
wire XMCU PB0 PB1 {vss vss} unpowered
tie XMCU vss PB0
link vddv [joint W 0] {PA1 PAB}
link unpowered [joint W 1] {PA0 PA1 PAB PB1}
reach PA0 wake_pulse [joint A 3]
via1 [joint A 3] $track(PA0,wake_pulse)

# pulse vss into the mim bottom plates
reach PA0 vss -7.1
via2 -7.1 $track(PA0,vss)
# the via into the plates stands between the capm of two columns
set x [expr {([lindex $column_x 2] + [lindex $column_x 3]) / 2.0}]
reach PAB vss $x
via2 $x $track(PAB,vss)
reach PB1 vss $x
via2 $x $track(PB1,vss)
# the m3 shield goes on under the top row, whose upper units' met4 is the bank's plate
rect m3 $array_left [expr {$pitch_y + 3.75}] 31.14 [expr {$track(PB0,spike) + 0.3}]

# spike out to the left edge
reach PB0 spike [expr {$left_edge + 0.18}]

# trunks beside the array
# hold keeps its trunk and tracks away from vddv's and fire's, which kicked it above vdd through their coupling
trunk vddv 33.0 {PAB C1}
trunk fire 35.1 {PA1 C1}
trunk clear 35.8 {PB0 C1}
trunk hold 36.5 {PA1 PB1 C1}
reach PAB vdd $x_vdd
via2 $x_vdd $track(PAB,vdd)

# vout from m_n's source round the bank switch to the trigger
set y_vout [expr {$track(PAB,shielded) + 0.6}]
trunk vout 34.4 {PA1} [list $y_vout]
via2 34.4 $y_vout
strap m2 0.26 34.22 $y_vout [expr {$x_vout + 0.18}] $y_vout
via2 $x_vout $y_vout
strap m3 0.33 $x_vout [mn -0.5] $x_vout $y_vout

# supplies
# vdd and vddv leave at the top edge, and vdd reaches the pmos switch's well through the rows; vss goes
# down to the bottom edge
set cell_top [expr {max($track(C3,store) + 0.18, $track(PB0,spike) + 0.3)}]
reach C3 vdd $x_vdd
via2 $x_vdd $track(C3,vdd)
strap m3 0.33 $x_vdd $track(PAB,vdd) $x_vdd $cell_top
strap m3 0.33 $x_mn $track(C3,vddv) $x_mn $cell_top
trunk vdd 40.0 {C1 C3}
rect m3 -7.6 $cell_bottom -6.6 -3.7

# inputs down to the bottom edge
foreach {net channel x} {range C2 63.6 hold C1 64.3 fire C1 65.7} {
    reach $channel $net $x
    via2 $x $track($channel,$net)
    strap m3 0.33 $x $cell_bottom $x $track($channel,$net)
}

# tracks
tracks
pads
check

# names of the switched nets on their tracks, as the extraction of the core calls them
proc name {text channel net} {
    set x [tcl::mathfunc::min {*}$::reach($channel,$net)]
    set y $::track($channel,$net)
    at $x $y $x $y
    label $text c m2
}
foreach {text channel net} {
    vout PA1 vout clear PB0 clear xcellbody_vclamp C1 vclamp xbank_fire_bar C2 fire_bar
    xschmitt_trip PA1 trip xschmitt_set PA1 set xschmitt_set_bar PA1 set_bar xschmitt_held PA1 held
    xschmitt_pulse PA1 pulse xschmitt_pulse_bar PA1 pulse_bar xschmitt_idle PB1 idle
    xschmitt_late PB1 late xschmitt_late_bar PB1 late_bar xschmitt_expired PAB expired
} {
    name $text $channel $net
}

# ports in the schematic's order
set edge [expr {$cell_bottom + 0.3}]
set top [expr {$cell_top - 0.3}]
pin vdd 1 m3 [expr {$x_vdd - 0.165}] $top [expr {$x_vdd + 0.165}] $cell_top
pin vddv 2 m3 [expr {$x_mn - 0.165}] $top [expr {$x_mn + 0.165}] $cell_top
pin vss 3 m3 -7.6 $cell_bottom -6.6 $edge
pin vmem 4 m3 32.495 $cell_bottom 32.825 $edge
pin vleak 5 m1 [expr {$x_leak_gate - 0.115}] $cell_bottom [expr {$x_leak_gate + 0.115}] $edge
foreach {net index x} {range 6 63.6 hold 7 64.3 fire 8 65.7} {
    pin $net $index m3 [expr {$x - 0.165}] $cell_bottom [expr {$x + 0.165}] $edge
}
pin spike 9 m2 $left_edge [expr {$track(PB0,spike) - 0.13}] [expr {$left_edge + 0.3}] [expr {$track(PB0,spike) + 0.13}]

gds write build/layout/core.gds
quit -noprompt
