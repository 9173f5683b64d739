# ---------------------------------------------------------------- lock_transient.gp  gnuplot layout
set terminal pngcairo size 720,400 font ",10"
set output out
set xlabel "reference cycle"
set ylabel "div - ref (ps)"
set grid
set key at graph 0.98, graph 0.75
set arrow from handover, graph 0 to handover, graph 1 nohead dashtype 2
set label "injection on, pump off" at handover + 1, graph 0.9
plot errors using 1:2 with linespoints pointtype 7 pointsize 0.5 title "edge error at the PFD"
