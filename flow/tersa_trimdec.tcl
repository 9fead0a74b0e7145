# Trim decoder through the stock OpenROAD flow on sky130hd, run from the project root

set root [pwd]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ? $::env(SIGNOFF_DIR) : "build/flow"}]
set folder [file normalize $folder]

proc fail {message} {
    puts stderr "tersa_trimdec.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last value of a count in a flat ORFS metrics file. The router writes its antenna count
# twice, and the second is its check after the repair.
proc count {path key} {
    set values [regexp -all -inline "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)" [slurp $path]]
    set value [lindex $values end]
    if {$values eq "" || ![string is integer -strict $value]} {
        fail "no count $key in $path"
    }
    return $value
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
file mkdir $folder
foreach stale {logs objects reports results} {
    file delete -force [file join $folder $stale]
}

# The stock final report gives the worst slack over both corners only, so the last step of the
# flow adds each corner's own worst setup and hold slack, on the routed parasitics.
set corners [file join $folder corners.tcl]
set channel [open $corners w]
puts $channel {set channel [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        foreach end [find_timing_paths -path_delay $check -scenes $corner] {
            puts $channel "$corner $check [sta::format_time [$end slack] 4]"
        }
    }
}
close $channel}
close $channel

# configuration
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set config [file join $folder config.mk]
set channel [open $config w]
puts $channel "export DESIGN_NAME = tersa_trimdec
export DESIGN_NICKNAME = tersa_trimdec
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/tersa_trimdec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $root/flow/tersa_trimdec.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export POST_FINAL_REPORT_TCL = $corners"
close $channel

# flow
set ::env(TMPDIR) /tmp
set ::env(NUM_CORES) 2
set ::env(WORK_HOME) $folder
set log [file join $folder flow.log]
cd $folder
if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config >& $log} message]} {
    fail "the flow failed, see $log: [lindex [split [string trim $message] \n] end]"
}

# Violations sum the router's last DRC count and its antenna check after repair (5_2_route.json)
# with the max slew, capacitance and fanout violations of the final report (6_report.json).
set logs $folder/logs/sky130hd/tersa_trimdec/base
set violations 0
foreach {file key} {
    5_2_route.json detailedroute__route__drc_errors
    5_2_route.json detailedroute__antenna__violating__nets
    6_report.json finish__timing__drv__max_slew
    6_report.json finish__timing__drv__max_cap
    6_report.json finish__timing__drv__max_fanout
} {
    incr violations [count [file join $logs $file] $key]
}

# worst of setup and hold at each corner
set report $folder/reports/sky130hd/tersa_trimdec/base/6_finish_corners.rpt
set text [slurp $report]
foreach corner {slow fast} {
    foreach check {max min} {
        set slacks [regexp -all -inline -line "^$corner $check (\\S+)\$" $text]
        if {$slacks eq ""} {
            fail "no $check slack of corner $corner in $report"
        }
        foreach {line slack} $slacks {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $slack]} {
                fail "slack '$slack' of corner $corner in $report is no number"
            }
            if {![info exists worst($corner)] || $slack < $worst($corner)} {
                set worst($corner) $slack
            }
        }
    }
}

puts "violations = $violations"
puts "slack_slow_ns = $worst(slow)"
puts "slack_fast_ns = $worst(fast)"
