# WIGSA model bench

source [file join [file dirname [info script]] wake_figures.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable wake_deck bench/wake.sp
    variable testbench bench/model_tb.sv
    variable tone_testbench bench/model_tone_tb.sv
    variable chop_testbench bench/model_chop_tb.sv
    variable chop_deck bench/chop.sp
    variable chop_script tcl/chop.tcl
    variable fixture bench/awake_fixture.inc
    variable higher_cells {wigsa_diffamp wigsa_bias wigsa_refbuf wigsa_amp}
    variable needed_cells {wigsa_opamp wigsa_stage1}
    variable wake_names {t_clock t_release t_move t_stop t_edge vcm1 vd1 vcm2 vd2}
    variable wake_fit_steps 40
    variable bias_current 10e-6
    variable step_s 10e-9
    variable seed 1
    variable noise_band {10.0 100e3}
    variable unit_string {w=4u l=40u}
    variable tap_names {tap22 tap24 tap25 tap26 tap27}
    variable stage1_nodes {VDDA vdda VSS 0 INP inp INN inn O1 v1 O2 v2 V1 v1 V2 v2 IB1 ib1 IB2 ib2 PD pd PD_N pd_n
        TAP22 tap22 TAP24 tap24 TAP25 tap25 TAP26 tap26 TAP27 tap27 CHOP_D chop_d CHOP_X chop_x}
    variable tap_levels {0 {1 0 0 0 1} 1 {0 1 0 1 0} 2 {0 1 1 0 0}}
    variable tone_span 30.0
    variable ratio_grid {1.02 1000.0 120}
    variable longest_delay_steps 60
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Read a SPICE number with its scale suffix (100n, 4u, 1.65, 2MEG)
proc model::spice_number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    if {$suffix in {"" v a s hz ohm}} {
        return [expr {double($mantissa)}]
    }
    foreach {name scale} $suffixes {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "'$text' has an unknown scale suffix"
}

# Read the gain code that signoff sets, 0 when it sets none
# signoff writes the code as a number, so 2.0 reads as 2.
proc model::gain_code {value} {
    if {$value eq ""} {
        return 0
    }
    if {![string is double -strict $value] || $value != round($value) || $value < 0 || $value > 2} {
        error "SIGNOFF_GAIN_CODE is '$value', not 0, 1 or 2"
    }
    return [expr {int(round($value))}]
}

# Set the deck's gain code
proc model::with_gain_code {text code what} {
    set count [regsub -all -line -nocase {^(\s*\.param\s+gain_code\s*=\s*)\S+} $text "\\1$code" text]
    if {$count != 1} {
        error "$what has $count .param gain_code lines, not one"
    }
    return $text
}

# Type out a deck that has ngspice evaluate the named parameters
# Only the .param lines of the deck are kept, so that every expression, the gain
# code's included, is read as the bench reads it.
proc model::probe_deck {text header names} {
    set lines [list "* WIGSA parameter probe"]
    if {$header ne ""} {
        lappend lines ".include $header"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend lines $line
        }
    }
    foreach name $names {
        lappend lines ".csparam probe_$name=\{$name\}"
    }
    lappend lines .control
    foreach name $names {
        lappend lines "echo \"probe $name \$&probe_$name\""
    }
    # Leave before batch mode looks for an analysis, which the probe has none of
    lappend lines "quit 0" .endc .end
    return [join $lines \n]
}

# Read the probe's "probe NAME VALUE" lines
proc model::read_probe {text names} {
    set numbers [dict create]
    foreach {line name value} [regexp -all -inline -line {^probe (\w+) (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "the probe gives $name as '$value', not a number"
        }
        dict set numbers $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $numbers $name]} {
            error "the probe gives no value for $name"
        }
    }
    return $numbers
}

# Take the REF level from the deck's source line
proc model::ref_level {text} {
    if {![regexp -line -nocase {^\s*vref\s+\S+\s+0\s+(?:dc\s+)?(\S+)\s*$} $text -> level]} {
        error "the wake deck has no plain vref source"
    }
    return [spice_number $level]
}

# List the subcircuits that a netlist defines
proc model::defined_cells {text} {
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Read the ports of one subcircuit, continuation lines included
proc model::cell_ports {text cell} {
    set text [regsub -all {\n\s*\+} $text " "]
    set found [regexp -all -inline -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text]
    if {[llength $found] != 2} {
        error "the netlist defines $cell [expr {[llength $found] / 2}] times, not once"
    }
    set ports {}
    foreach word [regexp -all -inline {\S+} [lindex $found 1]] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports [string toupper $word]
    }
    return $ports
}

# Connect the first stage's ports to the nodes of its deck
proc model::stage1_instance {ports} {
    variable stage1_nodes
    set nodes {}
    foreach port $ports {
        if {![dict exists $stage1_nodes $port]} {
            error "wigsa_stage1 has the port $port, which its deck does not drive"
        }
        lappend nodes [dict get $stage1_nodes $port]
    }
    return "xstage1 [join $nodes] wigsa_stage1"
}

# Resolve one include of a bench
# A listed cell is dropped and any other file gets its absolute path. A file that
# includes others is typed in with its own includes resolved, because ngspice reads
# a nested relative path from the run folder.
proc model::include_lines {path what listed dropped_name} {
    variable root
    upvar 1 $dropped_name dropped
    set cell [string tolower [file rootname [file tail $path]]]
    if {$cell in $listed} {
        lappend dropped $cell
        return {}
    }
    if {[file pathtype $path] ne "absolute"} {
        set path [file join $root $path]
    }
    if {![file readable $path]} {
        error "$what includes $path, which cannot be read"
    }
    set text [meas::read_file $path]
    if {![regexp -line -nocase {^\s*\.include\s} $text]} {
        return [list ".include $path"]
    }
    set lines [list "* typed in from $path"]
    foreach line [split [string trimright $text] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> inner]} {
            lappend lines {*}[include_lines $inner $what $listed dropped]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Build a deck from its bench at a gain code
# The listed cells come from the sign-off netlist, so their own includes go, and the
# sign-off header and netlist take the place of the first include. A bench with the
# sequencer in d_cosim gets the compiled copy vvp, and one without must name none.
proc model::bench_deck {text what listed header netlist code {vvp {}}} {
    set text [with_gain_code $text $code $what]
    set lines {}
    set dropped {}
    set placed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            if {!$placed} {
                lappend lines ".include $header" ".include $netlist"
                set placed 1
            }
            lappend lines {*}[include_lines $path $what $listed dropped]
        } else {
            lappend lines $line
        }
    }
    if {!$placed} {
        error "$what has no .include lines"
    }
    foreach cell $listed {
        if {$cell ni $dropped} {
            error "$what does not include the listed cell $cell"
        }
    }

    # Point d_cosim at the compiled sequencer
    set cosim 0
    set lines [lmap line $lines {
        if {[string match -nocase *sim_args=* $line]} {
            incr cosim [regsub {sim_args=\[[^\]]*\]} $line "sim_args=\[\"$vvp\"\]" line]
        }
        set line
    }]
    set wanted [expr {$vvp eq "" ? 0 : 1}]
    if {$cosim != $wanted} {
        error "$what has $cosim d_cosim sim_args, not [expr {$wanted ? "one" : "none"}]"
    }
    return [join $lines \n]
}

# Type out an rppd unit string
proc model::unit_string {name from to count} {
    variable unit_string
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        set left [expr {$i == 1 ? $from : "${name}_[expr {$i - 1}]"}]
        set right [expr {$i == $count ? $to : "${name}_$i"}]
        lappend lines "x${name}_$i $left $right 0 rppd $unit_string"
    }
    return [join $lines \n]
}

# Fit slope and input-referred offset over a window of a sweep
proc model::gain_offset {xs ys range} {
    lassign [meas::window $xs $ys -$range $range] xw yw
    if {[llength $xw] < 5} {
        error "fewer than five sweep points within +-$range"
    }
    lassign [meas::fit $xw $yw] slope intercept
    if {$slope == 0} {
        error "the sweep has no slope"
    }
    return [list $slope [expr {$intercept / $slope}]]
}

# Find the -3 dB frequency below the first point's gain
# Gain is interpolated against log frequency between the two points around the level.
proc model::corner_frequency {freqs gains} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gains]} {
        error "a response needs two or more frequency, gain pairs"
    }
    set reference [lindex $gains 0]
    if {$reference <= 0} {
        error "the response starts at a gain of $reference"
    }
    set level [expr {$reference / sqrt(2.0)}]
    set previous_f {}
    foreach f $freqs g $gains {
        if {$f <= 0} {
            error "frequency $f is not positive"
        }
        if {$previous_f ne "" && $previous_g > $level && $g <= $level} {
            set share [expr {($previous_g - $level) / ($previous_g - $g)}]
            return [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
        }
        set previous_f $f
        set previous_g $g
    }
    error "the gain never falls 3 dB below $reference"
}

# Find the white density with the same power over a band
# Each interval of the spectrum is integrated as a power law, which is exact for
# white and 1/f noise alike.
proc model::band_density {freqs densities low high} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $densities]} {
        error "a spectrum needs two or more frequency, density pairs"
    }
    if {$high <= $low} {
        error "empty band $low .. $high"
    }
    if {[lindex $freqs 0] > $low * (1 + 1e-6) || [lindex $freqs end] < $high * (1 - 1e-6)} {
        error "the spectrum [lindex $freqs 0] .. [lindex $freqs end] Hz does not cover $low .. $high Hz"
    }
    set power 0.0
    set previous_f {}
    foreach f $freqs density $densities {
        if {$f <= 0 || $density <= 0} {
            error "spectrum point $f Hz, $density is not positive"
        }
        set psd [expr {$density * $density}]
        if {$previous_f ne ""} {
            if {$f <= $previous_f} {
                error "frequencies do not rise at $f Hz"
            }
            set from [expr {max($previous_f, $low)}]
            set to [expr {min($f, $high)}]
            if {$to > $from} {
                set exponent [expr {log($psd / $previous_psd) / log($f / $previous_f)}]
                set scale [expr {$previous_psd / $previous_f ** $exponent}]
                if {abs($exponent + 1.0) < 1e-9} {
                    set power [expr {$power + $scale * log($to / $from)}]
                } else {
                    set power [expr {$power + $scale * ($to ** ($exponent + 1) - $from ** ($exponent + 1)) / ($exponent + 1)}]
                }
            }
        }
        set previous_f $f
        set previous_psd $psd
    }
    return [expr {sqrt($power / ($high - $low))}]
}

# Model gain against transistor gain, in percent
proc model::gain_diff {model_gain transistor_gain} {
    meas::check_finite model_gain $model_gain
    meas::check_finite transistor_gain $transistor_gain
    if {$transistor_gain == 0} {
        error "the transistor gain is zero"
    }
    return [expr {100.0 * ($model_gain / $transistor_gain - 1.0)}]
}

# Read a wake run: gain from the plateaus and wake time after the clamp
# The transistors' table and the model's are read alike, so both wake times run
# from the CLAMP edge to OUT's entry into 0.5% of its own step.
proc model::wake_reads {table timing} {
    set reads [wake::reads $table $timing]
    dict set reads wake_s [wake::settle $table $timing [dict get $reads t_clamp]]
    return $reads
}

# Check that the wake run ran at the bench's gain code
proc model::check_wake_code {timing code} {
    if {![dict exists $timing gain_code]} {
        error "the wake run echoes no gain code"
    }
    set echoed [dict get $timing gain_code]
    if {![string is double -strict $echoed] || $echoed != $code} {
        error "the wake run echoes gain code '$echoed', not $code"
    }
}

# Fit the model's wake time to the transistors'
# The model's OUT after the clamp opens is its settled path plus the gap caught at
# the clamp, which shrinks to 1/200 in WAKE_S. The settled path still carries the
# first stage's slow pole at code 10, so WAKE_S is searched for, from a model run's
# settled path, until OUT enters the transistors' band at the transistors' time.
# Returns the shortest WAKE_S of one step when the path alone is slower.
proc model::fit_wake {table timing target_s step_s} {
    variable wake_fit_steps
    meas::check_finite target_wake $target_s
    if {$target_s <= 0} {
        error "the transistors' wake time $target_s is not positive"
    }
    set reads [wake::reads $table $timing]
    set t_clamp [dict get $reads t_clamp]
    set t_move [dict get $timing t_move]
    set ts [meas::column $table time]
    set out [meas::column $table vout]
    set settled [meas::column $table vsettled]
    set final [meas::value_at $ts $out $t_move]
    set band [expr {$::wake::settle_share * abs($final - [meas::value_at $ts [meas::column $table vref] $t_move])}]
    set gap {}
    foreach t $ts y $out path $settled {
        if {$t >= $t_clamp} {
            set gap [expr {$y - $path}]
            break
        }
    }
    if {$gap eq ""} {
        error "the model's table has no sample after the clamp opens"
    }
    lassign [meas::window $ts $settled $t_clamp $t_move] window_ts window_path
    set low $step_s
    set high [expr {20.0 * $target_s}]
    if {[fitted_settle $window_ts $window_path $t_clamp $gap $low $final $band] >= $target_s} {
        return $low
    }
    for {set i 0} {$i < $wake_fit_steps} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[fitted_settle $window_ts $window_path $t_clamp $gap $middle $final $band] < $target_s} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Settling time of the settled path plus a gap that shrinks to 1/200 in wake_s
# A trial that is still outside the band when the plateau ends counts as slower
# than any time inside it.
proc model::fitted_settle {ts path t_clamp gap wake_s final band} {
    set ys {}
    foreach t $ts y $path {
        lappend ys [expr {$y + $gap * pow(200.0, -($t - $t_clamp) / $wake_s)}]
    }
    if {abs([lindex $ys end] - $final) > $band} {
        return [expr {[lindex $ts end] - $t_clamp}]
    }
    return [meas::settle_time $ts $ys $t_clamp $final $band]
}

# Model wake time less the transistors', in us
proc model::wake_diff {model_s transistor_s} {
    meas::check_finite model_wake $model_s
    meas::check_finite transistor_wake $transistor_s
    return [expr {1e6 * ($model_s - $transistor_s)}]
}

# Load the measurement of the chopped readings
# It is sourced at run time, so that the bench fails, and its tests do not, while
# the measurement is missing.
proc model::load_chop {} {
    variable root
    variable chop_script
    set path [file join $root $chop_script]
    if {![file readable $path]} {
        error "no chop measurement $path"
    }
    uplevel #0 [list source $path]
    if {[info commands ::chop::run_figures] eq ""} {
        error "$path defines no chop::run_figures"
    }
}

# Take the chopped slope from the chop measurement's figures
proc model::chop_slope {figures what} {
    if {![dict exists $figures chop_slope]} {
        error "$what gives no chop_slope"
    }
    set slope [dict get $figures chop_slope]
    meas::check_finite chop_slope $slope
    return $slope
}

# Read "name = value" lines of a run's output
proc model::read_figures {text names} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
        meas::check_finite $name [dict get $figures $name]
    }
    return $figures
}

# Write one generated SystemVerilog header
proc model::write_header {path corner code lines} {
    set channel [open $path w]
    puts $channel "// Generated by tcl/model_bench.tcl at corner $corner, gain code $code, do not edit"
    puts $channel [join $lines \n]
    close $channel
}

# Write the model parameters, the wake timing and the tones as SystemVerilog
proc model::write_params {dir params wake tones corner code} {
    set lines {}
    foreach name {STAGE1_GAIN DIFF_GAIN OFFSET_V DIFF_OFFSET_V POLE_HZ SECOND_POLE_HZ DELAY_S NOISE_V_RTHZ WAKE_S STEP_S} {
        lappend lines [format "localparam real %s = %.9e;" $name [dict get $params $name]]
    }
    lappend lines [format "localparam int SEED = %d;" [dict get $params SEED]]
    lappend lines [format "localparam int GAIN_CODE = %d;" $code]
    write_header [file join $dir model_params.svh] $corner $code $lines

    set lines {}
    foreach name {t_clock t_release t_move t_stop t_edge vcm1 vd1 vcm2 vd2 ref} {
        lappend lines [format "localparam real %s = %.9e;" [string toupper $name] [dict get $wake $name]]
    }
    write_header [file join $dir model_wake.svh] $corner $code $lines

    if {[llength $tones] == 0} {
        error "no tones for the frequency run"
    }
    set values [lmap f $tones {format %.9e $f}]
    write_header [file join $dir model_tones.svh] $corner $code [list \
        "localparam int TONE_COUNT = [llength $tones];" \
        "localparam real TONE_HZ \[TONE_COUNT\] = '\{[join $values {, }]\};"]
}

# Build a testbench with the model in Verilator and run it in the run folder
proc model::verilate {dir top sources} {
    set dir [file normalize $dir]
    set objects [file join $dir ${top}_obj]
    file delete -force $objects
    puts "model: verilator $top"
    if {[catch {exec verilator --binary --timing -Wall --build-jobs 1 -Mdir $objects -I$dir \
            --top-module $top -o $top {*}$sources >& [file join $dir $top.verilator.log]} message]} {
        error "verilator failed on $top: $message (see $top.verilator.log)"
    }
    set here [pwd]
    cd $dir
    set failed [catch {exec [file join $objects $top] 2>@1} output]
    cd $here
    if {$failed} {
        error "the testbench $top failed: $output"
    }
    return $output
}

# Run one ngspice deck in the run folder
# ngspice exits with 0 after most errors, so its log is searched as well.
proc model::ngspice {dir deck outputs} {
    foreach output $outputs {
        file delete -force [file join $dir $output]
    }
    set log [file rootname $deck].log
    puts "model: ngspice $deck"
    set start [clock seconds]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice $deck failed: $message (see $log)"
    }
    set text [meas::read_file [file join $dir $log] "ngspice log"]
    foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)no such vector} {(?i)cannot open}} {
        if {[regexp -line -- "$pattern.*\$" $text found]} {
            error "ngspice $deck: [string trim $found] (see $log)"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $dir $output]]} {
            error "ngspice $deck wrote no $output (see $log)"
        }
    }
    puts "model: $deck took [expr {[clock seconds] - $start}] s"
    return $text
}

# Start a deck with the corner header, the sign-off netlist and the higher cells
proc model::deck_head {title header netlist cells} {
    variable root
    set lines [list "* $title" ".include $header" ".include $netlist"]
    foreach cell $cells {
        lappend lines ".include [file join $root spice $cell.sp]"
    }
    return [join $lines \n]
}

# Type out a control block that sweeps a source at both common modes
# Each sweep writes its two named expressions to NAME_low.txt and NAME_high.txt.
proc model::sweep_control {name source span step high x y} {
    set lines {.control {set num_threads=1} {set wr_singlescale} {set wr_vecnames}}
    foreach end {low high} {
        if {$end eq "high"} {
            lappend lines "alter vcm dc = $high"
        }
        lappend lines "dc $source -$span $span $step"
        foreach pair [list $x $y] {
            lappend lines "let [lindex $pair 0] = [lindex $pair 1]"
        }
        lappend lines "wrdata ${name}_$end.txt [lindex $x 0] [lindex $y 0]"
    }
    lappend lines .endc
    return [join $lines \n]
}

# Drive the tap switches of a gain code at VDDA level
proc model::tap_sources {code} {
    variable tap_names
    variable tap_levels
    if {![dict exists $tap_levels $code]} {
        error "no tap levels for gain code $code"
    }
    set lines {}
    foreach name $tap_names level [dict get $tap_levels $code] {
        lappend lines "v$name $name 0 [expr {$level ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

# Deck of the first stage alone
# The sinks deliver what the bias cell's unit mirrors of the 10 uA reference do.
# V1 drives R3 and R4 to REFB and V2 drives R1 into M, which A3 holds at P.
proc model::stage1_deck {header netlist ports wake span code} {
    variable bias_current
    set ref [dict get $wake ref]
    set low [dict get $wake vcm1]
    set high [dict get $wake vcm2]
    set step [expr {$span / 10.0}]
    return [string map [list @HEAD@ [deck_head "WIGSA stage 1 alone at the difference-stage load" $header $netlist {}] \
        @BIAS@ $bias_current @REF@ $ref @LOW@ $low \
        @TAPS@ [tap_sources $code] @STAGE1@ [stage1_instance $ports] \
        @R3@ [unit_string r3 v1 p 12] @R4@ [unit_string r4 p refb 24] @R1@ [unit_string r1 v2 m 12] \
        @CONTROL@ [sweep_control stage1 vd $span $step $high {vdin {v(inp) - v(inn)}} {vstage {v(v1) - v(v2)}}]] {@HEAD@
.option reltol=1e-6 vntol=1e-9

* supplies, bias and power-down released
vdda vdda 0 {vdd}
vpd pd 0 0
vpd_n pd_n 0 {vdd}
iib1 ib1 0 @BIAS@
iib2 ib2 0 @BIAS@

* tap switches of the gain code, chopper in the direct phase
@TAPS@
vchop_d chop_d 0 {vdd}
vchop_x chop_x 0 0

* inputs
vcm cm 0 @LOW@
vd vd 0 0
einp inp cm vd 0 0.5
einn inn cm vd 0 -0.5

@STAGE1@

* difference-stage load
vrefb refb 0 @REF@
@R3@
@R4@
@R1@
em m 0 p 0 1
cwire_v1 v1 0 60f
cwire_v2 v2 0 60f

@CONTROL@

.end
}]
}

# Deck of the difference stage alone, driven over the first stage's output span
proc model::diffamp_deck {header netlist wake span} {
    variable bias_current
    set step [expr {$span / 10.0}]
    return [string map [list @HEAD@ [deck_head "WIGSA difference stage alone" $header $netlist wigsa_diffamp] \
        @BIAS@ $bias_current @REF@ [dict get $wake ref] @LOW@ [dict get $wake vcm1] \
        @CONTROL@ [sweep_control diffamp vs $span $step [dict get $wake vcm2] {vstage {v(v1) - v(v2)}} {vout {v(out) - v(refb)}}]] {@HEAD@
.option reltol=1e-6 vntol=1e-9

* supplies, bias and power-down released
vdda vdda 0 {vdd}
vpd pd 0 0
vpd_n pd_n 0 {vdd}
vfollow follow 0 0
vfollow_n follow_n 0 {vdd}
vconnect connect 0 {vdd}
vconnect_n connect_n 0 0
iib ib 0 @BIAS@
vrefb refb 0 @REF@

* first-stage outputs
vcm cm 0 @LOW@
vs vs 0 0
ev1 v1 cm vs 0 0.5
ev2 v2 cm vs 0 -0.5

xdiff vdda 0 v1 v2 refb o3 o3 out out ib pd pd_n follow follow_n connect connect_n wigsa_diffamp
cout out 0 5p

@CONTROL@

.end
}]
}

# Deck of the whole amplifier awake: AC and noise at both common modes
# The fixture comes from the run folder, where it was written at the gain code.
# Each noise run adds two plots, so the second run's spectrum is noise3.
proc model::awake_deck {header netlist wake fixture} {
    variable higher_cells
    variable noise_band
    lassign $noise_band low high
    return [string map [list @HEAD@ [deck_head "WIGSA whole amplifier, AC and noise" $header $netlist $higher_cells] \
        @FIXTURE@ $fixture @LOW@ [dict get $wake vcm1] @HIGH@ [dict get $wake vcm2] \
        @FLOW@ $low @FHIGH@ $high] {@HEAD@
.include @FIXTURE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vcm dc = @LOW@
ac dec 20 100 10Meg
let response = (v(out) - v(ref)) / (v(inp) - v(inn))
let adre = real(response)
let adim = imag(response)
wrdata ac_low.txt adre adim
noise v(out) vd dec 20 @FLOW@ @FHIGH@
setplot noise1
wrdata noise_low.txt inoise_spectrum

alter vcm dc = @HIGH@
ac dec 20 100 10Meg
let response = (v(out) - v(ref)) / (v(inp) - v(inn))
let adre = real(response)
let adim = imag(response)
wrdata ac_high.txt adre adim
noise v(out) vd dec 20 @FLOW@ @FHIGH@
setplot noise3
wrdata noise_high.txt inoise_spectrum
.endc

.end
}]
}

# Turn a complex response into magnitudes and phase lags in degrees
# The lag is unwrapped from the first point, which must lie within 45 degrees of
# zero, so that a response of the wrong sign fails.
proc model::response {reals imaginaries} {
    if {[llength $reals] < 2 || [llength $reals] != [llength $imaginaries]} {
        error "a response needs two or more real, imaginary pairs"
    }
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    set lags {}
    set previous {}
    foreach re $reals im $imaginaries {
        lappend magnitudes [expr {hypot($re, $im)}]
        set lag [expr {-180.0 / $pi * atan2($im, $re)}]
        if {$previous eq ""} {
            if {abs($lag) > 45.0} {
                error "the response starts [format %.1f $lag] degrees from zero"
            }
        } else {
            set lag [expr {$lag - 360.0 * round(($lag - $previous) / 360.0)}]
        }
        lappend lags $lag
        set previous $lag
    }
    return [list $magnitudes $lags]
}

# Find the model's magnitude and phase lag at one frequency
# The model's two poles are one-step updates, y += share (x - y), its delay is
# interpolated between two steps, and OUT holds for a step, which adds half a step.
proc model::model_response {f first second delay step} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $f * $step}]
    set steps [expr {int($delay / $step)}]
    set share [expr {$delay / $step - $steps}]
    set magnitude [expr {hypot(1.0 - $share + $share * cos($omega), $share * sin($omega))}]
    set lag [expr {(0.5 + $steps) * $omega + atan2($share * sin($omega), 1.0 - $share + $share * cos($omega))}]
    foreach pole [list $first $second] {
        set keep [expr {exp(-2.0 * $pi * $pole * $step)}]
        set re [expr {1.0 - $keep * cos($omega)}]
        set im [expr {$keep * sin($omega)}]
        set magnitude [expr {$magnitude * (1.0 - $keep) / hypot($re, $im)}]
        set lag [expr {$lag + atan2($im, $re)}]
    }
    return [list $magnitude [expr {180.0 / $pi * $lag}]]
}

# Find the first pole that puts the model's -3 dB point at f3 beside a second pole
# The magnitude at f3 rises with the first pole, so it is bisected on a log scale.
# Returns nothing when the second pole alone already falls 3 dB at f3.
proc model::first_pole {f3 second step} {
    set level [expr {sqrt(0.5)}]
    set low [expr {0.1 * $f3}]
    set high [expr {1e4 * $f3}]
    if {[lindex [model_response $f3 $high $second 0.0 $step] 0] <= $level} {
        return {}
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [model_response $f3 $middle $second 0.0 $step] 0] > $level} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Worst phase gap between the model and a response up to f3
proc model::worst_phase_gap {freqs lags f3 first second delay step} {
    set worst {}
    foreach f $freqs lag $lags {
        if {$f > $f3 * (1 + 1e-9)} {
            continue
        }
        set gap [expr {abs([lindex [model_response $f $first $second $delay $step] 1] - $lag)}]
        if {$worst eq "" || $gap > $worst} {
            set worst $gap
        }
    }
    if {$worst eq ""} {
        error "no response point at or below $f3 Hz"
    }
    return $worst
}

# Fit the two poles and the delay to a response
# The -3 dB point stays at f3, which the delay leaves alone. The second pole is
# chosen over a log grid of its ratio to f3, and for each the delay by a ternary
# search, since the worst gap is convex in the delay.
proc model::fit_poles {freqs lags f3 step} {
    variable ratio_grid
    variable longest_delay_steps
    lassign $ratio_grid lowest highest count
    set longest [expr {min(0.25 / $f3, $longest_delay_steps * $step)}]
    set best {}
    for {set i 0} {$i < $count} {incr i} {
        set second [expr {$f3 * $lowest * ($highest / $lowest) ** (double($i) / ($count - 1))}]
        set first [first_pole $f3 $second $step]
        if {$first eq ""} {
            continue
        }
        set low 0.0
        set high $longest
        for {set j 0} {$j < 40} {incr j} {
            set left [expr {$low + ($high - $low) / 3.0}]
            set right [expr {$high - ($high - $low) / 3.0}]
            if {[worst_phase_gap $freqs $lags $f3 $first $second $left $step]
                    <= [worst_phase_gap $freqs $lags $f3 $first $second $right $step]} {
                set high $right
            } else {
                set low $left
            }
        }
        set delay [expr {0.5 * ($low + $high)}]
        set gap [worst_phase_gap $freqs $lags $f3 $first $second $delay $step]
        if {$best eq "" || $gap < [lindex $best 3]} {
            set best [list $first $second $delay $gap]
        }
    }
    if {$best eq ""} {
        error "no pair of poles puts the -3 dB point at $f3 Hz"
    }
    return $best
}

# Choose the tones of the model's frequency run
# They are the response's own frequencies from f3 / tone_span up to f3, and f3.
proc model::tones {freqs f3} {
    variable tone_span
    set tones {}
    foreach f $freqs {
        if {$f >= $f3 / $tone_span && $f < $f3 * (1 - 1e-6)} {
            lappend tones $f
        }
    }
    lappend tones $f3
    return $tones
}

# Read the tone lines of the model's frequency run
proc model::read_tones {text count} {
    set tones {}
    foreach line [split $text \n] {
        if {![regexp {^tone\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "garbled tone line '[string trim $line]'"
        }
        foreach value [lrange $fields 1 end] {
            meas::check_finite tone $value
        }
        lappend tones [lrange $fields 1 end]
    }
    if {[llength $tones] != $count} {
        error "the frequency run printed [llength $tones] tones, not $count"
    }
    return $tones
}

# Worst phase gap between the model's tones and the transistor responses
# Each response is a frequency list and a lag list, and is interpolated against
# log frequency at each tone.
proc model::phase_diff {tones responses} {
    set worst {}
    foreach tone $tones {
        lassign $tone f gain lag
        foreach response $responses {
            lassign $response freqs lags
            set logs [lmap value $freqs {expr {log($value)}}]
            set gap [expr {abs($lag - [meas::value_at $logs $lags [expr {log($f)}]])}]
            if {$worst eq "" || $gap > $worst} {
                set worst $gap
            }
        }
    }
    if {$worst eq ""} {
        error "no tones to compare"
    }
    return $worst
}

# Fit gain and offset at both common modes of one block
proc model::block_fit {dir name xcol ycol range} {
    set gains {}
    set offsets {}
    foreach end {low high} {
        set table [meas::read_table [file join $dir ${name}_$end.txt]]
        lassign [gain_offset [meas::column $table $xcol] [meas::column $table $ycol] $range] gain offset
        lappend gains $gain
        lappend offsets $offset
    }
    return [list [expr {0.5 * ([lindex $gains 0] + [lindex $gains 1])}] \
                 [expr {0.5 * ([lindex $offsets 0] + [lindex $offsets 1])}]]
}

# Environment value that the command needs
proc model::need_env {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this through signoff"
    }
    return $env($name)
}

proc model::main {} {
    variable root
    variable wake_deck
    variable wake_names
    variable testbench
    variable tone_testbench
    variable chop_testbench
    variable chop_deck
    variable fixture
    variable needed_cells
    variable higher_cells
    variable noise_band
    variable step_s
    variable seed
    global env

    set dir [need_env SIGNOFF_DIR]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set corner [need_env SIGNOFF_CORNER]
    set pdk_root [need_env PDK_ROOT]
    set code [gain_code [expr {[info exists env(SIGNOFF_GAIN_CODE)] ? $env(SIGNOFF_GAIN_CODE) : ""}]]
    cd $root

    # Read the sign-off cells
    set listed [defined_cells [meas::read_file $netlist "sign-off netlist"]]
    foreach cell $needed_cells {
        if {$cell ni $listed} {
            error "the sign-off netlist defines no $cell"
        }
    }
    foreach cell $higher_cells {
        set inner [defined_cells [meas::read_file [file join $root spice $cell.sp] schematic]]
        foreach name $inner {
            if {$name in $listed} {
                error "spice/$cell.sp defines the sign-off cell $name"
            }
        }
    }
    puts "model: corner $corner, gain code $code, sign-off cells $listed"

    # Prepare the run folder
    # The kit's start-up file loads the OSDI device models, and the header does not.
    # It sets no thread count, and the wake and chop decks set none either, so one
    # thread is added here.
    set env(PDK) ihp-sg13g2
    set startup [meas::read_file [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] "kit start-up file"]
    write_file [file join $dir .spiceinit] "$startup\nset num_threads=1"
    set vvp [file join $dir wigsa_seq.vvp]
    file delete -force $vvp
    exec iverilog -g2012 -o $vvp [file join $root rtl wigsa_seq.sv] 2>@1

    # Read the stimulus at the gain code
    set wake_text [with_gain_code [meas::read_file $wake_deck "wake deck"] $code "the wake deck"]
    write_file [file join $dir probe.sp] [probe_deck $wake_text $header $wake_names]
    set wake [read_probe [ngspice $dir probe.sp {}] $wake_names]
    dict set wake ref [ref_level $wake_text]
    dict for {name value} $wake {
        puts "model: wake deck $name $value"
    }

    # Run stage 1 over the plateaus' difference range
    set range [expr {max(abs([dict get $wake vd1]), abs([dict get $wake vd2]))}]
    set ports [cell_ports [meas::read_file $netlist "sign-off netlist"] wigsa_stage1]
    write_file [file join $dir stage1.sp] [stage1_deck $header $netlist $ports $wake $range $code]
    ngspice $dir stage1.sp {stage1_low.txt stage1_high.txt}
    lassign [block_fit $dir stage1 vdin vstage $range] stage1_gain stage1_offset

    # Run the difference stage over the first stage's output span
    set span [expr {$stage1_gain * $range}]
    write_file [file join $dir diffamp.sp] [diffamp_deck $header $netlist $wake $span]
    ngspice $dir diffamp.sp {diffamp_low.txt diffamp_high.txt}
    lassign [block_fit $dir diffamp vstage vout $span] diff_gain diff_offset

    # Take the response and the noise of the whole amplifier at both common modes
    # The model's white density is the one that gives the same input noise from 10 Hz
    # to 100 kHz as .noise does, flicker included.
    set fixture_path [file join $dir awake_fixture.inc]
    write_file $fixture_path [with_gain_code [meas::read_file [file join $root $fixture] "awake fixture"] $code "the awake fixture"]
    write_file [file join $dir awake.sp] [awake_deck $header $netlist $wake $fixture_path]
    ngspice $dir awake.sp {ac_low.txt ac_high.txt noise_low.txt noise_high.txt}
    set responses {}
    set bandwidths {}
    set noises {}
    foreach end {low high} {
        set table [meas::read_table [file join $dir ac_$end.txt]]
        set freqs [meas::column $table frequency]
        lassign [response [meas::column $table adre] [meas::column $table adim]] magnitudes lags
        lappend responses [list $freqs $lags]
        lappend bandwidths [corner_frequency $freqs $magnitudes]
        set table [meas::read_table [file join $dir noise_$end.txt]]
        lappend noises [band_density [meas::column $table frequency] [meas::column $table inoise_spectrum] {*}$noise_band]
    }
    set noise [tcl::mathfunc::max {*}$noises]

    # Fit the poles to the common mode of the lower bandwidth
    set narrow [expr {[lindex $bandwidths 0] <= [lindex $bandwidths 1] ? 0 : 1}]
    set bandwidth [lindex $bandwidths $narrow]
    lassign [lindex $responses $narrow] freqs lags
    lassign [fit_poles $freqs $lags $bandwidth $step_s] first_pole second_pole delay fit_gap
    set one_pole_gap [worst_phase_gap $freqs $lags $bandwidth [first_pole $bandwidth 1e15 $step_s] 1e15 0.0 $step_s]
    puts [format "model: poles %.4g and %.4g Hz, delay %.3g s, worst fitted phase gap %.3f deg, %.3f deg with one pole" \
        $first_pole $second_pole $delay $fit_gap $one_pole_gap]

    # Run the whole amplifier through its wake-up
    write_file [file join $dir wake.sp] [bench_deck [meas::read_file $wake_deck "wake deck"] "the wake deck" \
        $listed $header $netlist $code $vvp]
    ngspice $dir wake.sp wake.txt
    set timing [wake::read_timing [file join $dir wake.log]]
    check_wake_code $timing $code
    set reads [wake_reads [meas::read_table [file join $dir wake.txt]] $timing]

    # Write the model parameters
    set params [dict create \
        STAGE1_GAIN $stage1_gain \
        DIFF_GAIN $diff_gain \
        OFFSET_V $stage1_offset \
        DIFF_OFFSET_V $diff_offset \
        POLE_HZ $first_pole \
        SECOND_POLE_HZ $second_pole \
        DELAY_S $delay \
        NOISE_V_RTHZ $noise \
        WAKE_S [dict get $reads wake_s] \
        STEP_S $step_s \
        SEED $seed]
    set tones [tones $freqs $bandwidth]
    write_params $dir $params $wake $tones $corner $code

    # Run the model through the wake-up
    # The testbench writes model_wake.txt, from which the model's wake time is
    # taken with the transistors' timing.
    set sources [list [file join $root rtl wigsa_seq.sv] [file join $root model wigsa_model.sv]]
    file delete -force [file join $dir model_wake.txt]
    set output [verilate $dir model_tb [linsert $sources 0 [file join $root $testbench]]]
    set figures [read_figures $output {ready_s out_ready vd_ready out_end vd_end}]
    dict for {name value} $figures {
        puts "model: testbench $name $value"
    }
    dict with figures {}
    set model_gain [wake::plateau_gain $out_ready $vd_ready $out_end $vd_end]

    # Fit WAKE_S on the model's settled path and run the model again with it
    set wake_s [fit_wake [meas::read_table [file join $dir model_wake.txt]] $timing [dict get $reads wake_s] $step_s]
    puts [format "model: WAKE_S fitted to %.4g s" $wake_s]
    dict set params WAKE_S $wake_s
    write_params $dir $params $wake $tones $corner $code
    file delete -force [file join $dir model_wake.txt]
    set output [verilate $dir model_tb [linsert $sources 0 [file join $root $testbench]]]
    set model_reads [wake_reads [meas::read_table [file join $dir model_wake.txt]] $timing]
    puts [format "model: wake %.4g s for the model, %.4g s for the transistors, both from CLAMP falling" \
        [dict get $model_reads wake_s] [dict get $reads wake_s]]

    # Run the model over the tones
    set output [verilate $dir model_tone_tb [list [file join $root $tone_testbench] [file join $root model wigsa_model.sv]]]
    set measured [read_tones $output [llength $tones]]
    foreach tone $measured {
        puts [format "model: tone %.4g Hz, gain %.5g, lag %.3f deg" {*}$tone]
    }

    # Run the transistors' chopped readings
    load_chop
    write_file [file join $dir chop.sp] [bench_deck [meas::read_file $chop_deck "chop deck"] "the chop deck" \
        $listed $header $netlist $code]
    ngspice $dir chop.sp {}
    set transistor_chop [chop_slope [chop::run_figures $dir [file join $dir chop.log]] "the chop measurement"]

    # Run the model's chopped readings
    set output [verilate $dir model_chop_tb [list [file join $root $chop_testbench] [file join $root model wigsa_model.sv]]]
    set chopped [read_figures $output {chop_slope reading_high reading_low}]
    dict for {name value} $chopped {
        puts "model: chopped $name $value"
    }
    set model_chop [chop_slope $chopped "the model's chopped run"]

    # Print the figures
    meas::figure gain_diff_pct [gain_diff $model_gain [dict get $reads gain]]
    meas::figure phase_diff_deg [phase_diff $measured $responses]
    meas::figure chop_diff_pct [gain_diff $model_chop $transistor_chop]
    meas::figure wake_diff_us [wake_diff [dict get $model_reads wake_s] [dict get $reads wake_s]]
    meas::figure gain_code $code
    meas::figure model_gain $model_gain
    meas::figure transistor_gain [dict get $reads gain]
    meas::figure model_chop_slope $model_chop
    meas::figure transistor_chop_slope $transistor_chop
    meas::figure block_gain [expr {$stage1_gain * $diff_gain}]
    meas::figure stage1_gain $stage1_gain
    meas::figure diff_gain $diff_gain
    meas::figure offset_uv [expr {1e6 * ($stage1_offset + $diff_offset / $stage1_gain)}]
    meas::figure stage1_offset_uv [expr {1e6 * $stage1_offset}]
    meas::figure diff_offset_uv [expr {1e6 * $diff_offset}]
    meas::figure bandwidth_khz [expr {1e-3 * $bandwidth}]
    meas::figure pole_khz [expr {1e-3 * $first_pole}]
    meas::figure second_pole_khz [expr {1e-3 * $second_pole}]
    meas::figure delay_ns [expr {1e9 * $delay}]
    meas::figure one_pole_phase_diff_deg $one_pole_gap
    meas::figure noise_nv_rthz [expr {1e9 * $noise}]
    meas::figure wake_us [expr {1e6 * [dict get $reads wake_s]}]
    meas::figure model_wake_us [expr {1e6 * [dict get $model_reads wake_s]}]
    meas::figure transistor_wake_us [expr {1e6 * [dict get $reads wake_s]}]
}

# Write a text file
proc model::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
