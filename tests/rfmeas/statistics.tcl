# PERCENTILE

test percentile_known_answer {
    near [rfmeas::percentile {1 2 3 4 5 6 7 8 9 10 11} 90] 10.0 1e-12 "90th percentile"
    near [rfmeas::percentile {2.0 4.0} 50] 3.0 1e-12 median
    near [rfmeas::percentile {7.5} 90] 7.5 1e-12 "one value"
}

test percentile_order_free {
    near [rfmeas::percentile {4.1 9.7 2.2 6.3 8.8} 90] 9.34 1e-12 "90th percentile"
    near [rfmeas::percentile {8.8 6.3 2.2 9.7 4.1} 90] 9.34 1e-12 "90th percentile, reversed"
    near [rfmeas::percentile {8.8 6.3 2.2 9.7 4.1} 100] 9.7 1e-12 worst
    near [rfmeas::percentile {8.8 6.3 2.2 9.7 4.1} 0] 2.2 1e-12 best
}

test percentile_bad_input_fails {
    fails {rfmeas::percentile {} 90} "*no values*"
    fails {rfmeas::percentile {1 2 x} 90} "*not a number*"
    fails {rfmeas::percentile {1 2 3} 120} "*between 0 and 100*"
    fails {rfmeas::percentile {1 2 3} 90%} "*between 0 and 100*"
}
