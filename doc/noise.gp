# output noise density at tt from the noise bench's .noise run; data and out come from -e
set terminal pngcairo size 720,420 font ",10"
set output out
set logscale xy
set xrange [20:3000]
set xtics ("20" 20, "50" 50, "100" 100, "200" 200, "500" 500, "1k" 1000, "2k" 2000, "3k" 3000)
set grid
set xlabel "frequency (Hz)"
set ylabel "output noise (nV/rtHz)"
unset key
plot data using 1:(1e9*sqrt($2)) with lines lw 2
