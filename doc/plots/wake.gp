# WIGSA wake-up waveform

data = dir."/wake.txt"
call "doc/plots/require.gp" data

# Read the release of PD from the bench's timing line
release = system(sprintf("awk '$1 == \"timing\" && $2 == \"t_release\" {print 1e6 * $3}' %s/run.log", dir))
if (release eq "") {
    print "wake.gp: no timing t_release line in ".dir."/run.log"
    exit status 1
}
release_us = real(release)

set terminal pngcairo size 640,400 font "sans,9"
set output output
set multiplot layout 2,1
set grid
set xrange [0:*]
set arrow 1 from release_us, graph 0 to release_us, graph 1 nohead dt 3
set key top left

# Draw OUT and the REF pin
set ylabel "V"
set format x ""
set label 1 "PD released" at release_us, graph 0.9 offset 0.5,0
plot data using (1e6 * $1):2 with lines lw 2 title "OUT", \
     data using (1e6 * $1):3 with lines dt 2 title "REF"

# Draw the sequencer outputs
unset label 1
set xlabel "time (us)"
set format x "%g"
set yrange [-0.2:2.0]
plot data using (1e6 * $1):6 with lines lw 2 title "CLAMP", \
     data using (1e6 * $1):5 with lines lw 2 dt 2 title "READY"
unset multiplot
