# ---------------------------------------------------------------------------
# energy_model.gp   plot of the energy of every 8-bit code
# ---------------------------------------------------------------------------
#
# Called by doc/energy_model.tcl with data and output set on the command line.

set terminal pngcairo size 800,480 font "DejaVu Sans,10"
set output output

set title "DAC energy from VREF of every 8-bit code, ideal arrays"
set xlabel "output code"
set ylabel "energy (Cu VREF^2)"
set xrange [0:255]
set xtics 32
set logscale y
set yrange [0.3:3000]
set grid ytics mytics xtics
set key top center horizontal

plot data using 1:2 with lines linewidth 2 title "conventional", \
     data using 1:3 with lines linewidth 2 title "Vcm-based", \
     data using 1:4 with lines linewidth 2 title "asymmetric", \
     data using 1:5 with lines linewidth 2 title "linear"
