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
set xrange [0.65:1.35]

# targets at the ends of the range, and vhold where band search compares the bands
set arrow from 0.65,400 to 1.35,400 nohead dt 2 lc rgb "gray40"
set arrow from 0.65,800 to 1.35,800 nohead dt 2 lc rgb "gray40"
set arrow from 1.1,graph 0 to 1.1,graph 1 nohead dt 3 lc rgb "gray40"
set label "vhold" at 1.1,graph 0.97 offset 0.5,0 font ",9"

plot for [band=0:15] curves every ::1 using ($1==band ? $2 : 1/0):3 with linespoints pt 7 ps 0.4 title sprintf("band %d", band)
