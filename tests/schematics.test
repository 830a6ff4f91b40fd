package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root xschem generate.tcl]
set names {}
foreach path [lsort [glob -directory [file join $root xschem blocks] *.tcl]] {
    lappend names [file rootname [file tail $path]]
}

proc generate {args} {
    exec [info nameofexecutable] $::generator {*}$args 2>@1
}

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# one small block, with its description lines given as a list
proc scratch {name lines} {
    set folder [makeDirectory scratch]
    makeFile [join $lines \n] $name.tcl $folder
    return $folder
}

# committed schematics
set folder [makeDirectory schematics]

test generate-all {every block description generates} -body {
    generate -o $folder
    lsort [lmap path [glob -nocomplain -directory $folder *.sch] {file rootname [file tail $path]}]
} -result $names

foreach name $names {
    test committed-$name "xschem/$name.sch is what generate.tcl writes" -body {
        expr {[contents [file join $folder $name.sch]] eq [contents [file join $root xschem $name.sch]]
            ? "identical" : "differs, run make schematics"}
    } -result identical
}

removeDirectory schematics

# generator checks
test missing-block {a block without a description fails} -body {
    generate -o [makeDirectory scratch] nonexistent
} -cleanup {
    removeDirectory scratch
} -returnCodes error -match glob -result {no block description *nonexistent.tcl*}

test unknown-model {a device with an unknown model fails} -body {
    set folder [scratch bad {
        {port inout vss}
        {device nfet_3v3 M1 -w 1 -l 0.5 -d out -g in -s vss -b vss}
    }]
    generate -blocks $folder -o $folder bad
} -cleanup {
    removeDirectory scratch
} -returnCodes error -match glob -result {*bad.tcl:2: unknown device model "nfet_3v3"*}

test missing-terminal {a device without its bulk terminal fails} -body {
    set folder [scratch bad {
        {port inout vss}
        {device nfet_01v8 M1 -w 1 -l 0.5 -d out -g in -s vss}
    }]
    generate -blocks $folder -o $folder bad
} -cleanup {
    removeDirectory scratch
} -returnCodes error -match glob -result {*bad.tcl:2: missing -b*}

test port-order {ports keep the order they are written in} -body {
    set folder [scratch order {
        {port out z}
        {port in a}
        {port inout m}
        {port inout b}
        {device nfet_01v8 M1 -w 1 -l 0.5 -d z -g a -s b -b b}
        {load C1 -value 1f -p z -m b}
    }]
    generate -blocks $folder -o $folder order
    lmap {line net} [regexp -all -inline -line {^C \{i?o?pin\.sym\} .* lab=(\w+)\}$} \
        [contents [file join $folder order.sch]]] {set net}
} -cleanup {
    removeDirectory scratch
} -result {z a m b}

cleanupTests
