# WIGSA output noise density

files = "noise_low.txt noise_high.txt"
do for [name in files] {
    call "doc/plots/require.gp" dir."/".name
}

set terminal pngcairo size 640,400 font "sans,9"
set output output
set logscale xy
set format x "10^{%L}"
set xrange [10:1e5]
set grid
set xlabel "frequency (Hz)"
set ylabel "output noise (nV/rtHz)"
set key top right
plot dir."/noise_low.txt" using 1:(1e9 * $2) with lines lw 2 title "Vcm 0.8 V", \
     dir."/noise_high.txt" using 1:(1e9 * $2) with lines lw 2 dt 2 title "Vcm 1.4 V"
