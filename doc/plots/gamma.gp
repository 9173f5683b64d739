# ---------------------------------------------------------------- gamma.gp  gnuplot layout of the phase response
set terminal pngcairo size 640,360 font ",9"
set output out
set title sprintf("gamma bench, %s corner, default width code", corner)
set xlabel "pulse centre after the rising crossing of p0 - n0 (rad)"
set ylabel "phase moved, advance positive (rad)"
set xrange [0:2*pi]
set grid
set key top left
plot run."/gamma_16.txt" using 1:2 with linespoints pointtype 7 pointsize 0.5 title "2.0 GHz", \
     run."/gamma_18.txt" using 1:2 with linespoints pointtype 5 pointsize 0.5 title "2.25 GHz", \
     run."/gamma_20.txt" using 1:2 with linespoints pointtype 9 pointsize 0.5 title "2.5 GHz"
