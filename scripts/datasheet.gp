# ----------------------------------------------------------------------------
# datasheet.gp  Datasheet curves from the recorded run tables
# ----------------------------------------------------------------------------
# Run from the project root by scripts/datasheet.tcl, which checks every
# table first and passes spread_data and spread_tics.

set encoding utf8
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set grid lc rgb "#d8d8d8"
set key box opaque samplen 2 spacing 1.1
set bmargin 5

curves = "runs/curves/"
colour_typ  = "#202020"
colour_slow = "#1f5fbf"
colour_fast = "#c0392b"
colour(name) = name eq "slow" ? colour_slow : name eq "fast" ? colour_fast : colour_typ

# The number after a name on the figures line (third) of a table
figure(file, name) = system(sprintf("sed -n '3s/.*%s \\([-+0-9.]*\\).*/\\1/p' '%s'", name, file))
# Process and VDD of a table's corner, from its first line
corner(file) = system(sprintf("sed -n '1s/.*corner [a-z]* (\\([a-z]*\\), [a-z]* passives, VDD \\([0-9.]*\\) V.*/\\1, \\2 V/p' '%s'", file))
# Temperature of a table's run, from its second line
temperature(file) = system(sprintf("sed -n '2s/.* \\(-\\{0,1\\}[0-9][0-9]*\\) C\\b.*/\\1/p' '%s'", file))
source(text) = sprintf("set label 99 \"%s\" at screen 0.01, screen 0.025 font \",8\" textcolor rgb \"#606060\"", text)

# ----------------------------------------------------------------------------
# VREF against temperature after trim
# ----------------------------------------------------------------------------
set output "doc/vref_temp.png"
set title "VREF after a one-point trim at ".temperature(curves."vref_temp-typ.txt")." °C, drawn blocks extracted"
set xlabel "Temperature (°C)"
set ylabel "VREF (V)"
set xrange [-40:125]
set xtics 20
set format y "%.4f"
set key top center
# headroom for the key above the curves
set offsets 0, 0, graph 0.4, 0
eval source("Tables runs/curves/vref_temp-typ.txt, -slow.txt, -fast.txt (make curves)")
table(name) = curves."vref_temp-".name.".txt"
plot for [name in "typ slow fast"] table(name) using 1:2 with linespoints \
     pt 7 ps 0.45 lw 1.5 lc rgb colour(name) \
     title sprintf("%s (%s), code %s, box TC %s ppm/°C", name, corner(table(name)), \
                   figure(table(name), "trim code"), figure(table(name), "box TC"))
set offsets

# ----------------------------------------------------------------------------
# VREF against code
# ----------------------------------------------------------------------------
set output "doc/vref_code.png"
file = curves."vref_code-typ.txt"
set title "VREF against trim code, typ (".corner(file)."), ".temperature(file)." °C, drawn blocks extracted"
set xlabel "Trim code"
set ylabel "VREF (V)"
set xrange [-1:32]
set xtics 4
set mxtics 4
set format y "%.3f"
set key top left
eval source("Table runs/curves/vref_code-typ.txt (make curves)")
plot file using 1:2 with linespoints pt 7 ps 0.5 lw 1.5 lc rgb colour_typ \
     title sprintf("mean step %s mV, code 0 %s %%, code 31 %s %%", figure(file, "mean step"), \
                   figure(file, "code 0"), figure(file, "code 31"))

# ----------------------------------------------------------------------------
# Spread before and after trim
# ----------------------------------------------------------------------------
set output "doc/mc_spread.png"
set title "VREF at 25 °C before and after trim, 40 mismatch samples a set, extracted core"
set xlabel ""
set ylabel "VREF from the trim target (%)"
set xrange [0.4:4.6]
eval sprintf("set xtics (%s)", spread_tics)
unset mxtics
set format y "%.1f"
set key top right
set offsets 0, 0, graph 0.2, 0
set arrow 1 from 0.4, 0.3 to 4.6, 0.3 nohead dt 2 lc rgb "#808080"
set arrow 2 from 0.4, -0.3 to 4.6, -0.3 nohead dt 2 lc rgb "#808080"
eval source("Tables runs/mc/mc-tt-3.3.txt, mc-ss-3.3.txt, mc-ff-3.3.txt, mc-ss-2.5.txt (make mc-record)")
plot spread_data using ($1 - 0.2 + $2):3 with points pt 6 ps 0.6 lc rgb colour_slow \
         title "at code 16, before trim", \
     spread_data using ($1 + 0.2 + $2):4 with points pt 7 ps 0.5 lc rgb colour_fast \
         title "after trim", \
     NaN with lines dt 2 lc rgb "#808080" title "±0.3 % (trim_accuracy)"
unset arrow 1
unset arrow 2
set offsets

# ----------------------------------------------------------------------------
# Supply rejection
# ----------------------------------------------------------------------------
set output "doc/psrr.png"
set title "PSRR at code 16, 10 pF load, VDD through 10 Ω, drawn blocks extracted"
set xlabel "Frequency (Hz)"
set ylabel "PSRR (dB)"
set logscale x
set xrange [9.999:1.0001e7]
set xtics ("10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7)
set mxtics 10
set yrange [0:115]
set ytics 0, 20, 100
set format y "%.0f"
set key top right title "PSRR at 1 kHz and 100 kHz"
eval source("Tables runs/curves/psrr-typ.txt, -slow.txt, -fast.txt (make curves)")
table(name) = curves."psrr-".name.".txt"
plot for [name in "typ slow fast"] table(name) using 1:2 with lines lw 1.8 lc rgb colour(name) \
     title sprintf("%s (%s, %s °C)   %s and %s dB", name, corner(table(name)), \
                   temperature(table(name)), figure(table(name), "PSRR"), figure(table(name), "dB at 1 kHz,"))
set yrange [*:*]
set key notitle
set ytics autofreq

# ----------------------------------------------------------------------------
# Loop gain and phase
# ----------------------------------------------------------------------------
set output "doc/loop.png"
set terminal pngcairo size 640,520 font "sans,9" noenhanced
table(tag) = curves."loop-typ-".tag.".txt"
loop_colour(tag) = tag eq "m40" ? colour_slow : colour_fast
set xrange [9.999:1.0001e8]
set xtics ("" 10, "" 100, "" 1e3, "" 1e4, "" 1e5, "" 1e6, "" 1e7, "" 1e8)
set multiplot title "Main loop gain at code 16, typ (".corner(table("m40"))."), drawn blocks extracted"
set size 1, 0.47
set origin 0, 0.47
set bmargin 1
set title ""
set xlabel ""
set ylabel "Gain (dB)"
set format y "%.0f"
set key bottom left
unset label 99
plot 0 with lines dt 2 lc rgb "#808080" notitle, \
     for [tag in "m40 125"] table(tag) using 1:2 with lines lw 1.8 lc rgb loop_colour(tag) \
     title sprintf("%s °C, crossover %s kHz, phase margin %s°", temperature(table(tag)), \
                   figure(table(tag), "crossover"), figure(table(tag), "phase margin"))
set size 1, 0.47
set origin 0, 0.0
set bmargin 5
set tmargin 1
set xlabel "Frequency (Hz)"
set xtics ("10" 10, "100" 100, "1k" 1e3, "10k" 1e4, "100k" 1e5, "1M" 1e6, "10M" 1e7, "100M" 1e8)
set ylabel "Phase (°)"
set yrange [-270:0]
set ytics 45
unset key
eval source("Tables runs/curves/loop-typ-m40.txt, loop-typ-125.txt (make curves)")
plot -180 with lines dt 2 lc rgb "#808080" notitle, \
     for [tag in "m40 125"] table(tag) using 1:3 with lines lw 1.8 lc rgb loop_colour(tag) notitle
unset multiplot
set key
unset logscale x
set yrange [*:*]
set ytics autofreq
set tmargin
set xtics autofreq

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
set output "doc/startup.png"
set terminal pngcairo size 640,560 font "sans,9" noenhanced
table(name) = curves."startup-typ-".name.".txt"
settled(name, ramp) = sprintf("%s ramp: settled in %s us, peak %s V", ramp, \
                              figure(table(name), "V in"), figure(table(name), "peak"))
unset label 99
set multiplot layout 2, 1 title "Start-up at code 16, typ (".corner(table("10us"))."), ".temperature(table("10us"))." °C, drawn blocks extracted"
set title "1 us and 10 us supply ramps"
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set xrange [0:80]
set xtics 10
set yrange [0:3.6]
set ytics 0.5
set format y "%.1f"
set key at graph 0.98, graph 0.8 right top
set bmargin 3
plot table("1us") using 1:2 with lines dt 2 lc rgb colour_fast notitle, \
     table("10us") using 1:2 with lines dt 2 lc rgb colour_slow notitle, \
     table("1us") using 1:3 with lines lw 1.8 lc rgb colour_fast title settled("1us", "1 us"), \
     table("10us") using 1:3 with lines lw 1.8 lc rgb colour_slow title settled("10us", "10 us")
set title "1 ms supply ramp"
set xlabel "Time (ms)"
set xrange [0:1.5]
set xtics 0.25
set format x "%.2f"
set yrange [0:4.2]
set key at graph 0.98, graph 0.97 right top
set bmargin 6
eval source("Tables runs/curves/startup-typ-1us.txt, -10us.txt, -1ms.txt (make curves)")
set label 98 "Dashed: VDD. Settling is to 0.1 % of the final VREF, from the start of the ramp." \
    at screen 0.01, screen 0.05 font ",8" textcolor rgb "#606060"
plot table("1ms") using ($1/1000):2 with lines dt 2 lc rgb colour_typ notitle, \
     table("1ms") using ($1/1000):3 with lines lw 1.8 lc rgb colour_typ title settled("1ms", "1 ms")
unset multiplot
