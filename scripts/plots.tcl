# Datasheet plots from a sign-off run
#
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is the spec folder of a signoff run (build/signoff/logamp/spec).

source [file join [file dirname [file normalize [info script]]] measure.tcl]

lassign $argv run out
if {$out eq "" || ![file isdirectory $run]} {
    puts stderr "usage: plots.tcl RUN_FOLDER OUT_FOLDER"
    exit 2
}
file mkdir $out

# write a data file of selected columns, scaled
proc extract {source target columns scales} {
    set rows [measure::read_table $source [expr {[lindex $columns end] + 1}]]
    set handle [open $target w]
    foreach row $rows {
        set line {}
        foreach column $columns scale $scales {
            lappend line [expr {[lindex $row $column] * $scale}]
        }
        puts $handle [join $line]
    }
    close $handle
}

proc gnuplot {script} {
    set handle [open "|gnuplot" w]
    puts $handle $script
    close $handle
}

# transfer curves at the three corners
set series {}
foreach corner {tt ss_cold ff_hot} {
    set data [file join $run transfer $corner transfer.dat]
    puts "reading $data"
    extract $data [file join $out transfer_$corner.txt] {1 2} {1e9 1e9}
    lappend series "'[file join $out transfer_$corner.txt]' using 1:2 with linespoints title '$corner'"
}
lappend series "15*log(x)/log(2) with lines dashtype 2 lc rgb 'black' title '15 nA log2(Iin / 1 nA)'"
gnuplot "set terminal pngcairo size 640,420 font ',10' noenhanced
set output '[file join $out transfer.png]'
set logscale x
set xrange \[3:300\]
set xtics (3, 10, 30, 100, 300)
set xlabel 'Iin (nA)'
set ylabel 'Iout (nA)'
set key top left
set grid
set title 'Transfer, schematic, transfer bench'
plot [join $series {, }]"

# wake-up at ss_cold
set data [file join $run wakeup ss_cold wave.dat]
puts "reading $data"
extract $data [file join $out wakeup.txt] {0 1 2 4 5} {1e6 1e9 1e9 1 1}
gnuplot "set terminal pngcairo size 640,420 font ',10' noenhanced
set output '[file join $out wakeup.png]'
set xlabel 'time (us)'
set ylabel 'Iout (nA)'
set y2label 'READY, restart (V)'
set y2tics
set xrange \[0:400\]
set yrange \[-10:150\]
set key top right
set grid
set title 'Wake-up at ss_cold, 3 nA, schematic, wakeup bench'
plot '[file join $out wakeup.txt]' using 1:2 with lines title 'Iout', \
     '' using 1:3 with lines dashtype 2 title 'DC reference', \
     '' using 1:4 axes x1y2 with lines title 'READY', \
     '' using 1:5 axes x1y2 with lines title 'restart'"
file delete {*}[glob -directory $out *.txt]
puts "wrote [file join $out transfer.png] and [file join $out wakeup.png]"
