# DC figure script tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tcl dc.tcl]

# Write the deck's log with its full scale
proc write_log {dir {full_scale 0.05}} {
    set channel [open [file join $dir run.log] w]
    puts $channel "Circuit: dc"
    puts $channel "setting full_scale $full_scale"
    close $channel
}

# Write one difference sweep with a given gain and bow
proc write_diff {path gain bow {offset 0.0} {full_scale 0.05}} {
    set channel [open $path w]
    puts $channel " v-sweep  vdin  vout  vstage1"
    for {set i -12} {$i <= 12} {incr i} {
        set vd [expr {0.1 * $full_scale * $i}]
        set out [expr {$gain * ($vd + $offset) + $bow * $vd * $vd}]
        puts $channel " $vd  $vd  $out  [expr {0.5 * $gain * $vd}]"
    }
    close $channel
}

# Write one common-mode sweep with a kink near its top
proc write_cm {path} {
    set channel [open $path w]
    puts $channel " v-sweep  vcm  vout"
    for {set i 0} {$i <= 60} {incr i} {
        set vcm [expr {0.8 + 0.01 * $i}]
        set out [expr {$vcm < 1.3 ? 1e-5 * ($vcm - 0.8) : 5e-6 + 2e-4 * ($vcm - 1.3)}]
        puts $channel " $vcm  $vcm  $out"
    }
    close $channel
}

# Run the script on a folder and return its figures
proc figures {dir} {
    set result [dict create]
    foreach line [split [exec tclsh $::script $dir 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test dc-known {gain, worst gain error, bow and worst step come out right} -setup {
    set dir [makeDirectory case_known]
    write_diff [file join $dir dc_diff_low.txt] 19.9 0.0
    write_diff [file join $dir dc_diff_high.txt] 20.2 0.8
    write_cm [file join $dir dc_cm.txt]
    write_log $dir
} -body {
    set f [figures $dir]
    # a 2 mV bow sampled every 5 mV leaves 1.27 mV, the 0.1 V kink 20 uV
    list [format %.2f [dict get $f gain_error_pct]] \
        [format %.3f [dict get $f nonlinearity_pct]] \
        [format %.1f [dict get $f cm_step_out_uv]] \
        [format %.1f [dict get $f cmrr_db]] \
        [format %.2f [dict get $f stage1_gain_low]]
} -result {1.00 0.063 20.0 100.0 9.95}

test dc-offset {the input offset is the mean of both ends, with its sign} -setup {
    set dir [makeDirectory case_offset]
    write_diff [file join $dir dc_diff_low.txt] 20.0 0.0 -300e-6
    write_diff [file join $dir dc_diff_high.txt] 20.4 0.0 -100e-6
    write_cm [file join $dir dc_cm.txt]
    write_log $dir
} -body {
    format %.1f [dict get [figures $dir] offset_uv]
} -result {-200.0}

test dc-order {the worse gain error wins when it is at the low end} -setup {
    set dir [makeDirectory case_order]
    write_diff [file join $dir dc_diff_low.txt] 20.2 0.0
    write_diff [file join $dir dc_diff_high.txt] 19.9 0.0
    write_cm [file join $dir dc_cm.txt]
    write_log $dir
} -body {
    format %.2f [dict get [figures $dir] gain_error_pct]
} -result {1.00}

test dc-negative {a low gain reads as a negative error} -setup {
    set dir [makeDirectory case_negative]
    write_diff [file join $dir dc_diff_low.txt] 19.5 0.0
    write_diff [file join $dir dc_diff_high.txt] 20.1 0.0
    write_cm [file join $dir dc_cm.txt]
    write_log $dir
} -body {
    format %.2f [dict get [figures $dir] gain_error_pct]
} -result {-2.50}

test dc-missing {a missing sweep fails and prints no figure} -setup {
    set dir [makeDirectory case_missing]
    write_diff [file join $dir dc_diff_low.txt] 20.0 0.0
    write_cm [file join $dir dc_cm.txt]
    write_log $dir
} -body {
    list [catch {exec tclsh $script $dir} output] [regexp { = } $output]
} -result {1 0}

test dc-garbled {a garbled sweep fails} -setup {
    set dir [makeDirectory case_garbled]
    write_diff [file join $dir dc_diff_low.txt] 20.0 0.0
    file copy -force [file join $root tests cases garbled.txt] [file join $dir dc_diff_high.txt]
    write_cm [file join $dir dc_cm.txt]
    write_log $dir
} -body {
    catch {exec tclsh $script $dir}
} -result 1

test dc-code-ten {at 10 mV full scale the error is taken against 100 V/V} -setup {
    set dir [makeDirectory case_code_ten]
    write_diff [file join $dir dc_diff_low.txt] 99.0 0.0 0.0 0.01
    write_diff [file join $dir dc_diff_high.txt] 100.5 0.0 0.0 0.01
    write_cm [file join $dir dc_cm.txt]
    write_log $dir 0.01
} -body {
    set f [figures $dir]
    list [format %.2f [dict get $f gain_error_pct]] [format %.2f [dict get $f stage1_gain_low]]
} -result {-1.00 49.50}

test dc-code-ten-wide {a sweep twice the full scale is cut to the full scale} -setup {
    set dir [makeDirectory case_code_wide]
    write_diff [file join $dir dc_diff_low.txt] 100.0 10.0 0.0 0.02
    write_diff [file join $dir dc_diff_high.txt] 100.0 10.0 0.0 0.02
    write_cm [file join $dir dc_cm.txt]
    write_log $dir 0.01
} -body {
    # a 10/V bow over +-10 mV leaves 0.6 mV at the ends, over +-24 mV 3.7 mV
    format %.3f [dict get [figures $dir] nonlinearity_pct]
} -result 0.030

test dc-no-setting {a log without the full scale fails} -setup {
    set dir [makeDirectory case_no_setting]
    write_diff [file join $dir dc_diff_low.txt] 20.0 0.0
    write_diff [file join $dir dc_diff_high.txt] 20.0 0.0
    write_cm [file join $dir dc_cm.txt]
    set channel [open [file join $dir run.log] w]
    puts $channel "Circuit: dc"
    close $channel
} -body {
    list [catch {exec tclsh $script $dir} output] [regexp { = } $output]
} -result {1 0}

test dc-garbled-setting {a full scale that is not a number fails} -setup {
    set dir [makeDirectory case_bad_setting]
    write_diff [file join $dir dc_diff_low.txt] 20.0 0.0
    write_diff [file join $dir dc_diff_high.txt] 20.0 0.0
    write_cm [file join $dir dc_cm.txt]
    write_log $dir fifty
} -body {
    catch {exec tclsh $script $dir}
} -result 1

cleanupTests
