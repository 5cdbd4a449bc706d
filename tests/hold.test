package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. model hold.tcl]

test hold-ratio-1.1 {a figure inside its band returns its ratio to the estimate} -body {
    list [hold::ratio tau 0.8 1.15 0.5 2] [hold::ratio gain 3911.0 3933.0 0.5 2]
} -result {0.6956521739130436 0.9944063056191202}

test hold-ratio-2.1 {twice and half the estimate fail a band of 0.6 to 1.5, in either order} -body {
    list [catch {hold::ratio charge 2.4 1.2 0.6 1.5} high] $high \
        [catch {hold::ratio charge 0.6 1.2 0.6 1.5} low] $low
} -result {1 {charge is 2.4, 2 times its hand estimate 1.2 (allowed 0.6 to 1.5)} 1 {charge is 0.6, 0.5 times its hand estimate 1.2 (allowed 0.6 to 1.5)}}

test hold-ratio-2.2 {a figure of the wrong sign fails} -body {
    hold::ratio charge -0.7 1.2 0.25 2
} -returnCodes error -match glob -result {charge is -0.7, -0.583 times*}

test hold-ratio-2.3 {a missing or garbled figure and a zero estimate fail} -body {
    list [catch {hold::ratio rate "" 0.2 0.3 1.2} message] $message \
        [catch {hold::ratio rate 0.1x 0.2 0.3 1.2}] [catch {hold::ratio rate 0.1 0 0.3 1.2}]
} -result {1 {rate: no figure to hold ( against 0.2)} 1 1}

cleanupTests
