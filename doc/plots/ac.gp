# WIGSA closed-loop response

files = "ac_diff_low.txt ac_diff_high.txt ac_cm_low.txt ac_cm_high.txt"
do for [name in files] {
    call "doc/plots/require.gp" dir."/".name
}

set terminal pngcairo size 640,400 font "sans,9"
set output output
set logscale x
set format x "10^{%L}"
set xrange [100:1e7]
set grid
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set key left center
plot dir."/ac_diff_low.txt" using 1:(20 * log10($2)) with lines lw 2 title "differential, Vcm 0.8 V", \
     dir."/ac_diff_high.txt" using 1:(20 * log10($2)) with lines lw 2 dt 2 title "differential, Vcm 1.4 V", \
     dir."/ac_cm_low.txt" using 1:(20 * log10($2)) with lines lw 2 title "common mode, Vcm 0.8 V", \
     dir."/ac_cm_high.txt" using 1:(20 * log10($2)) with lines lw 2 dt 2 title "common mode, Vcm 1.4 V"
