# Datasheet table tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tcl tables.tcl]
set cases [file join $root tests cases]
source $script

# Index a report's rows by name
proc rows_of {folder} {
    set result [dict create]
    foreach row [tables::rows [tables::read_report [file join $folder report.json]]] {
        dict set result [dict get $row name] $row
    }
    return $result
}

# Run the script and return its exit code and output
proc run_script {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# Copy the known run into a scratch folder
proc scratch_run {name} {
    set folder [makeDirectory $name]
    file delete -force $folder
    file copy [file join $::cases tables_run] $folder
    return $folder
}

set known [rows_of [file join $cases tables_run]]

test tables-margin-min {a min row's margin is the figure above its limit} -body {
    format %.4f [dict get $known cmrr_dc margin]
} -result 9.8307

test tables-margin-max {a max row's margin is the limit above the figure} -body {
    format %.5f [dict get $known settling margin]
} -result 6.33434

test tables-margin-two-sided {a two-sided row takes its nearer limit on either side} -body {
    list [format %.3f [dict get $known near_low margin]] [format %.3f [dict get $known near_high margin]]
} -result {0.500 0.200}

test tables-margin-missed {a missed row has a negative margin} -body {
    list [format %.2f [dict get $known pd_current margin]] [dict get $known pd_current status]
} -result {-0.50 {missed: 2.5 uA (at most 2) at ff_hot; 3 values from 0.1 to 2.5}}

test tables-margin-zero {a figure on its limit has no margin left} -body {
    list [dict get $known vdda_late_ready margin] [dict get $known vdda_late_ready unit]
} -result {0.0 {}}

test tables-margin-none {a row without a limit fails} -body {
    tables::margin 1.0 "" ""
} -returnCodes error -match glob -result {*no margin*}

test tables-status {stretch, pending and unmeasured rows are worded as such} -body {
    list [dict get $known bandwidth status] [dict get $known cmrr_dc status] \
        [dict get $known model_gain status] [dict get $known seq_setup status] \
        [dict get $known model_gain measured]
} -result {{met (stretch)} met {not measured, pending: the model is not built yet} {not measured: there is no [[bench]] named seq_flow yet} 0}

test tables-stretch {stretch rows come from the notes with their margin} -body {
    list [dict get $known cmrr_100k status] [format %.4f [dict get $known cmrr_100k margin]] \
        [dict get $known cmrr_100k where] [dict get $known bandwidth stretch] [dict get $known cmrr_dc stretch]
} -result {{met (stretch)} 10.9789 {ff_hot sample 18} 1 0}

test tables-stretch-garbled {a stretch note without its text fails} -body {
    tables::rows [dict create name wigsa figures {} checks [dict create spec [dict create items {} \
        notes [list "stretch row bandwidth, met on the schematic"]]]]
} -returnCodes error -match glob -result {unread stretch note*}

test tables-checks-left-out {a passing item without a figure is no row} -body {
    dict exists $known corners
} -result 0

test tables-source-model {every model row compares the model with the extracted circuit} -body {
    list [tables::source model_gain_g100 {wigsa_opamp}] [tables::source model_phase {wigsa_opamp}] \
        [tables::source gain_error_g100 {wigsa_opamp}]
} -result {{model against extracted stage 1} {model against extracted stage 1} {extracted stage 1}}

test tables-source {sources follow the netlist named in the notes} -body {
    list [dict get $known cmrr_dc source] [dict get $known model_gain source] \
        [dict get $known seq_setup source] [tables::source pm_diff {wigsa_opamp wigsa_stage1}]
} -result {{extracted stage 1} {model against extracted stage 1} {routed netlist} schematic}

test tables-text {a row's text gives unit, limits, place and spread} -body {
    set parsed [tables::parse_text "0.00272888 % of 2 V (at most 0.1) at ff_hot vdd=3.0; 3 values from 0.0003 to 0.0027"]
    list [dict get $parsed unit] [dict get $parsed low] [dict get $parsed high] \
        [tables::where_text [dict get $parsed where]] [dict get $parsed count]
} -result {{% of 2 V} {} 0.1 {ff_hot, VDDA 3.0 V} 3}

test tables-text-garbled {a row text without limits fails} -body {
    tables::parse_text "0.5 % at tt"
} -returnCodes error -match glob -result {unread row text*}

test tables-limit-text {limits read in words with their unit} -body {
    list [tables::limit_text [dict get $known near_low]] [tables::limit_text [dict get $known cmrr_dc]] \
        [tables::limit_text [dict get $known settling]]
} -result {{-1 to 2 %} {>= 70 dB} {<= 10 us}}

test tables-offsets {mean and sample sigma of each code's and corner's samples, typical, slow, then fast} -body {
    set result {}
    foreach entry [tables::offsets [file join $cases tables_run spec]] {
        lassign $entry corner code count mean sigma
        lappend result $corner $code $count [format %.1f $mean] [format %.2f $sigma]
    }
    set result
} -result {tt 00 3 200.0 100.00 ss_cold 00 2 20.0 14.14 ff_hot 00 2 50.0 141.42 tt 10 2 -20.0 28.28}

test tables-code-label {gain codes read as their two bits} -body {
    list [tables::code_label 0] [tables::code_label 1] [tables::code_label 2]
} -result {00 01 10}

test tables-code-label-bad {a gain code out of range fails} -body {
    tables::code_label 7
} -returnCodes error -match glob -result {*not 0 to 3*}

test tables-where-code {the gain code leaves the place, the supply stays} -body {
    list [tables::where_text "ff_hot gain_code=2.0 sample 4"] [tables::where_text "tt gain_code=1.0"] \
        [tables::where_text "ss_cold vdd=3.0 gain_code=2.0"]
} -result {{ff_hot, sample 4} tt {ss_cold, VDDA 3.0 V}}

test tables-offsets-missing {a sample without an offset line fails} -setup {
    set folder [scratch_run offset_missing]
    set log [file join $folder spec dc tt_sample_2 post.log]
    set channel [open $log w]
    puts $channel "gain_error_pct = 0.01"
    close $channel
} -body {
    tables::offsets [file join $folder spec]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds 0 offset_uv lines*}

test tables-offsets-none {a run without dc samples fails} -setup {
    set folder [makeDirectory no_samples]
} -body {
    tables::offsets $folder
} -returnCodes error -match glob -result {no dc sample runs*}

test tables-corners {figures of each corner, typical, slow, then fast, offsets last} -body {
    set rows [tables::corner_table [file join $cases tables_run spec] \
        [tables::offsets [file join $cases tables_run spec]]]
    list [lindex $rows 0] [lindex $rows 4] [lindex $rows end]
} -result {{Figure tt ss_cold ff_hot} {{Active power} {2.06 mW} {1.85 mW} {2.31 mW}} {{Input offset at code 10, sigma of the samples} {28 uV} {not run} {not run}}}

test tables-parse-missed {a missed row's text with its count outside is read} -body {
    dict get [tables::parse_text {0.578085 % of 2 V (at most 0.5) at ss_hot; 8 values from 0.0030194 to 0.57808, 1 outside}] value
} -result 0.578085

test tables-corners-code {a figure of a gain code comes from that code's run folder} -body {
    set rows [tables::corner_table [file join $cases tables_run spec] \
        [tables::offsets [file join $cases tables_run spec]]]
    set found {}
    foreach row $rows {
        if {[string match "Chopped reading noise at code*" [lindex $row 0]]} {
            lappend found [lindex $row 1]
        }
    }
    set found
} -result {{15.1 uV} {7.5 uV} {4.5 uV}}

test tables-figure-missing {a log without the figure fails} -body {
    tables::figure_of [file join $cases tables_run spec noise tt run.log] settle_us
} -returnCodes error -match glob -result {*holds 0 settle_us lines, not one}

test tables-figure-twice {a log with a figure twice fails} -setup {
    set log [makeFile "power_mw = 2.0\npower_mw = 2.1" twice.log]
} -body {
    tables::figure_of $log power_mw
} -returnCodes error -match glob -result {*holds 2 power_mw lines, not one}

test tables-figure-garbled {a figure that is no number fails} -setup {
    set log [makeFile "power_mw = 2.0mW" garbled.log]
} -body {
    tables::figure_of $log power_mw
} -returnCodes error -match glob -result {*'2.0mW' is not a number}

test tables-inputs {an input whose hash differs from the report is named} -setup {
    set folder [makeDirectory inputs]
    set channel [open [file join $folder abc.txt] w]
    puts -nonewline $channel abc
    close $channel
} -body {
    set digest ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad
    list [tables::changed_inputs [dict create inputs [dict create abc.txt $digest build/x.gds 00]] $folder] \
        [tables::changed_inputs [dict create inputs [dict create abc.txt [string reverse $digest] gone.txt 00]] $folder]
} -result {{} {abc.txt gone.txt}}

test tables-figure-differs {a row whose text disagrees with its figure fails} -setup {
    set folder [scratch_run differs]
    set path [file join $folder report.json]
    set text [meas::read_file $path]
    tables::write $path [string map {{"spec.settling": 3.66566} {"spec.settling": 7.33}} $text]
} -body {
    rows_of $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {row settling: figure 7.33 differs*}

test tables-script {the script writes both tables from the known run} -setup {
    set folder [makeDirectory outputs]
    file copy -force [file join $cases tables_readme.md] [file join $folder README.md]
} -body {
    lassign [run_script -run [file join $cases tables_run] -commit abc1234 \
        -electrical [file join $folder electrical.rst] -readme [file join $folder README.md]] code output
    set rst [meas::read_file [file join $folder electrical.rst]]
    set readme [meas::read_file [file join $folder README.md]]
    list $code \
        [string match "*|run| replace:: commit abc1234, verdict FAIL\n*" $rst] \
        [string match "*   \* - settling\n     - <= 10 us\n     - 3.6657 us\n     - ff_hot\n     - 6.3343 us\n*" $rst] \
        [string match "*   \* - Settling after PD release\n     - 3.48 us\n     - 3.5 us\n     - 3.67 us\n*" $rst] \
        [string match "*| near_high | -1 to 2 % | 1.8 % | ff_hot, VDDA 3.6 V | 0.2 % | 0.2 to 1.8 (6 runs) | extracted stage 1 | met |*" $readme] \
        [string match "*| Input offset at code 00, mean of the samples | 200 uV (3) | 20 uV (2) | 50 uV (2) |*" $readme] \
        [string match "*Text before.*Generated by tcl/tables.tcl*Text after.*" $readme] \
        [string match "*old table*" $readme]
} -result {0 1 1 1 1 1 1 0}

test tables-script-missing {a missing report fails} -setup {
    set folder [makeDirectory missing]
} -body {
    run_script -run $folder -commit abc1234
} -match glob -result {1 {tables: reading *tables: no file *report.json}}

test tables-script-garbled {a garbled report fails} -body {
    run_script -run [file join $cases tables_garbled] -commit abc1234
} -match glob -result {1 {*tables: *report.json is not JSON*}}

test tables-script-markers {a README without its markers fails and is kept} -setup {
    set folder [makeDirectory markers]
    set readme [file join $folder README.md]
    set channel [open $readme w]
    puts $channel "# Title"
    close $channel
} -body {
    lassign [run_script -run [file join $cases tables_run] -commit abc1234 -readme $readme] code output
    list $code [string match "*result markers*" $output] [meas::read_file $readme]
} -result [list 1 1 "# Title\n"]

test tables-script-usage {an unknown option fails} -body {
    run_script -run [file join $cases tables_run] -bogus 1
} -match glob -result {1 {tables: usage:*}}

# Write the crossings page of the known crossings run
proc crossings_page {args} {
    set folder [makeDirectory crossings_page]
    set page [file join $folder crossings.rst]
    file delete -force $page
    lassign [run_script -run [file join $::cases crossings_run] -crossings $page \
        -config tests/cases/crossings_run/crossings.toml -root $::root -commit abc1234 {*}$args] code output
    set text [expr {[file exists $page] ? [meas::read_file $page] : ""}]
    return [list $code $output $text]
}

test tables-crossings-page {the crossings page gives the corners, the judged rows and each corner's figures} -body {
    lassign [crossings_page] code output text
    list $code \
        [string match "*   \* - ss_hot\n     - ss\n     - 3.0\n     - 125\n     - wcs\n     - 1.08\n*" $text] \
        [string match "*   \* - release_excursion\n     - <= 50 mV\n     - 68.9 mV\n     - ss_hot\n     - -18.9 mV\n*" $text] \
        [string match "*     - missed: 68.9 mV (at most 50) at ss_hot*" $text] \
        [string match "*   \* - settling\n     - us\n     - 3.4839\n     - 3.5002\n     - 3.6657\n     - 3.7185\n*" $text] \
        [string match "*   \* - gain_error\n     - %\n     - 0.0125 to 0.19953 (2 runs)\n*\n     - not run\n*" $text] \
        [string match "*commit abc1234, whose spec check gave the verdict FAIL.*" [string map {\n { }} $text]] \
        [string match "*(crossings)*" $text]
} -result {0 1 1 1 1 1 1 0}

test tables-crossings-unmeasured {a row that the run could not measure reads no value at every corner} -body {
    lassign [crossings_page] code output text
    list $code [string match "*   \* - gain_change\n     -\n     - no value\n     - no value\n     - no value\n     - no value\n*" $text] \
        [string match "*     - not measured: 1 of 4 runs gave no value: at ss_hot*" $text]
} -result {0 1 1}

test tables-crossings-order {least and greatest come out the same in either order} -body {
    list [tables::values_text {3.5 1.25 2}] [tables::values_text {1.25 3.5 2}] [tables::values_text {}]
} -result {{1.25 to 3.5 (3 runs)} {1.25 to 3.5 (3 runs)} {not run}}

test tables-crossings-values-garbled {a value that is no number fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nsettling,tt,3.5,us,schematic\nsettling,ss_hot,nan,us,schematic" nan.csv]
} -body {
    tables::read_values $path
} -returnCodes error -match glob -result {*line 3 is garbled*}

test tables-crossings-values-short {a record with a missing field fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nsettling,tt,3.5,us" short.csv]
} -body {
    tables::read_values $path
} -returnCodes error -match glob -result {*line 2 has 4 fields, not 5}

test tables-crossings-values-quoted {a quoted netlist field with a comma is one field} -body {
    set records [tables::read_values [file join $cases crossings_run spec values.csv]]
    list [llength $records] [dict get [lindex $records 5] corner] [dict get [lindex $records 5] value]
} -result {25 ff_hot -0.29326}

test tables-crossings-values-missing {a run without values.csv fails and writes no page} -setup {
    set folder [scratch_run no_values]
    file delete -force $folder
    file copy [file join $cases crossings_run] $folder
    file delete [file join $folder spec values.csv]
} -body {
    lassign [run_script -run $folder -crossings [file join $folder page.rst] \
        -config tests/cases/crossings_run/crossings.toml -root $root -commit abc1234] code output
    list $code [string match "*no values file*" $output] [file exists [file join $folder page.rst]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test tables-crossings-config-missing {a missing configuration fails} -body {
    lassign [crossings_page -config tests/cases/nothing_here.toml] code output text
    list $code [string match "*no configuration*" $output] $text
} -result {1 1 {}}

test tables-crossings-config-garbled {a configuration that is no TOML fails} -body {
    lassign [crossings_page -config tests/cases/garbled.txt] code output text
    list $code [string match "*cannot read the corners*" $output]
} -result {1 1}

test tables-crossings-two-runs {the crossings page takes one run} -body {
    lassign [crossings_page -run [file join $cases crossings_run]] code output text
    list $code [string match "*from one run, not 2*" $output]
} -result {1 1}

cleanupTests
