# Model bench tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model_bench.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests model]
file mkdir $scratch

# Read a case file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sample a function of x on a grid
proc sampled {from to step body} {
    set xs {}
    set ys {}
    for {set i 0} {$from + $i * $step <= $to + 1e-12} {incr i} {
        set x [expr {$from + $i * $step}]
        lappend xs $x
        lappend ys [expr $body]
    }
    return [list $xs $ys]
}

# Sample a function of f at 20 points a decade
proc spectrum {low high body} {
    set fs {}
    set ys {}
    set points [expr {round(20 * log10($high / $low))}]
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$low * 10 ** ($i / 20.0)}]
        lappend fs $f
        lappend ys [expr $body]
    }
    return [list $fs $ys]
}

# Build a wake run: gain 20.2, clamp released at 7.25 us, 0.4 us settling, READY at 12.25 us
proc wake_table {{ready_at 12.25e-6}} {
    set high [expr {1.65 + 20.2 * 0.05}]
    set low [expr {1.65 - 20.2 * 0.05}]
    set table [dict create]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 5e-9}]
        if {$t < 7.25e-6} {
            set out 1.65
        } elseif {$t < 14e-6} {
            set out [expr {$high - ($high - 1.65) * exp(-($t - 7.25e-6) / 0.4e-6)}]
        } else {
            set out [expr {$low + ($high - $low) * exp(-($t - 14e-6) / 0.2e-6)}]
        }
        foreach name {time vout vref vdiff ready clamp dvdd} \
                value [list $t $out 1.65 [expr {$t < 14e-6 ? 0.05 : -0.05}] \
                    [expr {$t < $ready_at ? 0.0 : 1.2}] [expr {max(0.0, min(1.2, 0.6 - 1.2 * ($t - 7.25e-6) / 10e-9))}] 1.2] {
            dict lappend table $name $value
        }
    }
    return $table
}

set timing [dict create t_clock 100e-9 t_release 4e-6 t_move 14e-6 t_stop 20e-6]

puts "model: SPICE numbers and deck parameters"

test number-suffixes {scale suffixes read as SPICE does, meg before m} -body {
    lmap text {100n 4u 50m -50m 1.65 2MEG 10k 1e-6 3.3V} {format %.4g [model::spice_number $text]}
} -result {1e-07 4e-06 0.05 -0.05 1.65 2e+06 1e+04 1e-06 3.3}

test number-garbled {a second decimal point fails} -body {
    model::spice_number 0..05
} -returnCodes error -match glob -result {*is not a SPICE number}

test number-unknown-suffix {a letter O for a zero fails} -body {
    model::spice_number 5O
} -returnCodes error -match glob -result {*unknown scale suffix}

# Run the parameter probe of a deck at a gain code in the scratch folder
proc probe {path code} {
    global scratch
    set text [model::with_gain_code [slurp $path] $code "the case deck"]
    set deck [file join $scratch probe.sp]
    set channel [open $deck w]
    puts $channel [model::probe_deck $text "" $model::wake_names]
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    return [model::read_probe $output $model::wake_names]
}

test gain-code {no code reads 0, and 0, 1, 2 and 2.0 pass} -body {
    list [model::gain_code ""] [model::gain_code 0] [model::gain_code 1] [model::gain_code 2] [model::gain_code 2.0]
} -result {0 0 1 2 2}

test gain-code-other {code 3, 1.5 and a letter fail} -body {
    list [catch {model::gain_code 3} first] [catch {model::gain_code 1.5} second] [catch {model::gain_code x} third] $third
} -result {1 1 1 {SIGNOFF_GAIN_CODE is 'x', not 0, 1 or 2}}

test with-gain-code {the code replaces the deck's own} -body {
    regexp -inline -line {^\.param gain_code=.*$} [model::with_gain_code ".param t=1\n.param gain_code=0\n" 2 deck]
} -result {{.param gain_code=2}}

test with-gain-code-missing {a deck without the parameter fails} -body {
    model::with_gain_code ".param t=1\n" 1 "the case deck"
} -returnCodes error -result {the case deck has 0 .param gain_code lines, not one}

test with-gain-code-twice {a deck with two of them fails} -body {
    model::with_gain_code ".param gain_code=0\n.param gain_code=1\n" 1 "the case deck"
} -returnCodes error -match glob -result {*has 2 .param gain_code lines*}

test probe-numbers {plateaus and timing come from the deck through ngspice} -body {
    set numbers [probe [file join $cases model_wake.sp] 0]
    lmap name $model::wake_names {format %.4g [dict get $numbers $name]}
} -result {1e-07 4e-06 1.4e-05 2e-05 2e-08 0.8 0.05 1.4 -0.05}

test probe-code {plateaus that follow the code read at codes 0 and 2} -body {
    set first [probe [file join $cases model_wake_code.sp] 0]
    set second [probe [file join $cases model_wake_code.sp] 2]
    lmap numbers [list $first $second] {list [format %.4g [dict get $numbers vd1]] [format %.4g [dict get $numbers vd2]]}
} -result {{0.05 -0.045} {0.01 -0.009}}

test probe-bench {the wake bench itself gives every number} -body {
    dict size [probe [file join $root bench wake.sp] 1]
} -result 9

test probe-garbled {a garbled plateau fails} -body {
    probe [file join $cases model_wake_garbled.sp] 0
} -returnCodes error -match glob -result {the probe gives no value for *}

test probe-missing {a missing plateau fails} -body {
    probe [file join $cases model_wake_short.sp] 0
} -returnCodes error -match glob -result {the probe gives no value for *}

test probe-not-number {a probe line that is no number fails} -body {
    model::read_probe "probe vd1 abc\n" {vd1}
} -returnCodes error -result {the probe gives vd1 as 'abc', not a number}

test ref-level {REF comes from its source line} -body {
    format %.4g [model::ref_level [slurp [file join $cases model_wake.sp]]]
} -result 1.65

test ref-level-missing {a deck without a plain vref fails} -body {
    model::ref_level "vref ref_src 0 pwl(0 0 1u 1.65)\n"
} -returnCodes error -match glob -result {*no plain vref source}

puts "model: wake deck from the bench"

set derived [model::bench_deck [slurp [file join $cases model_wake.sp]] "the wake deck" \
    {wigsa_stage1 wigsa_opamp wigsa_lvlshift} /run/header.spice /run/cells.spice 2 /run/wigsa_seq.vvp]

test derive-includes {listed cells go, the header and netlist come first, the rest is absolute} -body {
    regexp -all -inline -line {^\.include .*$} $derived
} -result [list ".include /run/header.spice" ".include /run/cells.spice" \
    ".include [file join $root spice wigsa_diffamp.sp]" ".include [file join $root spice wigsa_bias.sp]" \
    ".include [file join $root spice wigsa_refbuf.sp]" ".include [file join $root spice wigsa_amp.sp]"]

test derive-cosim {d_cosim runs the compiled copy} -body {
    regexp -inline {sim_args=\S+} $derived
} -result {{sim_args=["/run/wigsa_seq.vvp"]}}

test derive-stimulus {the stimulus lines are kept} -body {
    expr {[string first {.param vcm2=1.4 vd2=-50m} $derived] >= 0 && [string first {vref ref_src 0 1.65} $derived] >= 0}
} -result 1

test derive-code {the derived deck runs at the gain code} -body {
    regexp -all -inline -line {^\.param gain_code=.*$} $derived
} -result {{.param gain_code=2}}

test derive-unlisted {a listed cell that the deck does not include fails} -body {
    model::bench_deck [slurp [file join $cases model_wake.sp]] "the wake deck" {wigsa_stage1 wigsa_other} /h /n 0 /v
} -returnCodes error -match glob -result {*does not include the listed cell wigsa_other}

test derive-no-cosim {a sequencer deck without d_cosim fails} -body {
    model::bench_deck ".param gain_code=0\n.include spice/wigsa_stage1.sp\n.end" "the wake deck" {wigsa_stage1} /h /n 0 /v
} -returnCodes error -result {the wake deck has 0 d_cosim sim_args, not one}

test derive-missing-include {an include that cannot be read fails} -body {
    model::bench_deck ".param gain_code=0\n.include spice/no_such_cell.sp\n.end" "the wake deck" {} /h /n 0 /v
} -returnCodes error -match glob -result {the wake deck includes */spice/no_such_cell.sp, which cannot be read}

test derive-no-code {a deck without a gain code fails} -body {
    model::bench_deck ".include spice/wigsa_stage1.sp\n.end" "the wake deck" {wigsa_stage1} /h /n 1 /v
} -returnCodes error -match glob -result {the wake deck has 0 .param gain_code lines*}

set chop_derived [model::bench_deck [slurp [file join $cases model_chop.sp]] "the chop deck" \
    {wigsa_stage1 wigsa_opamp wigsa_lvlshift} /run/header.spice /run/cells.spice 1]

test derive-chop {a fixture that includes the timing is typed in, its include made absolute, at the code} -body {
    set at [lsearch -exact [split $chop_derived \n] "* typed in from [file join $root tests cases model_chop_fixture.inc]"]
    list [lrange [regexp -all -inline -line {^\.include .*$} $chop_derived] 2 end] \
        [lrange [split $chop_derived \n] $at+1 $at+3] [regexp -all -inline -line {^\.param gain_code=.*$} $chop_derived]
} -result [list [list ".include [file join $root spice wigsa_diffamp.sp]" ".include [file join $root spice wigsa_bias.sp]" \
    ".include [file join $root spice wigsa_refbuf.sp]" ".include [file join $root spice wigsa_amp.sp]" ".include [file join $root tests cases model_timing.inc]"] \
    [list "* Chop fixture for the model bench tests" ".include [file join $root tests cases model_timing.inc]" \
        "vchop chop_src 0 pwl(0 0 {t_swap} 0 {t_swap + 2n} 1.2)"] \
    {{.param gain_code=1}}]

test derive-chop-run {ngspice, run in another folder, reads the timing of the nested include} -body {
    set text [model::bench_deck [slurp [file join $cases model_chop.sp]] "the chop deck" {} \
        [file join $cases model_timing.inc] [file join $cases model_timing.inc] 2]
    set deck [file join $scratch chop_run.sp]
    set channel [open $deck w]
    puts $channel [regsub {\.end\s*$} $text ""]
    puts $channel ".csparam probe_t_swap={t_swap}\n.csparam probe_full_scale={full_scale}"
    puts $channel ".control\necho \"probe t_swap \$&probe_t_swap\"\necho \"probe full_scale \$&probe_full_scale\"\nquit 0\n.endc\n.end"
    close $channel
    set here [pwd]
    cd $scratch
    catch {exec ngspice -b $deck 2>@1} output
    cd $here
    dict map {name value} [model::read_probe $output {t_swap full_scale}] {format %.4g $value}
} -result {t_swap 5e-07 full_scale 0.01}

test derive-chop-cosim {a deck without the sequencer that names d_cosim fails} -body {
    model::bench_deck [slurp [file join $cases model_wake.sp]] "the chop deck" {wigsa_stage1} /h /n 0
} -returnCodes error -result {the chop deck has 1 d_cosim sim_args, not none}

test derive-chop-timing-missing {a timing include that is not built yet fails, nested too} -body {
    list [catch {model::bench_deck ".param gain_code=0\n.include build/no_such_timing.inc\n.end" "the chop deck" {} /h /n 0} first] \
        $first [catch {model::include_lines [file join $scratch nested.inc] "the chop deck" {} dropped} second] $second
} -setup {
    set channel [open [file join $scratch nested.inc] w]
    puts $channel ".include build/no_such_timing.inc"
    close $channel
} -result [list 1 "the chop deck includes [file join $root build no_such_timing.inc], which cannot be read" \
    1 "the chop deck includes [file join $root build no_such_timing.inc], which cannot be read"]

test derive-nested-cell {a listed cell in a nested include is dropped too} -body {
    set dropped {}
    set lines [model::include_lines [file join $scratch nested_cell.inc] "the chop deck" {wigsa_stage1} dropped]
    list $dropped [lrange $lines 1 end]
} -setup {
    set channel [open [file join $scratch nested_cell.inc] w]
    puts $channel ".include spice/wigsa_stage1.sp\nvchop chop 0 0"
    close $channel
} -result {wigsa_stage1 {{vchop chop 0 0}}}

test defined-cells {subcircuit names are listed in lower case} -body {
    model::defined_cells ".SUBCKT wigsa_Stage1 a b\n.ends\n  .subckt wigsa_opamp x\n* .subckt not_this"
} -result {wigsa_stage1 wigsa_opamp}

puts "model: block fits"

test fit-gain-offset {slope 9.9 and offset +0.2 mV come back} -body {
    lassign [sampled -0.05 0.05 0.005 {9.9 * ($x + 2e-4)}] xs ys
    lmap value [model::gain_offset $xs $ys 0.05] {format %.4g $value}
} -result {9.9 0.0002}

test fit-offset-sign {a negative offset reads negative} -body {
    lassign [sampled -0.05 0.05 0.005 {9.9 * ($x - 2e-4)}] xs ys
    format %.4g [lindex [model::gain_offset $xs $ys 0.05] 1]
} -result {-0.0002}

test fit-window {points outside the range are left out} -body {
    lassign [sampled -0.1 0.1 0.005 {abs($x) > 0.0501 ? 0.0 : 2.0 * $x}] xs ys
    format %.4g [lindex [model::gain_offset $xs $ys 0.05] 0]
} -result {2}

test fit-few-points {a sweep with four points in range fails} -body {
    model::gain_offset {-0.02 -0.01 0.01 0.02} {0 1 2 3} 0.05
} -returnCodes error -match glob -result {fewer than five*}

test fit-flat {a sweep with no slope fails} -body {
    lassign [sampled -0.05 0.05 0.005 {1.0}] xs ys
    model::gain_offset $xs $ys 0.05
} -returnCodes error -match glob -result {*no slope}

puts "model: -3 dB frequency"

test pole-940k {a 940 kHz pole reads within 0.5%} -body {
    lassign [spectrum 100 10e6 {20.0 / sqrt(1 + ($f / 940e3) ** 2)}] fs gains
    expr {abs([model::corner_frequency $fs $gains] / 940e3 - 1) < 0.005}
} -result 1

test pole-470k {a pole half as high reads half} -body {
    lassign [spectrum 100 10e6 {20.0 / sqrt(1 + ($f / 470e3) ** 2)}] fs gains
    format %.0f [expr {[model::corner_frequency $fs $gains] / 1e3}]
} -result {470}

test pole-peaking {the first fall through -3 dB counts, after a peak} -body {
    lassign [spectrum 100 10e6 {20.0 * (1 + 0.3 * exp(-(log10($f / 300e3) ** 2) / 0.02)) / sqrt(1 + ($f / 900e3) ** 4)}] fs gains
    expr {abs([model::corner_frequency $fs $gains] / 900e3 - 1) < 0.02}
} -result 1

test pole-none {a response that never falls fails} -body {
    lassign [spectrum 100 10e6 {20.0}] fs gains
    model::corner_frequency $fs $gains
} -returnCodes error -match glob -result {*never falls*}

test pole-zero-start {a response that starts at zero fails} -body {
    model::corner_frequency {100 1000} {0 0}
} -returnCodes error -match glob -result {*starts at a gain of 0}

test pole-lengths {unequal lists fail} -body {
    model::corner_frequency {100 1000 10000} {1 0.1}
} -returnCodes error -match glob -result {*two or more*}

puts "model: tap switches"

test taps-code0 {code 00 closes taps 22 and 27} -body {
    model::tap_sources 0
} -result "vtap22 tap22 0 {vdd}\nvtap24 tap24 0 0\nvtap25 tap25 0 0\nvtap26 tap26 0 0\nvtap27 tap27 0 {vdd}"

test taps-codes {code 01 closes 24 and 26, code 10 closes 24 and 25} -body {
    lmap code {1 2} {regexp -all -inline {tap\d\d 0 \{vdd\}} [model::tap_sources $code]}
} -result {{{tap24 0 {vdd}} {tap26 0 {vdd}}} {{tap24 0 {vdd}} {tap25 0 {vdd}}}}

test taps-other {code 3 has no taps} -body {
    model::tap_sources 3
} -returnCodes error -result {no tap levels for gain code 3}

set stage1_ports {VDDA VSS INP INN O1 O2 V1 V2 IB1 IB2 PD PD_N TAP22 TAP24 TAP25 TAP26 TAP27 CHOP_D CHOP_X}

test cell-ports {ports are read across continuation lines, in upper case, up to the parameters} -body {
    model::cell_ports ".subckt wigsa_opamp a b\n.ends\n.SUBCKT wigsa_Stage1 vdda VSS inp\n+ inn o1 w=2u\n.ends" wigsa_stage1
} -result {VDDA VSS INP INN O1}

test cell-ports-missing {a netlist without the cell fails} -body {
    model::cell_ports ".subckt wigsa_opamp a b\n.ends" wigsa_stage1
} -returnCodes error -result {the netlist defines wigsa_stage1 0 times, not once}

test cell-ports-twice {a netlist with the cell twice fails} -body {
    model::cell_ports ".subckt wigsa_stage1 a\n.ends\n.subckt wigsa_stage1 a b\n.ends" wigsa_stage1
} -returnCodes error -result {the netlist defines wigsa_stage1 2 times, not once}

test stage1-instance-chopper {the chopper's direct gate and crossed gate get their own nodes} -body {
    model::stage1_instance $stage1_ports
} -result {xstage1 vdda 0 inp inn v1 v2 v1 v2 ib1 ib2 pd pd_n tap22 tap24 tap25 tap26 tap27 chop_d chop_x wigsa_stage1}

test stage1-instance-plain {a first stage without the chopper keeps its 17 ports} -body {
    llength [model::stage1_instance [lrange $stage1_ports 0 end-2]]
} -result 19

test stage1-instance-unknown {a port that the deck does not drive fails} -body {
    model::stage1_instance [concat $stage1_ports TRIM]
} -returnCodes error -result {wigsa_stage1 has the port TRIM, which its deck does not drive}

test stage1-deck-ports {the first stage gets its ports in order, the chopper held direct} -body {
    set deck [model::stage1_deck /h /n $stage1_ports [dict create ref 1.65 vcm1 0.8 vcm2 1.4] 0.01 2]
    list [regexp -inline -line {^xstage1 .*$} $deck] [regexp -inline -line {^vtap25 .*$} $deck] \
        [regexp -all -inline -line {^vchop_. .*$} $deck]
} -result {{{xstage1 vdda 0 inp inn v1 v2 v1 v2 ib1 ib2 pd pd_n tap22 tap24 tap25 tap26 tap27 chop_d chop_x wigsa_stage1}} {{vtap25 tap25 0 {vdd}}} {{vchop_d chop_d 0 {vdd}} {vchop_x chop_x 0 0}}}

test stage1-ports-bench {the deck drives every port of the first stage's schematic} -body {
    regexp {^xstage1 .* wigsa_stage1$} [model::stage1_instance [model::cell_ports [slurp [file join $root spice wigsa_stage1.sp]] wigsa_stage1]]
} -result 1

puts "model: response and poles"

# Sample a response given as a Tcl expression of s = j 2 pi f, as real and imaginary parts
proc complex_response {low high poles} {
    set fs {}
    set reals {}
    set imaginaries {}
    set points [expr {round(20 * log10($high / $low))}]
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$low * 10 ** ($i / 20.0)}]
        set re 1.0
        set im 0.0
        foreach pole $poles {
            # Divide by 1 + j f / pole
            set x [expr {$f / $pole}]
            set denominator [expr {1.0 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $denominator}] [expr {($im - $re * $x) / $denominator}]] re im
        }
        lappend fs $f
        lappend reals $re
        lappend imaginaries $im
    }
    return [list $fs $reals $imaginaries]
}

test response-one-pole {one pole at 100 kHz lags 45 degrees there, at 0.7071} -body {
    lassign [complex_response 100 10e6 {100e3}] fs reals imaginaries
    lassign [model::response $reals $imaginaries] magnitudes lags
    set at [lsearch -real -sorted -bisect $fs 1.00001e5]
    list [format %.4f [lindex $magnitudes $at]] [format %.3f [lindex $lags $at]]
} -result {0.7071 45.000}

test response-unwrap {three poles at 100 kHz lag past 180 degrees without a jump} -body {
    lassign [complex_response 100 10e6 {100e3 100e3 100e3}] fs reals imaginaries
    lassign [model::response $reals $imaginaries] magnitudes lags
    set at [lsearch -real -sorted -bisect $fs 1.00001e6]
    format %.2f [lindex $lags $at]
} -result [format %.2f [expr {3 * 180.0 / acos(-1.0) * atan(10.0)}]]

test response-inverted {a response of the wrong sign fails} -body {
    lassign [complex_response 100 10e6 {100e3}] fs reals imaginaries
    model::response [lmap value $reals {expr {-$value}}] [lmap value $imaginaries {expr {-$value}}]
} -returnCodes error -match glob -result {the response starts * degrees from zero}

test response-lengths {unequal lists fail} -body {
    model::response {1 0.5} {0}
} -returnCodes error -match glob -result {*two or more*}

test model-response-continuous {with a tiny step, one pole at 1 MHz gives 0.7071 and 45 degrees} -body {
    lmap value [model::model_response 1e6 1e6 1e15 0.0 1e-12] {format %.4f $value}
} -result {0.7071 45.0000}

test model-response-step {a 10 ns step adds half a step of delay to the pole's lag} -body {
    lassign [model::model_response 1e5 1e15 1e15 0.0 10e-9] magnitude lag
    list [format %.4f $magnitude] [format %.4f $lag]
} -result [list 1.0000 [format %.4f [expr {180.0 * 1e5 * 10e-9}]]]

test model-response-delay {a delay of 25 ns, between steps, adds 9 degrees at 1 MHz} -body {
    set without [lindex [model::model_response 1e6 1e15 1e15 0.0 10e-9] 1]
    set with [lindex [model::model_response 1e6 1e15 1e15 25e-9 10e-9] 1]
    format %.2f [expr {$with - $without}]
} -result 9.00

test first-pole-alone {with the second pole far off, the first pole is f3} -body {
    format %.0f [model::first_pole 500e3 1e15 1e-12]
} -result 500000

test first-pole-pair {beside a second pole at 2 f3, the pair falls 3 dB at f3} -body {
    set first [model::first_pole 500e3 1e6 1e-12]
    list [expr {$first > 500e3}] [format %.4f [lindex [model::model_response 500e3 $first 1e6 0.0 1e-12] 0]]
} -result {1 0.7071}

test first-pole-none {a second pole below f3 leaves no first pole} -body {
    model::first_pole 500e3 400e3 1e-12
} -result {}

# Transistor-like response: poles at 1 MHz and 3 MHz, f3 from its magnitude
lassign [complex_response 1e3 10e6 {1e6 3e6}] pair_fs pair_reals pair_imaginaries
lassign [model::response $pair_reals $pair_imaginaries] pair_magnitudes pair_lags
set pair_f3 [model::corner_frequency $pair_fs $pair_magnitudes]

test fit-poles-pair {the fit finds the second pole at 3 MHz within 3% and the phase within 0.2 degrees} -body {
    lassign [model::fit_poles $pair_fs $pair_lags $pair_f3 1e-12] first second delay gap
    list [expr {abs($second / 3e6 - 1) < 0.03}] [expr {abs($first / 1e6 - 1) < 0.03}] [expr {$delay < 2e-9}] [expr {$gap < 0.2}]
} -result {1 1 1 1}

test fit-poles-step {at a 10 ns step the fit still holds the phase within 0.5 degrees} -body {
    lassign [model::fit_poles $pair_fs $pair_lags $pair_f3 10e-9] first second delay gap
    expr {$gap < 0.5}
} -result 1

test fit-one-pole-gap {one pole alone misses the pair by about 14 degrees just below f3} -body {
    set first [model::first_pole $pair_f3 1e15 1e-12]
    format %.0f [model::worst_phase_gap $pair_fs $pair_lags $pair_f3 $first 1e15 0.0 1e-12]
} -result 14

# Response with one pole at 1 MHz behind a delay of 50 ns
lassign [complex_response 1e3 10e6 {1e6}] late_fs late_reals late_imaginaries
lassign [model::response $late_reals $late_imaginaries] late_magnitudes late_lags
set late_lags [lmap f $late_fs lag $late_lags {expr {$lag + 360.0 * $f * 50e-9}}]

test fit-delay {at a 10 ns step the fit finds a delay of 50 ns within 2 ns behind one pole} -body {
    lassign [model::fit_poles $late_fs $late_lags 1e6 10e-9] first second delay gap
    list [expr {abs($delay - 50e-9) < 2e-9}] [expr {$second > 30 * $first}] [expr {$gap < 0.3}]
} -result {1 1 1}

test fit-poles-empty {a response with no point below f3 fails} -body {
    model::fit_poles {2e6 3e6} {10 20} 1e6 1e-12
} -returnCodes error -match glob -result {no response point at or below*}

test tones-list {the tones run from f3 / 30 to f3, f3 last} -body {
    set list [model::tones $pair_fs $pair_f3]
    list [expr {[lindex $list 0] >= $pair_f3 / 30}] [expr {[lindex $list 0] < $pair_f3 / 30 * 1.13}] \
        [expr {[lindex $list end] == $pair_f3}] [llength $list]
} -result {1 1 1 31}

test read-tones {tone lines are read as frequency, gain and lag} -body {
    model::read_tones "model: start\ntone 1.0e5 20.0 5.5\ntone 2.0e5 19.9 11.0\n" 2
} -result {{1.0e5 20.0 5.5} {2.0e5 19.9 11.0}}

test read-tones-count {a run that printed fewer tones fails} -body {
    model::read_tones "tone 1.0e5 20.0 5.5\n" 2
} -returnCodes error -result {the frequency run printed 1 tones, not 2}

test read-tones-garbled {a tone line with a nan fails} -body {
    model::read_tones "tone 1.0e5 nan 5.5\n" 1
} -returnCodes error -match glob -result {*not a finite number*}

test read-tones-short {a tone line with a field missing fails} -body {
    model::read_tones "tone 1.0e5 20.0\n" 1
} -returnCodes error -result {garbled tone line 'tone 1.0e5 20.0'}

test phase-diff-orders {the worst gap over two responses, in both orders} -body {
    set tones {{1e5 20 10.0} {2e5 20 20.0}}
    set near [list {1e4 1e5 2e5 1e6} {1.0 9.0 19.5 40.0}]
    set far [list {1e4 1e5 2e5 1e6} {1.0 13.0 20.0 40.0}]
    list [model::phase_diff $tones [list $near $far]] [model::phase_diff $tones [list $far $near]]
} -result {3.0 3.0}

test phase-diff-interpolated {a tone between two points reads against log frequency} -body {
    format %.3f [model::phase_diff {{3.1622776601683795e5 20 15.0}} [list {{1e5 1e6} {10.0 30.0}}]]
} -result 5.000

test phase-diff-outside {a tone beyond the response fails} -body {
    model::phase_diff {{2e6 20 15.0}} [list {{1e5 1e6} {10.0 30.0}}]
} -returnCodes error -match glob -result {*outside*}

puts "model: noise sizing"

test noise-white {a white 20 nV/rtHz spectrum gives 20 nV/rtHz} -body {
    lassign [spectrum 10 100e3 {20e-9}] fs ens
    format %.4f [expr {1e9 * [model::band_density $fs $ens 10 100e3]}]
} -result {20.0000}

test noise-flicker {white 17 nV/rtHz with a 15 kHz flicker corner gives the band's power} -body {
    lassign [spectrum 10 100e3 {17e-9 * sqrt(1 + 15e3 / $f)}] fs ens
    set expected [expr {17e-9 * sqrt(1 + 15e3 * log(100e3 / 10) / (100e3 - 10))}]
    expr {abs([model::band_density $fs $ens 10 100e3] / $expected - 1) < 0.002}
} -result 1

test noise-narrower-band {only the band counts, not the whole spectrum} -body {
    lassign [spectrum 1 1e6 {$f < 1e3 ? 100e-9 : 10e-9}] fs ens
    format %.2f [expr {1e9 * [model::band_density $fs $ens 2e3 100e3]}]
} -result {10.00}

test noise-short {a spectrum that stops below the band fails} -body {
    lassign [spectrum 10 50e3 {20e-9}] fs ens
    model::band_density $fs $ens 10 100e3
} -returnCodes error -match glob -result {*does not cover*}

test noise-zero {a zero density fails} -body {
    model::band_density {10 100 1000} {1e-8 0 1e-8} 10 1000
} -returnCodes error -match glob -result {*not positive}

puts "model: gains"

test plateau-gain {2 V across 100 mV is 20} -body {
    format %.4f [wake::plateau_gain 2.65 0.05 0.65 -0.05]
} -result {20.0000}

test plateau-gain-equal {two plateaus at one difference fail} -body {
    wake::plateau_gain 2.65 0.05 2.65 0.05
} -returnCodes error -match glob -result {*same input difference}

test gain-diff-order {a model 0.1% high reads +0.1, swapped reads about -0.1} -body {
    list [format %.4f [model::gain_diff 20.02 20.0]] [format %.4f [model::gain_diff 20.0 20.02]]
} -result {0.1000 -0.0999}

test gain-diff-zero {a zero transistor gain fails} -body {
    model::gain_diff 20.0 0.0
} -returnCodes error -match glob -result {*zero}

test gain-diff-garbled {a gain that is no number fails} -body {
    model::gain_diff 20.0 abc
} -returnCodes error -match glob -result {*not a finite number*}

test chop-diff-sign {a transistor chopped slope of the wrong sign reads -200%} -body {
    format %.1f [model::gain_diff 100.0 -100.0]
} -result -200.0

test chop-slope {the chopped slope is taken from the figures} -body {
    model::chop_slope [dict create chop_slope 99.7 reading_high 0.8973] "the chop measurement"
} -result 99.7

test chop-slope-missing {figures without the chopped slope fail} -body {
    model::chop_slope [dict create reading_high 0.8973] "the chop measurement"
} -returnCodes error -result {the chop measurement gives no chop_slope}

test chop-slope-garbled {a chopped slope that is no number fails} -body {
    model::chop_slope [dict create chop_slope nan] "the chop measurement"
} -returnCodes error -match glob -result {*chop_slope is not a finite number*}

test chop-script-missing {a missing chop measurement fails} -body {
    set saved $model::chop_script
    set model::chop_script tests/cases/no_such_chop.tcl
    set code [catch {model::load_chop} message]
    set model::chop_script $saved
    list $code $message
} -result [list 1 "no chop measurement [file join $root tests cases no_such_chop.tcl]"]

test chop-script-empty {a chop measurement without run_figures fails} -body {
    set saved $model::chop_script
    set model::chop_script tests/cases/model_chop_empty.tcl
    set code [catch {model::load_chop} message]
    set model::chop_script $saved
    list $code [string match "*defines no chop::run_figures" $message]
} -result {1 1}

puts "model: wake runs"

set reads [model::wake_reads [wake_table] $timing]

test reads-gain {the plateau reads give 20.2} -body {
    format %.4f [dict get $reads gain]
} -result {20.2000}

test reads-wake {the wake time is 0.4 us * ln(200), counted from the clamp release} -body {
    format %.4f [expr {1e6 * [dict get $reads wake_s]}]
} -result [format %.4f [expr {0.4 * log(200.0)}]]

test reads-late-ready {READY after the first plateau fails} -body {
    model::wake_reads [wake_table 15e-6] $timing
} -returnCodes error -match glob -result {*after the first plateau*}

test reads-short-run {a run that ends early fails} -body {
    model::wake_reads [wake_table] [dict replace $timing t_stop 30e-6]
} -returnCodes error -match glob -result {*before*}

# Timing of the case tables: PD release at 1 us, first plateau to 5 us, run to 6 us
# CLAMP falls at 2 us and OUT steps from REF to 2.65 V.
set table_timing [dict create t_clock 100e-9 t_release 1e-6 t_move 5e-6 t_stop 6e-6]

proc table_wake {name} {
    global cases table_timing
    dict get [model::wake_reads [meas::read_table [file join $cases $name]] $table_timing] wake_s
}

test wake-code {a wake run at the bench's code passes, 2.0 reading as 2} -body {
    list [model::check_wake_code [dict create t_move 18e-6 gain_code 2.0] 2] [model::check_wake_code [dict create gain_code 0] 0]
} -result {{} {}}

test wake-code-other {a wake run at another code fails} -body {
    model::check_wake_code [dict create gain_code 0] 2
} -returnCodes error -result {the wake run echoes gain code '0', not 2}

test wake-code-garbled {a gain code that is no number fails} -body {
    model::check_wake_code [dict create gain_code two] 2
} -returnCodes error -result {the wake run echoes gain code 'two', not 2}

test wake-code-missing {a wake run that echoes no code fails} -body {
    model::check_wake_code [dict create t_move 18e-6] 1
} -returnCodes error -result {the wake run echoes no gain code}

test table-wake {OUT enters 2.65 V +- 5 mV at 3.4167 us and 2.9167 us, 1.4167 and 0.9167 us after CLAMP falls} -body {
    list [format %.4f [expr {1e6 * [table_wake model_wake_table.txt]}]] \
        [format %.4f [expr {1e6 * [table_wake model_wake_table_fast.txt]}]]
} -result {1.4167 0.9167}

test table-gain {the case table reads a gain of 20.02 at READY} -body {
    format %.4f [dict get [model::wake_reads [meas::read_table [file join $cases model_wake_table.txt]] $table_timing] gain]
} -result 20.0200

test wake-diff-orders {a model that wakes 0.5 us later reads +0.5 us, and -0.5 us the other way round} -body {
    set slow [table_wake model_wake_table.txt]
    set fast [table_wake model_wake_table_fast.txt]
    list [format %.4f [model::wake_diff $slow $fast]] [format %.4f [model::wake_diff $fast $slow]]
} -result {0.5000 -0.5000}

test wake-diff-garbled {a wake time that is no number fails} -body {
    model::wake_diff 2.1e-6 -nan
} -returnCodes error -match glob -result {*transistor_wake is not a finite number*}

test table-garbled {a table with a garbled OUT sample fails} -body {
    table_wake model_wake_table_garbled.txt
} -returnCodes error -match glob -result {*'2.6.46' is not a number}

test table-missing {a testbench that wrote no table fails} -body {
    table_wake no_such_model_wake.txt
} -returnCodes error -match glob -result {no data file *no_such_model_wake.txt}

test table-no-clamp {a table without CLAMP fails} -body {
    model::wake_reads [dict remove [meas::read_table [file join $cases model_wake_table.txt]] clamp] $table_timing
} -returnCodes error -match glob -result {no column clamp *}

# A model table on the case timing, sampled every 10 ns: OUT held at REF until
# CLAMP falls at 2 us, then the settled path plus a 1 V gap that shrinks to 1/200
# in 1.2 us. With a 5 mV band OUT settles exactly WAKE_S after the clamp opens.
proc fit_table {path_of} {
    set table [dict create time {} vout {} vref {} vdiff {} ready {} clamp {} dvdd {} vsettled {}]
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 1e-8}]
        set path [expr {$t > 5.01e-6 ? 0.65 : [{*}$path_of $t]}]
        if {$t < 2.0e-6} {
            set out 1.65
        } elseif {$t > 5.01e-6} {
            set out 0.65
        } else {
            set out [expr {$path - pow(200.0, -($t - 2.0e-6) / 1.2e-6)}]
        }
        dict lappend table time $t
        dict lappend table vout $out
        dict lappend table vref 1.65
        dict lappend table vdiff [expr {$t > 5.01e-6 ? -0.05 : 0.05}]
        dict lappend table ready [expr {$t >= 4.02e-6 ? 1.2 : 0.0}]
        dict lappend table clamp [expr {$t > 1.0e-6 && $t < 2.0e-6 ? 1.2 : 0.0}]
        dict lappend table dvdd 1.2
        dict lappend table vsettled $path
    }
    return $table
}

proc flat_path {t} {
    return 2.65
}

proc slow_path {t} {
    return [expr {$t < 2.0e-6 ? 2.55 : 2.65 - 0.1 * exp(-($t - 2.0e-6) / 1e-6)}]
}

test wake-fit-known {a flat settled path and a 1 V gap fit WAKE_S to the target, 1.2 us and 0.6 us} -body {
    set table [fit_table flat_path]
    list [format %.3f [expr {1e6 * [model::fit_wake $table $table_timing 1.2e-6 1e-8]}]] \
        [format %.3f [expr {1e6 * [model::fit_wake $table $table_timing 0.6e-6 1e-8]}]]
} -result {1.200 0.600}

test wake-fit-slow-path {a settled path slower than the target gives the one-step WAKE_S} -body {
    model::fit_wake [fit_table slow_path] $table_timing 1.0e-6 1e-8
} -result 1e-8

test wake-fit-no-path {a table without the settled path fails} -body {
    model::fit_wake [dict remove [fit_table flat_path] vsettled] $table_timing 1.2e-6 1e-8
} -returnCodes error -match glob -result {no column vsettled *}

test wake-fit-no-target {a transistor wake time that is not positive fails} -body {
    model::fit_wake [fit_table flat_path] $table_timing 0.0 1e-8
} -returnCodes error -result {the transistors' wake time 0.0 is not positive}

test table-leaves-band {OUT out of the band again at 4 us enters it for good at 4.0125 us} -body {
    set table [meas::read_table [file join $cases model_wake_table.txt]]
    dict set table vout [lmap t [dict get $table time] value [dict get $table vout] {
        expr {$t == 4.0e-6 ? 2.64 : $value}
    }]
    format %.4f [expr {1e6 * [dict get [model::wake_reads $table $table_timing] wake_s]}]
} -result 2.0125

puts "model: testbench output and parameters"

test figures-read {name = value lines are read} -body {
    set figures [model::read_figures "model: start\nout_ready = 2.65\n vd_end = -5e-02 \n" {out_ready vd_end}]
    list [dict get $figures out_ready] [dict get $figures vd_end]
} -result {2.65 -5e-02}

test figures-missing {a missing read fails} -body {
    model::read_figures "out_ready = 2.65\n" {out_ready vd_end}
} -returnCodes error -match glob -result {*printed no vd_end}

test figures-garbled {a nan read fails} -body {
    model::read_figures [slurp [file join $cases model_tb_garbled.txt]] {ready_s out_ready vd_ready out_end vd_end}
} -returnCodes error -match glob -result {*out_end is not a finite number*}

set sample_params [dict create STAGE1_GAIN 10 DIFF_GAIN 2 OFFSET_V -5e-5 DIFF_OFFSET_V 2e-4 POLE_HZ 9e5 SECOND_POLE_HZ 2.5e6 DELAY_S 3e-8 \
    NOISE_V_RTHZ 3e-8 WAKE_S 2e-7 STEP_S 1e-8 SEED 1]
set sample_wake [dict create t_clock 1e-7 t_release 4e-6 t_move 1.4e-5 t_stop 2e-5 t_edge 2e-8 \
    vcm1 0.8 vd1 0.05 vcm2 1.4 vd2 -0.05 ref 1.65]

test params-file {the three headers hold every name once} -body {
    set dir [file join $scratch params]
    file mkdir $dir
    model::write_params $dir $sample_params $sample_wake {1e5 2e5} tt 2
    set counts {}
    foreach name {model_params model_wake model_tones} {
        lappend counts [llength [regexp -all -inline -line {^localparam} [slurp [file join $dir $name.svh]]]]
    }
    set text [slurp [file join $dir model_params.svh]]
    list $counts [regexp -inline -line {^localparam int GAIN_CODE .*$} $text] \
        [regexp -inline -line {^localparam real TONE_HZ .*$} [slurp [file join $dir model_tones.svh]]]
} -result {{12 10 2} {{localparam int GAIN_CODE = 2;}} {{localparam real TONE_HZ [TONE_COUNT] = '{1.000000000e+05, 2.000000000e+05};}}}

test params-missing {a missing parameter fails} -body {
    model::write_params $scratch [dict create STAGE1_GAIN 10] {} {1e5} tt 0
} -returnCodes error -match glob -result {*DIFF_GAIN*}

test params-no-tones {a run without tones fails} -body {
    model::write_params $scratch $sample_params $sample_wake {} tt 0
} -returnCodes error -result {no tones for the frequency run}

puts "model: the command outside signoff"

test command-no-env {the command fails without the signoff environment} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set code [catch {exec tclsh [file join $root tcl model_bench.tcl] 2>@1} output]
    array set env $saved
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test command-no-stage1 {a sign-off netlist without the first stage fails} -body {
    set dir [file join $scratch command]
    file mkdir $dir
    set channel [open [file join $dir cells.spice] w]
    puts $channel ".subckt wigsa_opamp a b\n.ends wigsa_opamp"
    close $channel
    set code [catch {exec env SIGNOFF_DIR=$dir SIGNOFF_HEADER=[file join $dir header.spice] \
        SIGNOFF_NETLIST=[file join $dir cells.spice] SIGNOFF_CORNER=tt \
        tclsh [file join $root tcl model_bench.tcl] 2>@1} output]
    list $code [string match "*defines no wigsa_stage1*" $output]
} -result {1 1}

puts "model: Verilator run of the model"

# Build the known-answer testbench; a missing verilator fails here
set objects [file join $scratch check_obj]
file delete -force $objects
set build_code [catch {exec verilator --binary --timing -Wall --build-jobs 1 -Mdir $objects \
    --top-module model_check_tb -o model_check_tb \
    [file join $cases model_check_tb.sv] [file join $root model wigsa_model.sv] 2>@1} build_output]
set run_code 1
set check [dict create]
if {!$build_code} {
    set run_code [catch {exec [file join $objects model_check_tb] 2>@1} run_output]
    if {!$run_code} {
        set check [model::read_figures $run_output {off_dev clamped_dev wake_half_share wake_full_share
            settled_dev pole_share swapped_dev reclamped_dev off_unclamped_dev noise_mean noise_sigma twin_gap
            other_correlation direct_dev crossed_dev redirect_dev chopped_reading}]
        regexp -line {^code_dev = (.*)$} $run_output -> code_devs
        regexp -line {^wake_code_share = (.*)$} $run_output -> wake_shares
    }
}

test verilator-build {verilator builds and runs the model} -body {
    list $build_code $run_code
} -result {0 0}

test model-off {OUT is REF with the bias off, clamped or not} -body {
    list [dict get $check off_dev] [dict get $check off_unclamped_dev]
} -result {0.000000000e+00 0.000000000e+00}

test model-clamp {OUT is REF while CLAMP is high, also when clamped again} -body {
    list [dict get $check clamped_dev] [dict get $check reclamped_dev]
} -result {0.000000000e+00 0.000000000e+00}

test model-gain {OUT - REF is 20 (+50 mV + 1 mV), then 20 (-50 mV + 1 mV)} -body {
    list [format %.6f [dict get $check settled_dev]] [format %.6f [dict get $check swapped_dev]]
} -result {1.020000 -0.980000}

test model-wake {the clamp error falls to 1/sqrt(200) at WAKE_S / 2 and to 0.5% at WAKE_S} -body {
    list [format %.4f [dict get $check wake_half_share]] [format %.5f [dict get $check wake_full_share]]
} -result [list [format %.4f [expr {1.0 / sqrt(200.0)}]] 0.00500]

test model-pole {16 steps of 10 ns at 1 MHz move 1 - exp(-0.32 pi) of the step} -body {
    format %.4f [dict get $check pole_share]
} -result [format %.4f [expr {1.0 - exp(-0.32 * acos(-1.0))}]]

# The filtered noise of the discrete pole is 20 * 20 nV * sqrt(0.5 / 10 ns) * sqrt(a / (2 - a)).
test model-noise {20 nV/rtHz at gain 20 behind a 1 MHz pole gives 0.50 mV rms within 5%} -body {
    set share [expr {1.0 - exp(-2.0 * acos(-1.0) * 1e6 * 10e-9)}]
    set expected [expr {20.0 * 20e-9 * sqrt(0.5 / 10e-9) * sqrt($share / (2.0 - $share))}]
    list [expr {abs([dict get $check noise_sigma] / $expected - 1) < 0.05}] \
        [expr {abs([dict get $check noise_mean]) < 20e-6}]
} -result {1 1}

test model-seed {one seed repeats exactly and another does not} -body {
    list [dict get $check twin_gap] [expr {abs([dict get $check other_correlation]) < 0.1}]
} -result {0.000000000e+00 1}

test model-codes {codes 00, 01, 10 and 11 give gains 20, 50, 100 and 20 at -50 mV, and 2 mV of offset} -body {
    lmap value $code_devs {format %.4f $value}
} -result {-0.9980 -2.4980 -4.9980 -0.9980}

test model-wake-codes {1 us after release codes 00, 01, 10 and 11 keep 200^(-1 us / WAKE_S) of the error, WAKE_S 1, 2, 4 and 1 us} -body {
    lmap value $wake_shares {format %.4f $value}
} -result [list 0.0050 [format %.4f [expr {200.0 ** -0.5}]] [format %.4f [expr {200.0 ** -0.25}]] 0.0050]

# The offsets add 2 * (10 * 1 mV + 4 mV) = 28 mV at OUT in both phases.
test model-chop-sign {at +50 mV OUT - REF is 1.028 direct and -1.028 + 2 * 0.028 crossed} -body {
    list [format %.6f [dict get $check direct_dev]] [format %.6f [dict get $check crossed_dev]] \
        [format %.6f [dict get $check redirect_dev]]
} -result {1.028000 -0.972000 1.028000}

test model-chop-reading {half the difference of the two phases is 20 * 50 mV, free of offset} -body {
    format %.6f [dict get $check chopped_reading]
} -result 1.000000

puts "model: Verilator runs of the bench testbenches"

# Known parameters: stage 1 gain 25 at code 01, poles at 1 MHz and 3 MHz, a delay of
# 3.5 steps, a wake of 20.5 steps, no noise
set known_params [dict create STAGE1_GAIN 25 DIFF_GAIN 2 OFFSET_V 0 DIFF_OFFSET_V 0 POLE_HZ 1e6 SECOND_POLE_HZ 3e6 DELAY_S 35e-9 \
    NOISE_V_RTHZ 0 WAKE_S 2.05e-7 STEP_S 1e-8 SEED 1]
set known_wake [dict create t_clock 1e-7 t_release 4e-6 t_move 1.8e-5 t_stop 2.4e-5 t_edge 2e-8 \
    vcm1 0.8 vd1 0.018 vcm2 1.4 vd2 -0.018 ref 1.65]
set known_tones {1e5 5e5 1e6 2e6}
set known_dir [file join $scratch known]
file mkdir $known_dir
model::write_params $known_dir $known_params $known_wake $known_tones tt 1

test tone-run {the frequency run gives the model's gain and lag as the fit computes them} -body {
    set output [model::verilate $known_dir model_tone_tb [list [file join $root bench model_tone_tb.sv] \
        [file join $root model wigsa_model.sv]]]
    set gaps {}
    foreach tone [model::read_tones $output [llength $known_tones]] {
        lassign $tone f gain lag
        lassign [model::model_response $f 1e6 3e6 35e-9 1e-8] magnitude expected
        lappend gaps [expr {abs($gain / (50.0 * $magnitude) - 1) < 1e-3 && abs($lag - $expected) < 0.05}]
    }
    set gaps
} -result {1 1 1 1}

set known_timing [dict filter $known_wake key t_clock t_release t_move t_stop]

test wake-run {the wake testbench reads gain 50 at code 01 through the sequencer} -body {
    file delete -force [file join $known_dir model_wake.txt]
    set output [model::verilate $known_dir model_tb [list [file join $root bench model_tb.sv] \
        [file join $root rtl wigsa_seq.sv] [file join $root model wigsa_model.sv]]]
    set figures [model::read_figures $output {ready_s out_ready vd_ready out_end vd_end}]
    dict with figures {}
    format %.4f [wake::plateau_gain $out_ready $vd_ready $out_end $vd_end]
} -result 50.0000

# The first edge after CLAMP falls comes 5 ns later and the 21st brings the error
# under 0.5%, so OUT enters the band 205 ns after CLAMP falls.
test wake-run-table {the testbench's table gives a wake time of 0.205 us and a gain of 50} -body {
    set model_reads [model::wake_reads [meas::read_table [file join $known_dir model_wake.txt]] $known_timing]
    list [format %.3f [expr {1e6 * [dict get $model_reads wake_s]}]] [format %.3f [dict get $model_reads gain]]
} -result {0.205 50.000}

test wake-run-clamp {the table's CLAMP falls on the sequencer edge 3.25 us after PD} -body {
    set model_reads [model::wake_reads [meas::read_table [file join $known_dir model_wake.txt]] $known_timing]
    format %.4f [expr {1e6 * ([dict get $model_reads t_clamp] - [dict get $known_wake t_release])}]
} -result 3.2500

# Known parameters with offsets of 0.3 mV and -2 mV, which the readings must cancel
set chop_dir [file join $scratch chop]
file mkdir $chop_dir
model::write_params $chop_dir [dict replace $known_params OFFSET_V 3e-4 DIFF_OFFSET_V -2e-3] $known_wake $known_tones tt 1

test chop-run {the chopped readings at code 01 are 50 times +-18 mV, their slope 50} -body {
    set output [model::verilate $chop_dir model_chop_tb [list [file join $root bench model_chop_tb.sv] \
        [file join $root model wigsa_model.sv]]]
    set figures [model::read_figures $output {chop_slope reading_high reading_low vd_high vd_low direct_high crossed_high}]
    lmap name {chop_slope reading_high reading_low vd_high vd_low direct_high crossed_high} {
        format %.6f [dict get $figures $name]
    }
} -result {50.000000 0.900000 -0.900000 0.018000 -0.018000 0.911000 -0.889000}

test chop-run-code2 {the readings at code 10 are taken at +-9 mV} -body {
    set dir [file join $scratch chop2]
    file mkdir $dir
    model::write_params $dir [dict replace $known_params STAGE1_GAIN 50 POLE_HZ 3e5] $known_wake $known_tones tt 2
    set output [model::verilate $dir model_chop_tb [list [file join $root bench model_chop_tb.sv] \
        [file join $root model wigsa_model.sv]]]
    set figures [model::read_figures $output {chop_slope reading_high vd_high}]
    lmap name {chop_slope reading_high vd_high} {format %.6f [dict get $figures $name]}
} -result {100.000000 0.900000 0.009000}

cleanupTests
