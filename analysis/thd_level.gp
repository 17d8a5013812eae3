# thd of the filter of model taas against input level at tt, from make model-records;
# data and out come from -e
set terminal pngcairo size 720,420 font ",10"
set output out
set logscale y
set xrange [0:450]
set grid
set xlabel "input (mVpp, 1 kHz)"
set ylabel "THD (%)"
unset key
plot data using 1:2 with linespoints lw 2 pt 7
