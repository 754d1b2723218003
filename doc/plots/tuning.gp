# Tuning curves of every band from the ring bench (band, vctl, f_mhz)
if (!exists("curves")) curves = 'ring_curves.csv'
if (!exists("out")) out = 'doc/tuning_curves.png'
set terminal pngcairo size 800,500 font ",10"
set output out
if (exists("label")) set title label
set datafile separator ","
set xlabel "vctl (V)"
set ylabel "frequency (MHz)"
set grid
set key off
set arrow from 0.5,400 to 1.3,400 nohead dt 2 lc rgb "gray40"
set arrow from 0.5,800 to 1.3,800 nohead dt 2 lc rgb "gray40"
plot for [band=0:15] curves every ::1 using ($1==band ? $2 : 1/0):3 with linespoints pt 7 ps 0.4 title sprintf("band %d", band)
