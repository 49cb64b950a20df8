#!/usr/bin/env tclsh
# flow.tcl: the controller through the stock ORFS flow into build/flow, and its routed figures
# --read REPORTS LOGS only reads the reports and logs in those folders.

# CORNERS of config.mk
set corners {slow fast}

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "no [file tail $path] in [file dirname $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ORFS report sections: a rule of '=', the title, a rule of '-', the body
proc sections {text} {
    set lines [split $text \n]
    set found [dict create]
    set title ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^=+$} $line] && [regexp {^-+$} [lindex $lines [expr {$i + 2}]]]} {
            set title [string trim [lindex $lines [expr {$i + 1}]]]
            if {[dict exists $found $title]} {
                fail "the report has two sections '$title'"
            }
            dict set found $title ""
            incr i 2
        } elseif {$title ne ""} {
            dict append found $title "$line\n"
        }
    }
    return $found
}

proc section {found title} {
    if {![dict exists $found $title]} {
        fail "6_finish.rpt has no section '$title'"
    }
    return [dict get $found $title]
}

# Every path of a report_checks section, as {corner slack text}. A path
# must name its corner and end in one slack line; anything else is garbled.
proc paths {body what} {
    global corners
    set found {}
    set open 0
    foreach line [split $body \n] {
        if {[regexp {^Startpoint: } $line]} {
            if {$open} {
                fail "$what: a path has no slack line"
            }
            set open 1
            set corner ""
        } elseif {[regexp {^Corner:} $line]} {
            if {!$open || ![regexp {^Corner: (\S+)\s*$} $line -> corner]} {
                fail "$what: can't read '[string trim $line]'"
            }
            if {$corner ni $corners} {
                fail "$what: a path at corner '$corner', not one of $corners"
            }
        } elseif {[string match *slack* $line]} {
            if {!$open || ![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> text state]} {
                fail "$what: can't read '[string trim $line]'"
            }
            if {$corner eq ""} {
                fail "$what: a path names no corner"
            }
            # Two decimals hide a slack of under 5 ps: trust the state over the digits.
            if {($state eq "VIOLATED") != ($text < 0)} {
                fail "$what: slack $text marked $state, below the report's resolution"
            }
            lappend found [list $corner [expr {double($text)}] $text]
            set open 0
        }
    }
    if {$open} {
        fail "$what: the last path has no slack line"
    }
    if {[llength $found] == 0} {
        fail "$what: no path"
    }
    return $found
}

proc worst {found} {
    return [lindex [lsort -real -index 1 $found] 0]
}

# The final report after routing, parasitics extracted (6_finish.rpt).
# report_checks gives the worst path of each path group over every corner.
proc timing {report} {
    global corners
    set found [sections [slurp $report]]
    set power [section $found "finish report_power"]
    foreach corner $corners {
        if {![regexp -line "^Corner: $corner\\s*\$" $power]} {
            fail "6_finish.rpt: the flow did not time the $corner corner"
        }
    }
    set setup [worst [paths [section $found "finish report_checks -path_delay max"] setup]]
    set hold [worst [paths [section $found "finish report_checks -path_delay min"] hold]]
    return [list $setup $hold]
}

# The detailed router's violations: its DRC report (empty when clean) must
# list as many as its log's last count.
proc route_violations {drc_report route_log} {
    set listed [regexp -all -line {^\s*violation type:} [slurp $drc_report]]
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$} [slurp $route_log]]
    if {[llength $counts] == 0} {
        fail "[file tail $route_log] gives no count of violations"
    }
    set final [lindex $counts end]
    if {$final != $listed} {
        fail "[file tail $route_log] counts $final violations, [file tail $drc_report] lists $listed"
    }
    return $final
}

proc run_flow {root work} {
    set flow_home /opt/orfs/flow
    if {[info exists ::env(FLOW_HOME)]} {
        set flow_home $::env(FLOW_HOME)
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # A make that calls us must not hand its flags and variables to ORFS.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }

    # a fresh run
    foreach part {logs objects reports results} {
        file delete -force [file join $work $part ihp-sg13g2 ctrl]
    }
    file mkdir $work
    cd $work
    set log [file join $work flow.log]
    set command [list make -f $flow_home/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work finish]
    if {[catch {exec {*}$command >& $log}]} {
        set lines [split [string trimright [slurp $log]] \n]
        puts stderr [join [lrange $lines end-15 end] \n]
        fail "the ORFS flow failed; see $log"
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lindex $argv 0] eq "--read" && [llength $argv] == 3} {
    lassign [lrange $argv 1 2] reports logs
} elseif {[llength $argv] == 0} {
    set work [file join $root build flow]
    run_flow $root $work
    set reports [file join $work reports ihp-sg13g2 ctrl base]
    set logs [file join $work logs ihp-sg13g2 ctrl base]
} else {
    puts stderr "usage: tclsh flow/flow.tcl \[--read REPORTS LOGS\]"
    exit 2
}

lassign [timing [file join $reports 6_finish.rpt]] setup hold
set violations [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
puts stderr "flow.tcl: worst setup path at the [lindex $setup 0] corner, worst hold path at the [lindex $hold 0] corner"
puts "setup_slack_ns = [lindex $setup 2]"
puts "hold_slack_ns = [lindex $hold 2]"
puts "route_violations = $violations"
