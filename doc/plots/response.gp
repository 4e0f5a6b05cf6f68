# Bode magnitude plot of the filter, from a table that the cutoff bench writes
# Call with: gnuplot -e "table='...'; image='...'" doc/plots/response.gp
set terminal pngcairo size 640,400 font ",10"
set output image
set logscale x
set grid
set xlabel "frequency (Hz)"
set ylabel "differential gain (dB)"
set xrange [0.5:2000]
set yrange [-60:5]
set key off
plot table using 1:2 every ::1 with lines linewidth 2
