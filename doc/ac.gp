# ac response at the three corners beside the ideal ladder, and the passband in detail;
# tt, slow, fast and out come from -e
set terminal pngcairo size 720,420 font ",10"
set output out
set logscale x
set xrange [20:1e6]
set yrange [-120:0]
set grid
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set key bottom left
plot tt using 1:2 with lines lw 2 title "transistors, tt", \
     slow using 1:2 with lines lw 1.5 title "transistors, slow", \
     fast using 1:2 with lines lw 1.5 title "transistors, fast", \
     tt using 3:4 with lines dt 2 lw 1.5 lc rgb "black" title "ideal element-value ladder"

set output passband
set xrange [20:5000]
set xtics ("20" 20, "50" 50, "100" 100, "200" 200, "500" 500, "1k" 1000, "2k" 2000, "5k" 5000)
set yrange [-14:-4]
set key bottom left
replot
