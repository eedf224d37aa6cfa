# datasheet plots; work, outdir and sndr are set on the command line by scripts/plots.tcl

set terminal pngcairo size 640,400 font "sans,10"
set grid

set output outdir."/code_error.png"
set xlabel "differential input (V)"
set ylabel "code error (LSB, 9-bit scale)"
set yrange [-1.5:1.5]
set key top center horizontal
plot work."/code_error.dat" using 1:2 with points pt 7 ps 0.2 lc rgb "#3060a0" title "model, DC sweep", \
     work."/transistor_codes.dat" using 1:2 with points pt 7 ps 1.2 lc rgb "#c03020" title "transistors, eight DC inputs"

set output outdir."/spectrum.png"
set xlabel "frequency (kHz)"
set ylabel "power (dBFS)"
set yrange [-140:0]
set key top right
plot work."/spectrum.dat" using 1:2 with lines lc rgb "#3060a0" title "model, -1 dBFS at 293 kHz, SNDR ".sndr." dB"

set output outdir."/sndr_amplitude.png"
set xlabel "input amplitude (dBFS)"
set ylabel "SNDR (dB)"
set yrange [*:*]
set key top left
plot work."/sndr_amplitude.dat" using 1:2 with linespoints pt 7 lc rgb "#3060a0" title "model, 293 kHz"
