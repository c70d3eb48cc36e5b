# =====================================================================
#  q_plot.gp : Q against frequency of a sized spiral
# =====================================================================
# gnuplot -e "data='NAME_q.dat'; out='NAME_q.png'; name='NAME'; design=5" q_plot.gp

set terminal pngcairo size 800,560 font "sans,10" noenhanced
set output out

set title sprintf("%s: Q against frequency", name)
set xlabel "frequency (GHz)"
set ylabel "Q"
set xrange [0:25]
set yrange [0:*]
set grid
set key top right

set arrow from design, graph 0 to design, graph 1 nohead dashtype 3 linecolor rgb "gray40"

plot data using 1:3 with lines linewidth 2 linecolor rgb "#1f4e9c" title "typical, 50 ohm-cm", \
     data using 1:2 with lines linewidth 1 linecolor rgb "#c0392b" title "37.5 ohm-cm", \
     data using 1:4 with lines linewidth 1 linecolor rgb "#27ae60" title "62.5 ohm-cm", \
     data using 1:5 with lines dashtype 2 linecolor rgb "black" title "pi subcircuit, R at the design frequency"
