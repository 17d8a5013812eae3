# ac response of the filter beside the ideal ladder; data and out from -e
set terminal pngcairo size 720,420 font ",10"
set output out
set logscale x
set xrange [20:1e6]
set yrange [-120:0]
set grid
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set key bottom left
plot data using 1:2 with lines lw 2 title "transistors, tt", \
     data using 3:4 with lines dt 2 lw 1.5 title "ideal element-value ladder"
