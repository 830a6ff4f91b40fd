set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# pin offsets from the instance origin, as drawn in the kit symbols
set kinds {
    nmos {symbol sky130_fd_pr/MODEL.sym pins {d {20 -30} g {-20 0} s {20 30} b {20 0}}}
    pmos {symbol sky130_fd_pr/MODEL.sym pins {s {20 -30} g {-20 0} d {20 30} b {20 0}}}
    resistor {symbol sky130_fd_pr/MODEL.sym pins {p {0 -30} m {0 30} b {-20 0}}}
    capacitor {symbol sky130_fd_pr/MODEL.sym pins {c0 {0 -30} c1 {0 30}}}
    load {symbol capa.sym pins {p {0 -30} m {0 30}}}
}
set models {
    nfet_01v8 nmos nfet_01v8_lvt nmos
    pfet_01v8 pmos pfet_01v8_lvt pmos pfet_01v8_hvt pmos
    res_high_po resistor res_high_po_0p35 resistor res_high_po_0p69 resistor
    res_high_po_1p41 resistor res_high_po_2p85 resistor res_high_po_5p73 resistor
    cap_mim_m3_1 capacitor cap_mim_m3_2 capacitor
}
set commands {device {nmos pmos} resistor resistor capacitor capacitor}

set pattern(size) {^[0-9]*\.?[0-9]+$}
set pattern(count) {^[1-9][0-9]*$}
set pattern(value) {^[0-9]*\.?[0-9]+(f|p|n|u|m|k|meg)?$}
set pattern(net) {^[A-Za-z_][A-Za-z0-9_]*$}
set pattern(name) {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+(:[0-9]+)?\])?$}

set columns 6
set pitch 360

proc fail {where message} {
    return -code error "$where: $message"
}

proc check {where what kind value} {
    if {![regexp $::pattern($kind) $value]} {
        fail $where "bad $what \"$value\""
    }
}

# each spec entry is an option, the kind of its value, and required, optional or repeated
proc options {where words spec} {
    set rules [dict create]
    set found [dict create]
    foreach {option kind use} $spec {
        dict set rules $option [list $kind $use]
        if {$use eq "repeated"} {
            dict set found $option {}
        }
    }
    if {[llength $words] % 2} {
        fail $where "option [lindex $words end] has no value"
    }
    foreach {option value} $words {
        if {![dict exists $rules $option]} {
            fail $where "unknown option $option"
        }
        lassign [dict get $rules $option] kind use
        if {$kind ne "text"} {
            check $where $option $kind $value
        }
        if {$use eq "repeated"} {
            dict lappend found $option $value
        } elseif {[dict exists $found $option]} {
            fail $where "option $option given twice"
        } else {
            dict set found $option $value
        }
    }
    dict for {option rule} $rules {
        if {[lindex $rule 1] eq "required" && ![dict exists $found $option]} {
            fail $where "missing $option"
        }
    }
    return $found
}

proc value {found option default} {
    if {[dict exists $found $option]} {
        return [dict get $found $option]
    }
    return $default
}

proc read_block {path} {
    if {![file isfile $path]} {
        return -code error "no block description $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set block [dict create ports {} items {} names {}]
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            fail $where "unbalanced braces"
        }
        set words [lassign $line keyword]
        switch -- $keyword {
            port {
                if {[llength $words] != 2} {
                    fail $where "port takes a direction and a name"
                }
                lassign $words direction net
                if {$direction ni {in out inout}} {
                    fail $where "port direction must be in, out or inout"
                }
                check $where port net $net
                if {[dict exists [dict get $block ports] $net]} {
                    fail $where "port $net given twice"
                }
                dict set block ports $net $direction
            }
            note {
                if {[llength $words] != 1} {
                    fail $where "note takes one braced text"
                }
                dict lappend block items [list note [lindex $words 0]]
            }
            row {
                if {[llength $words]} {
                    fail $where "row takes no arguments"
                }
                dict lappend block items [list row]
            }
            load {
                set words [lassign $words name]
                check $where "instance name" name $name
                set found [options $where $words {-value value required -p net required -m net required}]
                dict lappend block items [list load $name load {} $found]
                dict lappend block names $name $where
            }
            device - resistor - capacitor {
                set words [lassign $words model name]
                if {![dict exists $::models $model] ||
                        [dict get $::models $model] ni [dict get $::commands $keyword]} {
                    fail $where "unknown $keyword model \"$model\""
                }
                set kind [dict get $::models $model]
                check $where "instance name" name $name
                switch -- $kind {
                    nmos - pmos {
                        set spec {-w size required -l size required -nf count optional -mult count optional
                            -d net required -g net required -s net required -b net required}
                    }
                    resistor {
                        set spec {-l size required -mult count optional
                            -p net required -m net required -b net required}
                        if {$model eq "res_high_po"} {
                            lappend spec -w size required
                        }
                    }
                    capacitor {
                        set spec {-w size required -l size required -mf count optional
                            -c0 net required -c1 net required}
                    }
                }
                lappend spec -why text repeated
                set found [options $where $words $spec]
                dict lappend block items [list device $name $kind $model $found]
                dict lappend block names $name $where
            }
            default {
                fail $where "unknown keyword \"$keyword\""
            }
        }
    }

    if {![dict size [dict get $block ports]]} {
        return -code error "$path: no ports"
    }
    set seen [dict create]
    foreach {name where} [dict get $block names] {
        if {[dict exists $seen $name]} {
            fail $where "instance $name already used at [dict get $seen $name]"
        }
        dict set seen $name $where
    }
    return $block
}

# xschem reads text and attributes in braces, so escape braces and backslashes
proc escape {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

proc text_line {text x y {size 0.2}} {
    return "T \{[escape $text]\} $x $y 0 0 $size $size \{\}"
}

proc attributes {kind model name found} {
    switch -- $kind {
        nmos - pmos {
            set pairs [list name $name W [dict get $found -w] L [dict get $found -l] \
                nf [value $found -nf 1] mult [value $found -mult 1]]
        }
        resistor {
            set pairs [list name $name]
            if {[dict exists $found -w]} {
                lappend pairs W [dict get $found -w]
            }
            lappend pairs L [dict get $found -l] mult [value $found -mult 1]
        }
        capacitor {
            set pairs [list name $name W [dict get $found -w] L [dict get $found -l] \
                MF [value $found -mf 1]]
        }
        load {
            return "name=$name value=[dict get $found -value] lvs_ignore=open"
        }
    }
    lappend pairs model $model spiceprefix X
    set words {}
    foreach {key value} $pairs {
        lappend words $key=$value
    }
    return [join $words " "]
}

proc instance {kind model name found x y labelsVar} {
    upvar $labelsVar labels
    set symbol [string map [list MODEL $model] [dict get $::kinds $kind symbol]]
    set lines [list "C \{$symbol\} $x $y 0 0 \{[attributes $kind $model $name $found]\}"]
    foreach {pin offset} [dict get $::kinds $kind pins] {
        lassign $offset dx dy
        set flip [expr {$dx > 0}]
        lappend lines "C \{lab_pin.sym\} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip\
            \{name=l[incr labels] lab=[dict get $found -$pin]\}"
    }
    return $lines
}

proc schematic {block source} {
    set lines {
        "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    }
    lappend lines [text_line "generated by xschem/generate.tcl from $source, edit there and regenerate" -400 -400 0.3]
    set labels 0

    # ports in order
    set y 0
    set number 0
    foreach {net direction} [dict get $block ports] {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        lappend lines "C \{$symbol\} -400 $y 0 0 \{name=p[incr number] lab=$net\}"
        incr y 20
    }

    # cells in rows, notes above and reasons below each device
    set rows {}
    set row {}
    set notes {}
    set loads {}
    foreach item [dict get $block items] {
        switch -- [lindex $item 0] {
            note {
                lappend notes [lindex $item 1]
            }
            row {
                if {[llength $notes]} {
                    lappend row [list $notes {}]
                    set notes {}
                }
                if {[llength $row]} {
                    lappend rows $row
                    set row {}
                }
            }
            load {
                lappend loads $item
            }
            device {
                if {[llength $row] == $::columns} {
                    lappend rows $row
                    set row {}
                }
                lappend row [list $notes $item]
                set notes {}
            }
        }
    }
    if {[llength $notes]} {
        lappend row [list $notes {}]
    }
    if {[llength $row]} {
        lappend rows $row
    }

    set top 0
    foreach row $rows {
        set captions 0
        set reasons 0
        foreach cell $row {
            lassign $cell notes item
            set captions [expr {max($captions, [llength $notes])}]
            if {[llength $item]} {
                set reasons [expr {max($reasons, [llength [dict get [lindex $item 4] -why]])}]
            }
        }
        set y [expr {$top + 20 * $captions + 60}]
        set x 0
        foreach cell $row {
            lassign $cell notes item
            set line $top
            foreach note $notes {
                lappend lines [text_line $note [expr {$x - 40}] $line]
                incr line 20
            }
            if {[llength $item]} {
                lassign $item - name kind model found
                lappend lines {*}[instance $kind $model $name $found $x $y labels]
                set line [expr {$y + 50}]
                foreach reason [dict get $found -why] {
                    lappend lines [text_line $reason [expr {$x - 40}] $line]
                    incr line 20
                }
            }
            incr x $::pitch
        }
        set top [expr {$y + 20 * $reasons + 130}]
    }

    # wire loads in one row above the devices
    if {[llength $loads]} {
        lappend lines [text_line "wire loads" -40 -300]
        set x 0
        foreach item $loads {
            lassign $item - name kind model found
            lappend lines {*}[instance $kind $model $name $found $x -220 labels]
            incr x 200
        }
    }
    return [join $lines \n]\n
}

proc source_name {path} {
    set path [file normalize $path]
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc generate {name blocks out} {
    set path [file join $blocks $name.tcl]
    set text [schematic [read_block $path] [source_name $path]]
    set target [file join $out $name.sch]

    # leave an unchanged schematic alone, so make does not netlist it again
    if {[file isfile $target]} {
        set channel [open $target rb]
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return
        }
    }
    set channel [open $target w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc usage {} {
    puts stderr "usage: tclsh xschem/generate.tcl ?-o DIR? ?-blocks DIR? ?NAME ...?"
    exit 2
}

set out $here
set blocks [file join $here blocks]
set names {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -o {
            if {![llength $argv]} usage
            set argv [lassign $argv out]
        }
        -blocks {
            if {![llength $argv]} usage
            set argv [lassign $argv blocks]
        }
        -* usage
        default {
            lappend names $word
        }
    }
}
if {![llength $names]} {
    foreach path [lsort [glob -nocomplain -directory $blocks *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    if {![llength $names]} {
        puts stderr "no block descriptions in $blocks"
        exit 1
    }
}
if {![file isdirectory $out]} {
    puts stderr "no output folder $out"
    exit 1
}

foreach name $names {
    if {[catch {generate $name $blocks $out} message]} {
        puts stderr $message
        exit 1
    }
}
