# WIGSA dc transfer and residual

low = dir."/dc_diff_low.txt"
high = dir."/dc_diff_high.txt"
call "doc/plots/require.gp" low
call "doc/plots/require.gp" high

# Fit each end over +-50 mV as tcl/dc.tcl does
inside(x) = abs(x) <= 0.0501 ? x : NaN
stats low using (inside($2)):3 nooutput
slope_low = STATS_slope
intercept_low = STATS_intercept
stats high using (inside($2)):3 nooutput
slope_high = STATS_slope
intercept_high = STATS_intercept

set terminal pngcairo size 640,400 font "sans,9"
set output output
set multiplot layout 2,1
set grid
set key top left
set xrange [-60:60]

# Draw the transfer
set ylabel "OUT - REF (V)"
set format x ""
plot low using (1e3 * $2):3 with lines lw 2 title "Vcm 0.8 V", \
     high using (1e3 * $2):3 with lines lw 2 dt 2 title "Vcm 1.4 V"

# Draw the residual from each fitted line
set xlabel "INP - INN (mV)"
set ylabel "residual (uV)"
set format x "%g"
set key top center
plot low using (1e3 * inside($2)):(1e6 * ($3 - slope_low * $2 - intercept_low)) \
         with linespoints pt 7 ps 0.5 title sprintf("Vcm 0.8 V, slope %.4f V/V", slope_low), \
     high using (1e3 * inside($2)):(1e6 * ($3 - slope_high * $2 - intercept_high)) \
         with linespoints pt 7 ps 0.5 dt 2 title sprintf("Vcm 1.4 V, slope %.4f V/V", slope_high)
unset multiplot
