# ----------------------------------------------------------------------------
# final_checks.tcl   Slack by corner and open nets of the routed design
# ----------------------------------------------------------------------------

# The flow sources this file inside a procedure, so nothing here is global.
proc report_line { report text } {
    set handle [open $report a]
    puts $handle $text
    close $handle
}

set report $::env(REPORTS_DIR)/6_checks.rpt
close [open $report w]

# ----------------------------------------------------------------------------
# Worst slack by corner
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        report_line $report "corner $corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
    }
}

# ----------------------------------------------------------------------------
# Open, driverless and unrouted nets, unconnected inputs
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set open_nets {}
set unrouted_nets {}
set open_inputs {}

foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } {
        continue
    }
    set pins 0
    set drivers 0
    foreach iterm [$net getITerms] {
        incr pins
        if { [$iterm getIoType] in {OUTPUT INOUT} } {
            incr drivers
        }
    }
    foreach bterm [$net getBTerms] {
        incr pins
        if { [$bterm getIoType] in {INPUT INOUT} } {
            incr drivers
        }
    }
    if { $pins < 2 || $drivers == 0 } {
        lappend open_nets [$net getName]
    } elseif { [$net getWire] eq "NULL" } {
        lappend unrouted_nets [$net getName]
    }
}

foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if { [$mterm getSigType] in {POWER GROUND} || [$mterm getIoType] ne "INPUT" } {
            continue
        }
        if { [$iterm getNet] eq "NULL" } {
            lappend open_inputs "[$inst getName]/[$mterm getName]"
        }
    }
}

report_line $report "open nets [llength $open_nets] $open_nets"
report_line $report "unrouted nets [llength $unrouted_nets] $unrouted_nets"
report_line $report "unconnected inputs [llength $open_inputs] $open_inputs"
