# ============================================================================
# ci.test  Time limit, phases and CPU count of the CI run
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set script [file join $root .ci timed.py]
set folder [file join $root build test ci]
file delete -force $folder
file mkdir $folder

# Busy loop of bash that ends once its own CPU time (user and system, read
# from /proc) reaches the given hundredths of a second. A wall-clock spin
# would give less CPU on a loaded machine.
set spin {
    spin() {
        local target=$(( $1 * $(getconf CLK_TCK) / 100 )) count stat
        while :; do
            for ((count = 0; count < 20000; count++)); do :; done
            read -r -a stat < /proc/$BASHPID/stat
            (( stat[13] + stat[14] >= target )) && break
        done
    }
}

# Runs timed.py in a fresh folder of its own and gives its exit status, its
# output and its wall time
proc timed {name args} {
    set place [file join $::folder $name]
    file mkdir $place
    set here [pwd]
    cd $place
    set started [clock milliseconds]
    set status 0
    if {[catch {exec python3 $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $here
            error "timed.py did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    cd $here
    return [dict create status $status output $output seconds $seconds place $place]
}

proc cpu {run} {
    if {![regexp {ci: \d+ s wall, [0-9.]+ core-minutes \(([0-9.]+) CPU s\)} [dict get $run output] -> seconds]} {
        return -1
    }
    return $seconds
}

proc phase {run name} {
    if {[regexp "ci: phase [string map {" " "\\s"} $name]\\s+(\\d+) s" [dict get $run output] -> seconds]} {
        return $seconds
    }
    if {[regexp "ci: phase [string map {" " "\\s"} $name]\\s+not reached" [dict get $run output]]} {
        return "not reached"
    }
    return missing
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high ? "yes" : "$value outside $low to $high"}
}

proc exists {run path} {
    file exists [file join [dict get $run place] $path]
}

# ----------------------------------------------------------------------------
# Normal end
# ----------------------------------------------------------------------------

test ci-run-1 "a normal run passes its status through and prints every phase" -body {
    set run [timed run-1 5 --phase "first step=." --phase "second step=second" \
        --phase "third step=third" -- sh -c {touch second; sleep 1; touch third; sleep 1; exit 3}]
    set lines [split [dict get $run output] \n]
    list [dict get $run status] [phase $run "first step"] [phase $run "second step"] \
        [phase $run "third step"] [llength [lsearch -all -not -glob $lines "ci: *"]] \
        [regexp {not reached|time limit} [dict get $run output]] [expr {[cpu $run] >= 0}]
} -match regexp -result {^3 [01] [012] [012] 0 0 1$}

test ci-run-2 "a run without phases passes status 0" -body {
    set run [timed run-2 5 -- sh -c {echo hello}]
    list [dict get $run status] [lindex [split [dict get $run output] \n] 0] \
        [regexp {phase} [dict get $run output]]
} -result {0 hello 0}

test ci-run-3 "a process left by the command is ended at once and the status kept" -body {
    set run [timed run-3 20 -- sh -c {sleep 60 & exit 5}]
    list [dict get $run status] [regexp {ci: ending 1 processes that} [dict get $run output]] \
        [within [dict get $run seconds] 0 5]
} -result {5 1 yes}

test ci-run-4 "a command that cannot be started fails" -body {
    set run [timed run-4 5 -- no-such-command-of-temring]
    list [dict get $run status] [regexp {ci: cannot start no-such-command-of-temring} [dict get $run output]]
} -result {127 1}

# ----------------------------------------------------------------------------
# Time limit
# ----------------------------------------------------------------------------

test ci-limit-1 "a run ended by its time limit fails and names the phase not reached" -body {
    set run [timed limit-1 1.5 --phase "build=." --phase "tests=tests" --phase "signoff=signoff" \
        -- sh -c {touch tests; sleep 30; touch signoff}]
    set text [dict get $run output]
    list [dict get $run status] \
        [regexp {ci: sh -c .* was ended by the time limit of 1.5 s, so the run failed} $text] \
        [phase $run build] [phase $run tests] [phase $run signoff] \
        [regexp {core-minutes \([0-9.]+ CPU s\), including the processes that the time limit ended} $text] \
        [within [dict get $run seconds] 1.4 6]
} -match regexp -result {^124 1 [01] [012] {not reached} 1 yes$}

test ci-limit-2 "a command that ends just inside the limit passes" -body {
    set run [timed limit-2 2 -- sleep 1.4]
    list [dict get $run status] [regexp {time limit} [dict get $run output]]
} -result {0 0}

test ci-limit-3 "a command that ends just past the limit fails" -body {
    set run [timed limit-3 2 -- sleep 2.6]
    list [dict get $run status] [regexp {ended by the time limit of 2 s} [dict get $run output]] \
        [within [dict get $run seconds] 1.9 3]
} -result {124 1 yes}

test ci-limit-4 "a child that ignores SIGTERM is killed after the grace and counted" -body {
    set run [timed limit-4 2.5 --grace 1 -- bash -c "$spin
        (trap '' TERM; spin 100; touch spun; while :; do :; done) & wait"]
    list [dict get $run status] [exists $run spun] [within [cpu $run] 1.0 10] \
        [within [dict get $run seconds] 3.3 8]
} -result {124 1 yes yes}

# ----------------------------------------------------------------------------
# CPU count
# ----------------------------------------------------------------------------

test ci-cpu-1 "a busy child that the time limit ended is counted" -body {
    set run [timed cpu-1 3 -- bash -c "$spin
        (spin 150; touch spun; while :; do :; done) & wait"]
    list [dict get $run status] [exists $run spun] [within [cpu $run] 1.2 10]
} -result {124 1 yes}

# The orphan leaves the process group through setsid, so only the sweep of
# the children handed to timed.py can end it. Its output goes to /dev/null
# to avoid holding the pipe of exec open, so one that is left behind fails
# the test instead of hanging it, and is then killed by its pid.
test ci-cpu-2 "a busy orphan whose parent exited early is ended and counted" -body {
    set run [timed cpu-2 3 -- bash -c "$spin
        export -f spin
        bash -c 'setsid bash -c \"echo \\\$\\\$ > orphan; spin 150; touch spun; while :; do :; done\" \
            > /dev/null 2>&1 & exit 0'
        sleep 30"]
    set channel [open [file join [dict get $run place] orphan]]
    set orphan [string trim [read $channel]]
    close $channel
    set left [file exists /proc/$orphan]
    if {$left} {
        exec kill -KILL $orphan
    }
    list [dict get $run status] [exists $run spun] [within [cpu $run] 1.2 10] $left
} -result {124 1 yes 0}

test ci-cpu-3 "the CPU figure agrees with the shell's own times" -body {
    set run [timed cpu-3 10 -- bash -c "$spin
        spin 150; times"]
    regexp {(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s} [dict get $run output] -> um us sm ss
    set own [expr {$um * 60 + $us + $sm * 60 + $ss}]
    list [dict get $run status] [within $own 1.45 3] [within [cpu $run] [expr {$own - 0.1}] [expr {$own + 0.3}]]
} -result {0 yes yes}

# ----------------------------------------------------------------------------
# Phase order
# ----------------------------------------------------------------------------

test ci-phase-1 "phases whose paths appear out of order are taken in order" -body {
    set run [timed phase-1 10 --phase "one=." --phase "two=two" --phase "three=three" \
        -- sh -c {touch three; sleep 2; touch two; sleep 1}]
    list [dict get $run status] [within [phase $run one] 2 3] [phase $run two] \
        [within [phase $run three] 0 1]
} -result {0 yes 0 yes}

test ci-phase-2 "a path left before the run does not start its phase" -body {
    set place [file join $folder phase-2]
    file mkdir $place
    close [open [file join $place old] w]
    file mtime [file join $place old] [expr {[clock seconds] - 600}]
    set run [timed phase-2 5 --phase "one=." --phase "two=old" -- sleep 1.2]
    list [dict get $run status] [phase $run two]
} -result {0 {not reached}}

# ----------------------------------------------------------------------------
# Refused arguments
# ----------------------------------------------------------------------------

proc refused {name args} {
    set run [timed $name {*}$args]
    set lines [split [dict get $run output] \n]
    list [dict get $run status] [llength [lsearch -all -not -glob $lines "ci: *"]] \
        [lindex $lines 0]
}

test ci-refuse-1 "a missing command is refused" -body {
    list [refused refuse-1 5] [refused refuse-1 5 --] [refused refuse-1 5 --phase a=.]
} -result [list \
    {2 0 {ci: no command is given after --}} \
    {2 0 {ci: no command is given after --}} \
    {2 0 {ci: no command is given after --}}]

test ci-refuse-2 "a time limit that is not a positive number is refused" -body {
    list [refused refuse-2 abc -- true] [refused refuse-2 0 -- true] [refused refuse-2 -1 -- true] \
        [refused refuse-2 inf -- true] [refused refuse-2 -- true]
} -result [list \
    {2 0 {ci: time limit 'abc' is not a number of seconds}} \
    {2 0 {ci: time limit '0' is not a positive number of seconds}} \
    {2 0 {ci: time limit '-1' is not a positive number of seconds}} \
    {2 0 {ci: time limit 'inf' is not a positive number of seconds}} \
    {2 0 {ci: no time limit is given}}]

test ci-refuse-3 "a garbled or repeated phase is refused" -body {
    list [refused refuse-3 5 --phase tests -- true] [refused refuse-3 5 --phase =tests -- true] \
        [refused refuse-3 5 --phase tests= -- true] [refused refuse-3 5 --phase -- true] \
        [refused refuse-3 5 --phase a=. --phase a=b -- true] [refused refuse-3 5 --stage a=. -- true]
} -result [list \
    {2 0 {ci: phase 'tests' is not NAME=PATH}} \
    {2 0 {ci: phase '=tests' is not NAME=PATH}} \
    {2 0 {ci: phase 'tests=' is not NAME=PATH}} \
    {2 0 {ci: --phase needs a value}} \
    {2 0 {ci: phase 'a' is given twice}} \
    {2 0 {ci: unknown option '--stage'}}]

test ci-refuse-4 "a refused run starts nothing" -body {
    set run [timed refuse-4 0 -- touch started]
    list [dict get $run status] [exists $run started]
} -result {2 0}

file delete -force $folder
cleanupTests
