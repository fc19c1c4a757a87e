# READING

test table_reads_good {
    set table [rfmeas::table_read [file join $::cases table_good.txt]]
    same [dict get $table names] {time a b} names
    same [dict get $table rows] 32 rows
    near [dict get $table step] [expr {1.0 / (16 * 60e9)}] 1e-20 step
    near [lindex [rfmeas::table_column $table b] 31] 4.1 1e-12 "last b"
    same [rfmeas::samples_per_period [dict get $table step] 60e9] 16 samples
}

test table_reads_columns_and_ranges {
    set table [rfmeas::table_read [file join $::cases table_good.txt] {b time} {{20 23} {2 4} {5 6}}]
    same [dict keys [dict get $table columns]] {b time} columns
    same [llength [rfmeas::table_column $table b]] 9 "kept rows"
    set slice [rfmeas::table_column $table b 21 23]
    near [lindex $slice 0] 3.1 1e-12 "row 21"
    near [lindex $slice 2] 3.3 1e-12 "row 23"
    near [lindex [rfmeas::table_column $table b 3 6] 0] 1.3 1e-12 "row 3"
    fails {rfmeas::table_column $table b 6 8} "*not read*"
    fails {rfmeas::table_column $table a} "*not read*"
}

test table_range_past_end_fails {
    fails {rfmeas::table_read [file join $::cases table_good.txt] {} {{30 40}}} "*rows up to 40*"
}

# BROKEN TABLES

test table_missing_file_fails {
    fails {rfmeas::table_read [file join $::cases no_such_table.txt]} "no such file*"
}

test table_missing_column_fails {
    fails {rfmeas::table_read [file join $::cases table_good.txt] {time vout}} "*no column vout*"
}

foreach {name pattern} {
    table_truncated "*line 33 is garbled or truncated*"
    table_ragged "*line 11 is garbled or truncated*"
    table_garbled "*line 13 holds a field that is not a finite number*"
    table_nan "*line 8 holds a field that is not a finite number*"
    table_blank "*blank line*"
    table_noheader "*no header*"
    table_backwards "*does not increase*"
    table_nonuniform "*not uniform at line 22*"
    table_header_only "*0 rows*"
    table_empty "*empty*"
} {
    test ${name}_fails [list fails [list rfmeas::table_read [file join $::cases $name.txt]] $pattern]
}

# SAMPLES PER PERIOD

test samples_per_period_deck_grid {
    same [rfmeas::samples_per_period [expr {1.0 / (64 * 60e9)}] 60e9] 64 samples
    same [rfmeas::samples_per_period [expr {1.0 / (64 * 60e9) * (1 + 5e-7)}] 60e9] 64 "within 1e-6"
}

test samples_per_period_not_whole_fails {
    fails {rfmeas::samples_per_period [expr {1.0 / (64.5 * 60e9)}] 60e9} "*not a whole number*"
    fails {rfmeas::samples_per_period [expr {1.0 / (64 * 60e9) * (1 + 3e-6)}] 60e9} "*not a whole number*"
}
