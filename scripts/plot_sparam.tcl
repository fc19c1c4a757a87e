#!/usr/bin/env tclsh

lassign $argv data png title
if {$data eq ""} {
    set data build/blocks/sparam_tt.txt
}
if {$png eq ""} {
    set png doc/sparam_tt.png
}
if {$title eq ""} {
    set title "poppy_vband S-parameters, enabled, tt (make block-sparam_tt), pa_core extracted, other blocks schematic"
}
if {![file readable $data]} {
    puts stderr "error: no sweep table $data (make block-sparam_tt writes it)"
    exit 1
}

# columns by name, as wrdata wrote them
set channel [open $data]
gets $channel header
close $channel
foreach name {f_ghz s21_db s11_db} {
    set column($name) [expr {[lsearch -exact $header $name] + 1}]
    if {$column($name) == 0} {
        puts stderr "error: $data has no column $name"
        exit 1
    }
}

set script [string map [list @DATA@ $data @PNG@ $png @TITLE@ $title \
    @F@ $column(f_ghz) @S21@ $column(s21_db) @S11@ $column(s11_db)] {
set terminal pngcairo size 800,500 font ",10" noenhanced
set output "@PNG@"
set title "@TITLE@"
set xlabel "frequency (GHz)"
set ylabel "S21, S11 (dB)"
set xrange [40:80]
set grid
set key bottom right
set arrow from 60, graph 0 to 60, graph 1 nohead dt 3 lc rgb "gray40"
plot "@DATA@" skip 1 using @F@:@S21@ with linespoints lw 2 pt 7 ps 0.5 title "S21", \
     "@DATA@" skip 1 using @F@:@S11@ with linespoints lw 2 pt 7 ps 0.5 title "S11"
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "error: gnuplot: $message"
    exit 1
}
puts "wrote $png"
