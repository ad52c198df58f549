# WIGSA clamp release and power-down entry

data = dir."/release.txt"
call "doc/plots/require.gp" data

set terminal pngcairo size 640,480 font "sans,9" noenhanced
set output output
set multiplot layout 3,1
set grid
# from 0.5 us before BIAS_EN rises, after the supply ramp
set xrange [4:*]
set key top right

# Draw OUT and the REF pin
set ylabel "V"
set format x ""
plot data using (1e6 * $1):2 with lines lw 2 title "OUT", \
     data using (1e6 * $1):3 with lines dt 2 title "REF"

# Draw the REF pin current
set ylabel "uA"
plot data using (1e6 * $1):(1e6 * $4) with lines lw 2 title "into REF pin"

# Draw the bench's BIAS_EN and CLAMP
set xlabel "time (us)"
set format x "%g"
set ylabel "V"
set yrange [-0.2:1.5]
plot data using (1e6 * $1):5 with lines lw 2 title "BIAS_EN", \
     data using (1e6 * $1):6 with lines lw 2 dt 2 title "CLAMP"
unset multiplot
