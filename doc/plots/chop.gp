# WIGSA chopped phases

data = dir."/chop_pos.txt"
call "doc/plots/require.gp" data

# Read the timing that the deck echoes, times in us
timing(name, scale) = word(system(sprintf("awk '$1 == \"timing\" && $2 == \"%s\" {print %g * $3}' %s/run.log", name, scale, dir)), 1)
swap = timing("t_swap", 1e6)
clock = timing("t_clock", 1e6)
settle = timing("settle_cycles", 1)
phase = timing("phase_cycles", 1)
stop = timing("t_stop", 1e6)
if (swap eq "" || clock eq "" || settle eq "" || phase eq "" || stop eq "") {
    print "chop.gp: ".dir."/run.log lacks a timing line"
    exit status 1
}
swap_us = real(swap)
settle_us = real(settle) * real(clock)
phase_us = real(phase) * real(clock)

# Draw READY as the sequencer raises it, S cycles into each phase
ready(t) = (t < swap_us || t - swap_us - phase_us * floor((t - swap_us) / phase_us) >= settle_us) ? 1.2 : 0.0

set terminal pngcairo size 640,400 font "sans,9"
set output output
set multiplot layout 2,1
set grid
set xrange [0:real(stop)]
set key top right

# Draw OUT and the REF pin
set ylabel "V"
set format x ""
plot data using (1e6 * $1):2 with lines lw 2 title "OUT", \
     data using (1e6 * $1):3 with lines dt 2 title "REF"

# Draw PHASE and READY
set xlabel "time (us)"
set format x "%g"
set yrange [-0.2:1.6]
set key at graph 0.98, graph 0.75
set samples 2000
plot data using (1e6 * $1):4 with lines lw 2 title "PHASE", \
     ready(x) with lines lw 2 dt 2 title "READY"
unset multiplot
