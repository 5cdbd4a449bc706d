package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. model fit_ota.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# output of a step that settles as e0 exp(-t/tau) from START, with a kick before it
proc linear_step {start initial step tau e0} {
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        set time [expr {$i * 0.02e-9}]
        if {$time < $start} {
            set error 1.0
        } else {
            set error [expr {min(1.7, $e0 * exp(-($time - $start) / $tau))}]
        }
        lappend times $time
        lappend values [expr {$initial + $step * (1 - $error)}]
    }
    list $times $values
}

# the slewing model: slew at RATE until the error is RATE tau, then settle with tau, all
# delayed so that a linear step's error is E0 exp(-t/tau)
proc slewing_step {start step rate tau e0} {
    set delay [expr {$tau * log($e0)}]
    set size [expr {abs($step)}]
    set slew [expr {max(0.0, ($size - $rate * $tau) / $rate)}]
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        set time [expr {$i * 0.02e-9}]
        set t [expr {$time - $start - $delay}]
        if {$t < 0} {
            set remaining $size
        } elseif {$t < $slew} {
            set remaining [expr {$size - $rate * $t}]
        } else {
            set remaining [expr {min($size, $rate * $tau) * exp(-($t - $slew) / $tau)}]
        }
        lappend times $time
        lappend values [expr {($step < 0 ? -1 : 1) * ($size - $remaining)}]
    }
    list $times $values
}

test otafit-crossing-1.1 {rising and falling edges, interpolated} -body {
    list [otafit::crossing {0 1 2 3} {0 0 1.8 1.8} 0.9] [otafit::crossing {0 1 2 3} {1.8 1.8 1.8 0} 0.45]
} -result {1.5 2.75}

test otafit-crossing-1.2 {only crossings after the start count} -body {
    otafit::crossing {0 1 2 3 4} {0 1.8 0 0 1.8} 0.9 1.5
} -result 3.5

test otafit-crossing-2.1 {a signal that never crosses fails} -body {
    otafit::crossing {0 1 2} {0 0.1 0.2} 0.9
} -returnCodes error -result {no crossing of 0.9}

test otafit-settling-1.1 {tau and e0 of a linear step after its kick} -body {
    lassign [linear_step 4e-9 0.1 -0.02 0.8e-9 7.0] times values
    set fit [otafit::settling $times $values 4e-9 {0.3 0.003}]
    list [near [dict get $fit tau] 0.8e-9 1e-6] [near [dict get $fit e0] 7.0 1e-5] \
        [near [dict get $fit step] -0.02 1e-9] [expr {[dict get $fit misfit] < 1e-6}]
} -result {1 1 1 1}

test otafit-settling-1.2 {a rising step and a slower tau in the other order} -body {
    lassign [linear_step 4e-9 -0.4 0.39 1.7e-9 2.15] times values
    set fit [otafit::settling $times $values 4e-9 {0.3 0.003}]
    list [near [dict get $fit tau] 1.7e-9 1e-6] [near [dict get $fit e0] 2.15 1e-5]
} -result {1 1}

test otafit-settling-1.3 {time is counted from the start, not from zero} -body {
    lassign [linear_step 6e-9 0 0.1 1e-9 2.0] times values
    format %.3f [dict get [otafit::settling $times $values 6e-9 {0.3 0.003}] e0]
} -result 2.000

test otafit-settling-2.1 {an output that does not step fails} -body {
    otafit::settling {0 1 2 3 4 5 6 7 8 9} {1 1 1 1 1 1 1 1 1 1} 0 {0.3 0.003}
} -returnCodes error -result {settling: the output does not step}

test otafit-settling-2.2 {a band with too few samples fails} -body {
    lassign [linear_step 4e-9 0 0.1 0.02e-9 1.0] times values
    otafit::settling $times $values 4e-9 {0.3 0.003}
} -returnCodes error -match glob -result {settling: only * samples between*}

test otafit-settling-2.3 {garbled input fails} -body {
    otafit::settling {0 1 2} {0 1} 0 {0.3 0.003}
} -returnCodes error -match glob -result {settling: 3 times and 2 values}

test otafit-slew-1.1 {depth 2 needs a ratio of e/2; no extra delay is no slewing} -body {
    list [format %.6f [otafit::slew_depth [expr {exp(1) / 2}]]] [otafit::slew_depth 1.0] \
        [otafit::slew_depth 0.9]
} -result {2.000000 1.0 1.0}

test otafit-slew-1.2 {slew_ratio undoes slew_depth} -body {
    set depth [otafit::slew_depth 3.0]
    format %.6f [otafit::slew_ratio [expr {$depth * 0.1 * 1e-9}] 0.1 1e-9]
} -result 3.000000

proc model_fits {steps} {
    set fits {}
    set index 1
    foreach step $steps {
        lassign [slewing_step 4e-9 $step 0.12e9 1.7e-9 2.15] times values
        dict set fits $index [otafit::settling $times $values 4e-9 {0.3 0.003}]
        incr index
    }
    return $fits
}

test otafit-model-1.1 {tau, e0 and the slew rate of the model come back from its steps} -body {
    lmap large {0.39 -0.39} {
        set model [otafit::step_model [model_fits [list 0.005 -0.02 0.08 $large]] {1 2} 4]
        list [format %.4f [expr {1e9 * [dict get $model tau]}]] \
            [format %.4f [dict get $model e0]] [format %.4f [expr {1e-9 * [dict get $model rate]}]] \
            [format %.4f [expr {1e9 * [dict get $model delay]}]] \
            [expr {[dict get $model misfit] < 1e-12}]
    }
} -result {{1.7000 2.1500 0.1200 1.3013 1} {1.7000 2.1500 0.1200 1.3013 1}}

test otafit-model-1.2 {a large step that adds no delay leaves the rate at its lower bound} -body {
    set model [otafit::step_model [model_fits {0.005 0.02 0.1}] {1 2} 3]
    list [format %.4f [dict get $model depth]] [format %.4f [expr {1e-9 * [dict get $model rate]}]]
} -result {1.0000 0.0588}

test otafit-model-2.1 {small steps that settle differently fail} -body {
    set fits [model_fits {0.005 0.02 0.39}]
    dict set fits 2 tau 2.0e-9
    otafit::step_model $fits {1 2} 3
} -returnCodes error -match glob -result {the small steps settle differently*}

test otafit-model-2.2 {a step that the model misses by more than tau fails} -body {
    set fits [model_fits {0.005 0.02 0.08 0.39}]
    dict set fits 3 e0 [expr {10 * [dict get $fits 3 e0]}]
    otafit::step_model $fits {1 2} 4
} -returnCodes error -match glob -result {the slewing model misses a step by 3.9* ns}

test otafit-slope-1.1 {steepest slope in the direction of the step, either sign} -body {
    set times {0 1 2 3 4 5 6 7 8 9}
    list [otafit::steepest $times {0 0 0 1 3 4 5 5 5 5} 1] \
        [otafit::steepest $times {5 5 5 4 2 1 0 0 0 0} 1]
} -result {1.5 1.5}

test otafit-spread-1.1 {largest relative distance from the mean} -body {
    format %.3f [otafit::spread {0.9 1.0 1.1}]
} -result 0.100

test otafit-column-1.1 {a missing column fails} -body {
    spice::column {time {0 1}} vo1
} -returnCodes error -result {no column vo1}

cleanupTests
