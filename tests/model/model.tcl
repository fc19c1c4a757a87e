# POPPY_VBAND MODEL

set model_rtl [file join $root rtl poppy_vband_model.sv]
set model_bench [file join $root tests model tb_model.sv]
set model_runner [file join $root benches model_run.sv]

# Runs a command and returns its exit code and output. A tool that cannot be started raises an
# error instead, so that a missing simulator fails the test rather than passing a failure check.
proc model_exec {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

proc model_folder {name} {
    global root
    set folder [file join $root build model_tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc model_compile {folder args} {
    set image [file join $folder sim.vvp]
    lassign [model_exec iverilog -g2012 -o $image {*}$args] code output
    if {$code} {
        error "iverilog failed: $output"
    }
    return $image
}

proc model_bench_args {} {
    global cases
    return [list +params=[file join $cases model_tt.txt] +known=[file join $cases model_known.txt] \
        +expansion=[file join $cases model_expansion.txt]]
}

# Runs the runner on a parameter file of tests/cases, or a missing one, and returns code and output
proc model_run {folder params levels} {
    global cases model_rtl model_runner
    set image [model_compile $folder $model_rtl $model_runner]
    return [model_exec vvp -n $image +params=[file join $cases $params] +levels=$levels]
}

proc model_refuses {name params pattern} {
    lassign [model_run [model_folder $name] $params 0] code output
    if {!$code} {
        error "the model accepted $params"
    }
    if {![string match "*$params*" $output] || ![string match $pattern $output]} {
        error "unexpected message for $params: $output"
    }
}

# BENCH

test model_bench_passes {
    global model_rtl model_bench
    set image [model_compile [model_folder bench] $model_rtl $model_bench]
    lassign [model_exec vvp -n $image {*}[model_bench_args]] code output
    set lines [split [string trim $output] \n]
    same $code 0 "testbench exit code"
    set last [lsearch -inline -not -all $lines {*$finish called*}]
    same [lindex $last end] PASS "last line of the testbench"
}

test model_lint_clean {
    global model_rtl
    lassign [model_exec verilator --lint-only -Wall --timing $model_rtl] code output
    if {$code} {
        error "verilator exited $code: $output"
    }
}

test model_fault_unknown_output_caught {
    global root model_bench
    set folder [model_folder fault]
    set copy [file join $folder poppy_vband_model.sv]
    file copy [file join $root rtl poppy_vband_model.sv] $copy
    lassign [model_exec patch $copy [file join $root tests faults model_unknown_output.patch]] code output
    if {$code} {
        error "patch failed: $output"
    }
    set image [model_compile $folder $copy $model_bench]
    lassign [model_exec vvp -n $image {*}[model_bench_args]] code output
    if {!$code} {
        error "the testbench passed the planted bug"
    }
    if {![string match "*is unknown*" $output]} {
        error "the testbench failed for another reason: $output"
    }
}

# PARAMETER FILES

test model_missing_file_fails {
    model_refuses missing_file model_absent.txt "*cannot read*"
}

test model_garbled_value_fails {
    model_refuses garbled model_garbled.txt "*sat_dbm value '9.35.1' is not a finite real number*"
}

test model_overflow_value_fails {
    model_refuses overflow model_overflow.txt "*gain_db value '1e999' is not a finite real number*"
}

test model_missing_name_fails {
    model_refuses missing_name model_missing.txt "*no value for ibias_power*"
}

test model_unknown_name_fails {
    model_refuses unknown_name model_unknown.txt "*unknown name 'psat_dbm'*"
}

test model_repeated_name_fails {
    model_refuses repeated_name model_repeated.txt "*'knee' given twice*"
}

test model_missing_plusarg_fails {
    global model_rtl model_runner
    set image [model_compile [model_folder no_plusarg] $model_rtl $model_runner]
    lassign [model_exec vvp -n $image +levels=0] code output
    if {!$code || ![string match "*no +params=FILE plusarg*" $output]} {
        error "exit $code: $output"
    }
}

# RUNNER

test model_runner_known_levels {
    lassign [model_run [model_folder runner] model_known.txt -4,0,6] code output
    same $code 0 "runner exit code"
    set lines [lsearch -all -inline [split $output \n] "level *"]
    same [llength $lines] 3 "level lines"
    # P = y / (1 + y/S) with y = 10^((pin + 10)/10) and S = 10 mW, u = P/S
    set expected {
        -4 4.5446 31.3899 11.6216 1.1424
         0 6.9897 40.0000 15.0000 1.2500
         6 9.0268 51.9696 22.7757 1.3996
    }
    foreach line $lines {pin pout ipa idrv ibias} $expected {
        if {![regexp {^level (\S+) pout_dbm (\S+) ipa_ma (\S+) idrv_ma (\S+) ibias_ma (\S+)$} $line -> \
                got_level got_pout got_ipa got_idrv got_ibias]} {
            error "malformed line: $line"
        }
        near $got_level $pin 1e-9 "level"
        near $got_pout $pout 2e-4 "pout_dbm at $pin dBm"
        near $got_ipa $ipa 2e-4 "ipa_ma at $pin dBm"
        near $got_idrv $idrv 2e-4 "idrv_ma at $pin dBm"
        near $got_ibias $ibias 2e-4 "ibias_ma at $pin dBm"
    }
}

test model_runner_empty_levels_fail {
    lassign [model_run [model_folder runner_empty] model_known.txt ""] code output
    if {!$code || ![string match "*not a number*" $output]} {
        error "exit $code: $output"
    }
}
