#!/usr/bin/env tclsh
# Steering-hold study: tclsh run.tcl OUTDIR CASE key=value ... (one case), or
# tclsh run.tcl OUTDIR --sweep12 [key=value ...] (VIN 2.0, 2.2, 2.4 x four load pairs, six at a time)
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
set out [file normalize [lindex $argv 0]]
file mkdir $out

# plusargs of steer_ctrl.v, the rest are deck parameters
set plusargs {dn_on dn_off dp_on dp_off step code p4 acq}

proc build {} {
    global here out
    if {![file exists $out/steer_ctrl.vvp]} {
        exec iverilog -g2012 -o $out/steer_ctrl.vvp $here/steer_ctrl.v
    }
}

proc deck {name settings} {
    global here out plusargs
    set text [read [set f [open $here/steer_study.spice]]]; close $f
    set args {}
    set tstop 10u
    foreach kv $settings {
        lassign [split $kv =] k v
        if {$k in $plusargs} {
            lappend args "\"+$k=$v\""
            continue
        }
        if {$k eq "tstop"} { set tstop $v }
        set re "(\\.param\[^\\n\]*\[ \])$k=\[^ \\n\]+"
        if {![regsub $re $text "\\1$k=$v" text]} { error "$name: no parameter $k" }
    }
    set text [string map [list @ARGS@ [join $args " "] "{tstop}" $tstop] $text]
    file mkdir $out/$name
    set f [open $out/$name/case.spice w]; puts -nonewline $f $text; close $f
    file copy -force $out/steer_ctrl.vvp $out/$name/
    return $tstop
}

proc cases {settings} {
    set list {}
    foreach vin {2.0 2.2 2.4} {
        foreach {tag il1 il2} {FF 2e-3 2.5e-3 LF 0.5e-3 2.5e-3 FL 2e-3 0.5e-3 LL 0.5e-3 0.5e-3} {
            lappend list [list v${vin}_$tag [concat vin=$vin il1=$il1 il2=$il2 $settings]]
        }
    }
    return $list
}

proc start {name settings} {
    global out here
    deck $name $settings
    set cmd "cd $out/$name && ngspice -b case.spice > case.log 2>&1 && python3 $here/post.py study.dat 4e-6 $name > sum.json && rm -f study.dat"
    return [open "|sh -c [list $cmd] 2>@1" r]
}

build
if {[lindex $argv 1] eq "--sweep12"} {
    set todo [cases [lrange $argv 2 end]]
} else {
    set todo [list [list [lindex $argv 1] [lrange $argv 2 end]]]
}
set running {}
while {[llength $todo] || [llength $running]} {
    while {[llength $running] < 6 && [llength $todo]} {
        set c [lindex $todo 0]; set todo [lrange $todo 1 end]
        lappend running [list [start {*}$c] [lindex $c 0]]
    }
    set keep {}
    foreach r $running {
        lassign $r ch name
        if {[catch {close $ch} err]} {
            puts "$name: failed: $err"
        } else {
            set f [open $out/$name/sum.json]; puts [read -nonewline $f]; close $f
        }
    }
    set running {}
}
