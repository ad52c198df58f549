# Sequencer bench result tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl seq_bench.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test count-failures {the bench's failure count comes back} -body {
    seq_bench::count [case_text seq_bench_run.log] failures
} -result 3

test count-unknown {the reset test's unknown count comes back} -body {
    seq_bench::count [case_text seq_reset_run.log] unknown_outputs
} -result 2

test count-other-name {a run without the asked name fails} -body {
    seq_bench::count [case_text seq_reset_run.log] failures
} -returnCodes error -result {no 'failures' line in the output}

test count-missing {a run cut before its result line fails} -body {
    seq_bench::count [case_text seq_bench_cut.log] failures
} -returnCodes error -result {no 'failures' line in the output}

test count-garbled {a result that is not a count fails} -body {
    seq_bench::count [case_text seq_bench_garbled.log] failures
} -returnCodes error -result {garbled result line 'failures = 3x'}

test count-twice {two result lines fail} -body {
    seq_bench::count [case_text seq_bench_twice.log] failures
} -returnCodes error -result {2 'failures' lines in the output}

test relay-drops-result {the relayed output keeps the failures and drops the result line} -body {
    seq_bench::relay [case_text seq_bench_run.log] failures
} -match regexp -output {FAIL WAKE not reached[^\n]*\n- Verilator[^\n]*\n$}

test require-missing {a missing tool fails} -body {
    seq_bench::require no_such_simulator
} -returnCodes error -result {no_such_simulator is not installed}

test run-exit-code {a run with a non-zero exit fails} -setup {
    set script [makeFile {puts "failures = 0"; exit 3} exit3.tcl]
    set log [makeFile {} exit3.log]
} -body {
    seq_bench::run $log [info nameofexecutable] $script
} -returnCodes error -match glob -result {* failed (exit code 3)*failures = 0}

test run-crash {a run killed by a signal fails} -setup {
    set log [makeFile {} crash.log]
} -body {
    seq_bench::run $log sh -c {kill -SEGV $$}
} -returnCodes error -match glob -result {sh failed (signal SIGSEGV)*}

test main-missing-source {a tree without the model fails before building} -setup {
    set tree [makeDirectory no_model]
    file mkdir [file join $tree rtl] [file join $tree bench]
    foreach name {rtl/wigsa_seq.sv bench/seq_bench.sv bench/seq_reset.sv} {
        file copy -force [file join $root $name] [file join $tree $name]
    }
} -body {
    seq_bench::main $tree [file join $tree build]
} -cleanup {
    removeDirectory no_model
} -returnCodes error -match glob -result {*wigsa_model.sv*}

test main-garbled-count {a sequencer whose count is not a number fails before building} -setup {
    set tree [makeDirectory garbled_count]
    file mkdir [file join $tree rtl] [file join $tree bench] [file join $tree model]
    foreach name {bench/seq_bench.sv bench/seq_reset.sv model/wigsa_model.sv} {
        file copy -force [file join $root $name] [file join $tree $name]
    }
    set channel [open [file join $root rtl wigsa_seq.sv] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $tree rtl wigsa_seq.sv] w]
    puts -nonewline $channel [regsub {SETTLE_CYCLES = \d+} $text {SETTLE_CYCLES = 6O}]
    close $channel
} -body {
    seq_bench::main $tree [file join $tree build]
} -cleanup {
    removeDirectory garbled_count
} -returnCodes error -match glob -result {*garbled parameter 'parameter int SETTLE_CYCLES = 6O,'}

cleanupTests
