# ---------------------------------------------------------------- lock_transient.gp  gnuplot layout
set terminal pngcairo size 720,400 font ",10"
set output out
set xlabel "reference cycle after the 30 ps step"
set ylabel "div - ref (ps)"
set grid
set key top right
set arrow from 10, graph 0 to 10, graph 1 nohead dashtype 2
set label "residual read here" at 10.3, graph 0.92
plot errors using 1:2 with linespoints pointtype 7 pointsize 0.5 title "edge error at the PFD", \
     settled with lines dashtype 3 title "mean of the last 16 cycles"
