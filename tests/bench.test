# ============================================================================
# bench.test  Testbench generator and figures of bench logs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib bench.tcl]

set shape {stages 2 mid_units 2 fine_loads 3 hold 2 ref_ns 5.0}

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

proc bench_steps {bench} {
    set codes [::bench::codes $bench $::shape]
    return [::bench::steps $::shape $codes [::bench::periods $bench $codes]]
}

# Bits of a vector, most significant first
proc bits {name high} {
    set result {}
    for {set bit $high} {$bit >= 0} {incr bit -1} {
        lappend result [list $name $bit]
    }
    return $result
}

# Verilated header of the bench top for the small shape
proc header {{held 0}} {
    set ports {
        VL_IN8(&clk,0,0);
        VL_IN8(&ref,0,0);
        VL_OUT8(&en,0,0);
        VL_OUT8(&tap,2,0);
        VL_OUT8(&mid_on,1,0);
        VL_OUT8(&fine_on,2,0);
        VL_OUT8(&step,0,0);
        VL_OUT8(&done,0,0);
    }
    if {$held} {
        append ports {
        VL_OUT8(&held_en,0,0);
        VL_OUT8(&held_tap,2,0);
        VL_OUT8(&held_mid_on,1,0);
        VL_OUT8(&held_fine_on,2,0);
        }
    }
    return "// Verilated -*- C++ -*-\nclass Vlng VL_NOT_FINAL : public VerilatedModel \{\n  public:\n    // PORTS\n$ports\n    // CELLS\n"
}

# ngspice output around the printed figures
set log_head [list "" "Note: No compatibility mode selected!" "" \
    "Circuit: * dco bench, decoder and sequencer through d_cosim" "" \
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "" \
    "Initial Transient Solution" "--------------------------" "" \
    "Node                                   Voltage" \
    "----                                   -------" \
    "vdd                                        1.2" \
    "held_en                            1.18601e-07" \
    " Reference value :  1.01000e-10\r Reference value :  1.12480e-10\r1 : condition met: stop  when v(done) > 0.5" \
    "doAnalyses: Too many iterations without convergence" "" \
    "tran simulation interrupted"]
set log_tail [list "Note: Simulation executed from .control section "]

proc printed {name value} {
    if {[string is double -strict $value]} {
        set value [format %.10e $value]
    }
    return "$name = $value"
}

proc meas {name} {
    return [format "%-20s=  %s" $name 1.152377e-08]
}

# Log of a bench with the given periods in ps. Every window starts 500 ps
# after its pins settled, and every code follows the window before by 10 ps.
# An edit sets the text of one printed value, or drops the line with "-";
# the key pins_I edits the pin names of code I.
proc bench_log {steps periods {edits {}} {extra {}}} {
    set lines $::log_head
    set index 0
    foreach step $steps period $periods {
        set values [list period_$index $period settle_$index 500.0]
        if {$index == 0} {
            lappend lines [meas ready_0]
        } else {
            lappend lines [meas change_$index]
            lappend values gap_$index 10.0
            set names [dict get $step changed]
            if {[dict get $step stop]} {
                lappend names en
            }
            set pin 0
            foreach name $names {
                lappend lines [meas pin_${index}_$pin]
                lappend values margin_${index}_$pin [expr {600.0 + $pin}]
                incr pin
            }
            if {[dict exists $edits pins_$index]} {
                set names [dict get $edits pins_$index]
            }
            if {[llength $names] && $names ne "-"} {
                lappend lines "pins $index [join $names]"
            }
        }
        lappend lines [meas start_$index] [meas end_$index]
        foreach {name value} $values {
            if {[dict exists $edits $name]} {
                set value [dict get $edits $name]
                if {$value eq "-"} {
                    continue
                }
            }
            lappend lines [printed $name $value]
        }
        incr index
    }
    return [join [concat $lines $extra $::log_tail] \n]\n
}

proc figures {bench steps periods {edits {}} {extra {}}} {
    set description [dict create bench $bench shape $::shape steps $steps held {}]
    return [join [::bench::figures $description [bench_log $steps $periods $edits $extra]] \n]
}

proc period_lines {periods} {
    return [lmap period $periods {format "period_ps = %.6g" $period}]
}

# ----------------------------------------------------------------------------
# Code words and pin levels
# ----------------------------------------------------------------------------

foreach {name code levels} {
    coarse_0   {0 0 0} {tap_0 0 tap_1 0 tap_2 1 mid_0 0 mid_1 0 fine_0 1 fine_1 1 fine_2 1}
    coarse_1   {1 0 0} {tap_0 0 tap_1 1 tap_2 0 mid_0 0 mid_1 0 fine_0 1 fine_1 1 fine_2 1}
    coarse_top {2 0 0} {tap_0 1 tap_1 0 tap_2 0 mid_0 0 mid_1 0 fine_0 1 fine_1 1 fine_2 1}
    coarse_big {9 0 0} {tap_0 1 tap_1 0 tap_2 0 mid_0 0 mid_1 0 fine_0 1 fine_1 1 fine_2 1}
    mid_1      {2 1 0} {tap_0 1 tap_1 0 tap_2 0 mid_0 1 mid_1 0 fine_0 1 fine_1 1 fine_2 1}
    mid_top    {2 2 0} {tap_0 1 tap_1 0 tap_2 0 mid_0 1 mid_1 1 fine_0 1 fine_1 1 fine_2 1}
    mid_big    {2 7 0} {tap_0 1 tap_1 0 tap_2 0 mid_0 1 mid_1 1 fine_0 1 fine_1 1 fine_2 1}
    fine_1     {2 0 1} {tap_0 1 tap_1 0 tap_2 0 mid_0 0 mid_1 0 fine_0 0 fine_1 1 fine_2 1}
    fine_2     {2 0 2} {tap_0 1 tap_1 0 tap_2 0 mid_0 0 mid_1 0 fine_0 0 fine_1 0 fine_2 1}
    fine_top   {2 0 3} {tap_0 1 tap_1 0 tap_2 0 mid_0 0 mid_1 0 fine_0 0 fine_1 0 fine_2 0}
    fine_big   {2 0 9} {tap_0 1 tap_1 0 tap_2 0 mid_0 0 mid_1 0 fine_0 0 fine_1 0 fine_2 0}
} {
    test bench-levels-$name "code $code sets its pins as the decoder does" -body {
        ::bench::levels $shape $code
    } -result $levels
}

foreach {bench codes} {
    range      {{0 0 0} {2 2 3}}
    fine       {{2 0 0} {2 0 1} {2 0 2} {2 0 3} {2 2 0} {2 2 1} {2 2 2} {2 2 3}}
    fine_tap_1 {{1 0 0} {1 0 1} {1 0 2} {1 0 3} {1 2 0} {1 2 1} {1 2 2} {1 2 3}}
    fine_mc    {{2 2 0} {2 2 1} {2 2 2} {2 2 3}}
    jump       {{1 2 3} {0 0 0}}
    cover      {{2 0 0} {2 1 0} {2 2 0} {2 0 3} {2 1 3} {2 2 3}
                {1 0 0} {1 1 0} {1 2 0} {1 0 3} {1 1 3} {1 2 3}
                {0 0 0} {1 0 0} {2 0 0} {0 2 0} {1 2 0} {2 2 0}}
} {
    test bench-codes-$bench "the $bench bench runs its codes in order" -body {
        ::bench::codes $bench $shape
    } -result [regsub -all {\s+} $codes { }]
}

test bench-codes-unknown {a bench without a code sequence is refused} -body {
    refused {::bench::codes power $shape} "bench: no code sequence for 'power'"
} -result refused

test bench-periods-1 {the jump bench holds its first code for four periods} -body {
    list [::bench::periods jump {a b}] [::bench::periods range {a b}] [::bench::periods power {a}]
} -result {{4 1} {4 4} 10}

test bench-periods-2 {an unknown bench is refused} -body {
    refused {::bench::periods ramp {a}} "bench: no bench named 'ramp'"
} -result refused

test bench-steps-1 {each step lists the pins that change and stops on a tap change} -body {
    set steps [::bench::steps $shape {{2 0 0} {2 0 1} {1 0 1} {1 2 1} {1 2 1}} {1 1 1 1 1}]
    lmap step $steps {list [dict get $step stop] [dict get $step changed]}
} -result {{0 {}} {0 fine_0} {1 {tap_0 tap_1}} {0 {mid_0 mid_1}} {0 {}}}

test bench-steps-2 {the jump bench stops for the tap change and moves every pin} -body {
    bench_steps jump
} -result {{code {1 2 3} periods 4 stop 0 changed {}} {code {0 0 0} periods 1 stop 1 changed {tap_1 tap_2 mid_0 mid_1 fine_0 fine_1 fine_2}}}

test bench-shape-1 {the first-cut set gives its counts} -body {
    ::bench::shape [::sizes::first_set]
} -result {stages 7 mid_units 23 fine_loads 31 hold 2 ref_ns 5.0}

test bench-shape-2 {a set without stages is refused} -body {
    refused {::bench::shape [dict remove [::sizes::first_set] stages]} "netlist: the size set is missing 'stages'"
} -result refused

# ----------------------------------------------------------------------------
# Verilated ports
# ----------------------------------------------------------------------------

test bench-ports-1 {ports keep the header order and vectors come most significant first} -body {
    ::bench::port_bits {
    // PORTS
    VL_IN8(&clk,0,0);
    VL_IN8(&ref,0,0);
    VL_OUT8(&en,0,0);
    VL_OUT8(&tap,2,0);
    VL_OUT8(&step,0,0);
    VL_OUT8(&done,0,0);
    VL_OUT16(&mid_on,9,0);
    VL_OUT(&fine_on,16,0);

    // CELLS
    Vlng___024root* const rootp;
    }
} -result [list {{clk {}} {ref {}}} [concat {{en {}}} [bits tap 2] {{step {}} {done {}}} \
    [bits mid_on 9] [bits fine_on 16]]]

test bench-ports-2 {a one-bit vector keeps its bit number, a scalar does not} -body {
    ::bench::port_bits {
    VL_IN8(&clk,0,0);
    VL_OUT8(&en,0,0);
    VL_OUT8(&mid_on,0,0);
    VL_OUT8(&held_fine_on,0,0);
    VL_OUT8(&held_en,0,0);
    }
} -result {{{clk {}}} {{en {}} {mid_on 0} {held_fine_on 0} {held_en {}}}}

test bench-ports-3 {the held ring's ports follow the bench's own} -body {
    lindex [::bench::port_bits [header 1]] 1
} -result [concat {{en {}}} [bits tap 2] [bits mid_on 1] [bits fine_on 2] {{step {}} {done {}}} \
    {{held_en {}}} [bits held_tap 2] [bits held_mid_on 1] [bits held_fine_on 2]]

foreach {name text pattern} {
    empty   "// Verilated -*- C++ -*-\nclass Vlng {\n};\n" {bench: no port declarations found in the Verilated header}
    inputs  "    VL_IN8(&clk,0,0);\n    VL_IN8(&ref,0,0);\n"  {bench: no port declarations found in the Verilated header}
    inout   "    VL_IN8(&clk,0,0);\n    VL_INOUT8(&pad,0,0);\n    VL_OUT8(&en,0,0);\n" {bench: the top module has an inout port pad}
} {
    test bench-ports-$name "a header with $name ports is refused" -body {
        refused {::bench::port_bits $text} $pattern
    } -result refused
}

test bench-net-1 {decoder outputs map to block pins of either ring} -body {
    list [::bench::bit_net en ""] [::bench::bit_net tap 2] [::bench::bit_net mid_on 1] \
        [::bench::bit_net fine_on 0] [::bench::bit_net held_mid_on 1] [::bench::bit_net step ""]
} -result {en tap_2 mid_1 fine_0 held_mid_1 step}

test bench-net-2 {an unknown port is refused} -body {
    refused {::bench::bit_net clock ""} "bench: no net for port clock"
} -result refused

# ----------------------------------------------------------------------------
# Sequencer and deck
# ----------------------------------------------------------------------------

test bench-verilog-1 {the code table flags the row before a tap change} -body {
    set text [::bench::top_verilog $shape [bench_steps jump] {0 0 0}]
    regexp -all -inline -line {^\s*8'd\d.*$} $text
} -result [list \
    "            8'd0  : begin coarse = 4'd1 ; mid = 5'd2 ; fine = 5'd3 ; periods = 4'd4 ; next_stop = 1'b1; end" \
    "            8'd1  : begin coarse = 4'd0 ; mid = 5'd0 ; fine = 5'd0 ; periods = 4'd1 ; next_stop = 1'b0; end"]

test bench-verilog-2 {port widths follow the shape and the held ring only with a held code} -body {
    set with [::bench::top_verilog $shape [bench_steps jump] {0 0 0}]
    set without [::bench::top_verilog $shape [bench_steps range]]
    list [regexp -all -inline -line {^\s*output \[\d:0\] \w+} $with] \
        [regexp -all {held} $without] [regexp -line {index == 8'd1\)} $without]
} -result {{{    output [2:0] tap} {    output [1:0] mid_on} {    output [2:0] fine_on} {    output [2:0] held_tap} {    output [1:0] held_mid_on} {    output [2:0] held_fine_on}} 0 1}

test bench-stop-1 {the time bound adds a hold for every tap change} -body {
    format %.4g [::bench::stop_time $shape [bench_steps jump]]
} -result 1.58e-07

test bench-deck-1 {the jump deck prints every figure that the log reader takes} -body {
    set text [::bench::deck jump $shape [bench_steps jump] jump.so [header 1] 1500 {0 0 0}]
    regexp -all -inline -line {^(?:print|echo) .*$} $text
} -result [list "print period_0 settle_0" \
    {echo "pins 1 tap_1 tap_2 mid_0 mid_1 fine_0 fine_1 fine_2 en"} \
    "print period_1 settle_1 gap_1 margin_1_0 margin_1_1 margin_1_2 margin_1_3 margin_1_4 margin_1_5 margin_1_6 margin_1_7" \
    "print held_period"]

test bench-deck-2 {pin searches start 20 ps before the window before ends} -body {
    set text [::bench::deck jump $shape [bench_steps jump] jump.so [header 1] 1500 {0 0 0}]
    regexp -all -inline -line {^(?:let from_1|meas tran pin_1_[07]) .*$} $text
} -result [list {let from_1 = end_0 - 20e-12} \
    {meas tran pin_1_0 when v(tap_1)=$&half cross=1 td=$&from_1} \
    {meas tran pin_1_7 when v(en)=$&half rise=1 td=$&from_1}]

test bench-deck-window {a window opens at the first rising edge after its pins settle} -body {
    set text [::bench::deck jump $shape [bench_steps jump] jump.so [header 1] 1500 {0 0 0}]
    set edges {}
    foreach {-> name edge after} [regexp -all -inline -line \
            {^meas tran ((?:start|end)_\d) when v\(\S+\)=\$&half (rise=\d+) td=\$&(\S+)$} $text] {
        lappend edges [list $name $edge $after]
    }
    set edges
} -result {{start_0 rise=1 ready_0} {end_0 rise=5 ready_0} {start_1 rise=1 ready_1} {end_1 rise=2 ready_1}}

test bench-deck-3 {the period is the window over its periods, in ps} -body {
    set text [::bench::deck jump $shape [bench_steps jump] jump.so [header 1] 1500 {0 0 0}]
    regexp -all -inline -line {^let (?:period|settle|gap)_\d .*$} $text
} -result [list {let period_0 = (end_0 - start_0) * 1e12 / 4} {let settle_0 = (start_0 - ready_0) * 1e12} \
    {let gap_1 = (change_1 - end_0) * 1e12} \
    {let period_1 = (end_1 - start_1) * 1e12 / 1} {let settle_1 = (start_1 - ready_1) * 1e12}]

test bench-deck-4 {the supply current of a drawn charge is positive, in mA} -body {
    set steps [::bench::steps $shape {{2 1 1}} {10}]
    set text [::bench::deck power $shape $steps power.so [header] 1500]
    regexp -line {^let current_ma = (.*)$} $text -> formula
    set formula [string map {charge -1.5e-11 end_0 14e-9 start_0 1.5e-9} $formula]
    format %.6g [expr $formula]
} -result 1.2

test bench-deck-5 {decoder outputs drive the block through the driver resistance} -body {
    set text [::bench::deck range $shape [bench_steps range] range.so [header] 1512.4]
    list [regexp -all -inline -line {^R.*$} $text] [regexp -all {held} $text]
} -result {{{Ren en_drive en 1512} {Rtap_2 tap_2_drive tap_2 1512} {Rtap_1 tap_1_drive tap_1 1512} {Rtap_0 tap_0_drive tap_0 1512} {Rmid_1 mid_1_drive mid_1 1512} {Rmid_0 mid_0_drive mid_0 1512} {Rfine_2 fine_2_drive fine_2 1512} {Rfine_1 fine_1_drive fine_1 1512} {Rfine_0 fine_0_drive fine_0 1512}} 0}

test bench-deck-6 {the bridges take the ports in header order} -body {
    set text [::bench::deck range $shape [bench_steps range] range.so [header] 1500]
    set lines [split $text \n]
    set first [lsearch -glob $lines {Acosim *}]
    join [lrange $lines $first [expr {$first + 2}]] \n
} -result {Acosim [d_clk d_ref]
+ [ d_en d_tap_2 d_tap_1 d_tap_0 d_mid_on_1 d_mid_on_0 d_fine_on_2 d_fine_on_1 d_fine_on_0
+ d_step d_done ] sequencer}

# Every name that a deck prints, given a value, must read back as a full log
foreach bench {range fine fine_tap_1 fine_mc cover jump power} {
    test bench-deck-read-$bench "the $bench deck prints a log that reads back" -body {
        if {$bench eq "power"} {
            set steps [::bench::steps $shape {{2 1 1}} {10}]
            set held {}
        } else {
            set steps [bench_steps $bench]
            set held [expr {$bench eq "jump" ? {0 0 0} : {}}]
        }
        set text [::bench::deck $bench $shape $steps $bench.so [header [llength $held]] 1500 $held]
        set lines {}
        set value 1000.0
        foreach line [split $text \n] {
            if {[regexp {^print (.*)$} $line -> names]} {
                foreach name $names {
                    lappend lines [printed $name [expr {[string match period_* $name] ? $value : 10.0}]]
                    if {[string match period_* $name]} {
                        set value [expr {$value - 1.0}]
                    }
                }
            } elseif {[regexp {^echo "(.*)"$} $line -> echoed]} {
                lappend lines $echoed
            }
        }
        set description [dict create bench $bench shape $shape steps $steps held $held]
        llength [::bench::figures $description [join $lines \n]]
    } -result [dict get {range 4 fine 16 fine_tap_1 16 fine_mc 8 cover 24 jump 4 power 3} $bench]
}

# ----------------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------------

test bench-figures-fine-1 {fine steps in ps and gain nonlinearity per mid group} -body {
    figures fine [bench_steps fine] {1250 1248 1245 1241 1100 1099 1098 1097}
} -result [join [concat [period_lines {1250 1248 1245 1241 1100 1099 1098 1097}] {
    {step_ps = 2} {step_ps = 3} {step_ps = 4} {gain_nl_pct = 33.3333}
    {step_ps = 1} {step_ps = 1} {step_ps = 1} {gain_nl_pct = 0}}] \n]

test bench-figures-fine-2 {the fine bench at tap 1 takes the same figures} -body {
    lrange [split [figures fine_tap_1 [bench_steps fine_tap_1] {2250 2246 2243 2241 2100 2098 2096 2094}] \n] 8 end
} -result {{step_ps = 4} {step_ps = 3} {step_ps = 2} {gain_nl_pct = 33.3333} {step_ps = 2} {step_ps = 2} {step_ps = 2} {gain_nl_pct = 0}}

test bench-figures-fine-3 {the Monte Carlo bench has one group at the top mid code} -body {
    lrange [split [figures fine_mc [bench_steps fine_mc] {1100.5 1099.25 1098 1096.5}] \n] 4 end
} -result {{step_ps = 1.25} {step_ps = 1.25} {step_ps = 1.5} {gain_nl_pct = 12.5}}

test bench-figures-fine-4 {a period rising with the fine code is refused} -body {
    refused {figures fine [bench_steps fine] {1250 1252 1254 1256 1100 1099 1098 1097}} \
        "bench: the mean fine step is -2.0 ps, not positive"
} -result refused

test bench-figures-range-1 {the lowest frequency is the first code, the highest the second} -body {
    figures range [bench_steps range] {4000 1250}
} -result [join {{period_ps = 4000} {period_ps = 1250} {f_lowest_mhz = 250} {f_highest_mhz = 800}} \n]

test bench-figures-range-2 {swapped periods swap the two frequencies} -body {
    lrange [split [figures range [bench_steps range] {1250 4000}] \n] 2 end
} -result {{f_lowest_mhz = 800} {f_highest_mhz = 250}}

# Periods of the cover codes in ps; codes met twice have one period
set cover_periods {
    {2 0 0} 1300 {2 1 0} 1200 {2 2 0} 1100 {2 0 3} 1150 {2 1 3} 1080 {2 2 3} 1000
    {1 0 0} 2000 {1 1 0} 1800 {1 2 0} 1600 {1 0 3} 1700 {1 1 3} 1550 {1 2 3} 1450
    {0 0 0} 3000 {0 2 0} 2500
}

test bench-figures-cover-1 {fine over mid at taps 0 and 1, then mid over tap} -body {
    set steps [bench_steps cover]
    set periods [lmap step $steps {dict get $cover_periods [dict get $step code]}]
    lrange [split [figures cover $steps $periods] \n] 18 end
} -result {{fine_over_mid = 1.5} {fine_over_mid = 1.2} {fine_over_mid = 1.5} {fine_over_mid = 1.25} {mid_over_tap = 0.5} {mid_over_tap = 0.571429}}

test bench-figures-cover-2 {a mid sweep that does not speed up is refused} -body {
    set steps [bench_steps cover]
    set periods [lmap step $steps {dict get $cover_periods [dict get $step code]}]
    lset periods 1 1300
    refused {figures cover $steps $periods} "bench: a step of the sweep is 0 ps, not positive"
} -result refused

test bench-figures-jump-1 {restart error against the held ring} -body {
    figures jump [bench_steps jump] {1300 3060} {} {"held_start          =  1.288554e-08" "held_period = 3.0000000000e+03"}
} -result [join {{period_ps = 1300} {period_ps = 3060} {held_ps = 3000} {restart_error_pct = 2}} \n]

test bench-figures-jump-2 {a restart faster than the held ring gives the same error} -body {
    lindex [split [figures jump [bench_steps jump] {1300 2940} {} {"held_period = 3.0000000000e+03"}] \n] end
} -result {restart_error_pct = 2}

test bench-figures-jump-3 {a jump log without the held period is refused} -body {
    refused {figures jump [bench_steps jump] {1300 3060} {} {"held_start          =  1.288554e-08"}} \
        "bench: the jump log has no held period"
} -result refused

foreach {name value} {zero 0 negative -3000} {
    test bench-figures-jump-held_$name "a $name held period is refused" -body {
        refused {figures jump [bench_steps jump] {1300 3060} {} [list [printed held_period $value]]} "bench: *"
    } -result refused
}

test bench-figures-power-1 {frequency and supply current of the power code} -body {
    set steps [::bench::steps $shape {{2 1 1}} {10}]
    figures power $steps {1250} {} {"current_ma = 1.2000000000e+00"}
} -result [join {{period_ps = 1250} {f_mhz = 800} {idd_ma = 1.2}} \n]

test bench-figures-power-2 {a power log without the supply current is refused} -body {
    set steps [::bench::steps $shape {{2 1 1}} {10}]
    refused {figures power $steps {1250}} "bench: the power log has no supply current"
} -result refused

test bench-figures-power-3 {a negative supply current is refused} -body {
    set steps [::bench::steps $shape {{2 1 1}} {10}]
    refused {figures power $steps {1250} {} {"current_ma = -1.2000000000e+00"}} "bench: *"
} -result refused

# ----------------------------------------------------------------------------
# Step, nonlinearity and cover arithmetic
# ----------------------------------------------------------------------------

test bench-fine-steps-1 {steps are taken within each mid group only} -body {
    ::bench::fine_steps [bench_steps fine] {1250 1248 1245 1241 1100 1099 1098 1097}
} -result {{2 3 4} {1 1 1}}

foreach {name values} {up {2 4} down {4 2} wide_up {1 2 3 6} wide_down {6 3 2 1}} {
    test bench-gain-$name "nonlinearity of $values" -body {
        format %.6g [::bench::gain_nonlinearity $values]
    } -result [expr {[llength $values] == 2 ? 33.3333 : 100}]
}

foreach {name values} {zero {0 0} negative {-1 -2} cancelling {3 -3}} {
    test bench-gain-refused-$name "a $name mean step is refused" -body {
        refused {::bench::gain_nonlinearity $values} "bench: the mean fine step is * ps, not positive"
    } -result refused
}

test bench-cover-1 {ratios of the field range over each step} -body {
    lmap ratio [::bench::cover_ratios {3000.0 2000.0 1300.0} {2500.0 1600.0 1100.0}] {format %.6g $ratio}
} -result {0.5 0.571429}

foreach {name low} {flat {1300.0 1300.0 1100.0} rising {1200.0 1300.0 1100.0}} {
    test bench-cover-refused-$name "a $name step of the sweep is refused" -body {
        refused {::bench::cover_ratios $low {1100.0 1100.0 1000.0}} "bench: a step of the sweep is * ps, not positive"
    } -result refused
}

# ----------------------------------------------------------------------------
# Code nearest a frequency
# ----------------------------------------------------------------------------

proc row {code mhz} {
    return [list $code [expr {1e6 / $mhz}]]
}

foreach {name first second winner} {
    800_up      {799.7 {2 0 0}} {800.5 {2 0 1}} {2 0 1}
    800_down    {800.5 {2 0 1}} {799.7 {2 0 0}} {2 0 1}
    810_up      {809.0 {2 1 0}} {811.5 {2 1 1}} {2 1 0}
    810_down    {811.5 {2 1 1}} {809.0 {2 1 0}} {2 1 0}
} {
    test bench-nearest-$name "the code nearest 810 MHz wins in either order" -body {
        ::bench::nearest [list [row [lindex $first 1] [lindex $first 0]] \
            [row [lindex $second 1] [lindex $second 0]]] 810
    } -result $winner
}

foreach {name table pattern} {
    empty     {}                                     {bench: the period table is empty}
    short     {{{2 0 0}}}                            {bench: period table row '{2 0 0}' is not a code and a period}
    long      {{{2 0 0} 1250 ps}}                    {bench: period table row '{2 0 0} 1250 ps' is not a code and a period}
    garbled   {{{2 0 0} 1250ps}}                     {bench: period of code 2 0 0 is '1250ps', not a number}
    zero      {{{2 0 1} 1234.5} {{2 0 0} 0}}         {bench: period of code 2 0 0 is 0.0, not positive}
    negative  {{{2 0 0} -1234.5}}                    {bench: period of code 2 0 0 is -1234.5, not positive}
} {
    test bench-nearest-$name "a $name period table is refused" -body {
        refused {::bench::nearest $table 810} $pattern
    } -result refused
}

# ----------------------------------------------------------------------------
# Window checks
# ----------------------------------------------------------------------------
# Two fine codes: code 1 moves fine_0 and follows code 0 by 10 ps. The next
# code may follow a window by up to half the period before it.

set pair [::bench::steps $shape {{2 0 0} {2 0 1}} {1 1}]

proc pair_periods {edits} {
    set log [::bench::read_log [bench_log $::pair {1250 1248} $edits] 2]
    return [lmap period [::bench::periods_of $log $::pair] {format %.6g $period}]
}

test bench-window-1 {a clean pair gives its periods} -body {
    pair_periods {}
} -result {1250 1248}

foreach {name edits} {
    settle_0    {settle_0 0}
    settle_1    {settle_1 0}
    margin      {margin_1_0 0}
    gap_zero    {gap_1 0}
    gap_limit   {gap_1 625}
} {
    test bench-window-edge-$name "$edits is just inside the checks" -body {
        pair_periods $edits
    } -result {1250 1248}
}

foreach {name edits pattern} {
    settle_0    {settle_0 -0.001}   {bench: code 0 window starts 0.001 ps before its pins settled}
    settle_1    {settle_1 -0.001}   {bench: code 1 window starts 0.001 ps before its pins settled}
    margin      {margin_1_0 -0.001} {bench: code 1 pin fine_0 crossed 0.001 ps after its window started}
    gap_early   {gap_1 -0.001}      {bench: code 1 was applied -0.001 ps after the window before it ended, outside 0 to half a period}
    gap_late    {gap_1 625.001}     {bench: code 1 was applied 625.001 ps after the window before it ended, outside 0 to half a period}
    gap_before  {period_0 1000 gap_1 600} {bench: code 1 was applied 600.000 ps after the window before it ended, outside 0 to half a period}
    period_zero {period_1 0}        {bench: code 1 period is 0.0 ps, not positive}
    period_neg  {period_0 -1250}    {bench: code 0 period is -1250.0 ps, not positive}
} {
    test bench-window-$name "$edits is refused" -body {
        refused {pair_periods $edits} $pattern
    } -result refused
}

test bench-window-count {a log of two codes does not fit three steps} -body {
    set log [::bench::read_log [bench_log $pair {1250 1248}] 2]
    refused {::bench::periods_of $log [concat $pair [lrange $pair end end]]} "bench: 2 codes measured for 3 steps"
} -result refused

test bench-window-stop-1 {a tap change needs the restart of en among its pins} -body {
    refused {figures range [bench_steps range] {4000 1250} {pins_1 {tap_0 tap_2 mid_0 mid_1 fine_0 fine_1 fine_2}}} \
        "bench: code 1 has no crossing of its changed pin en"
} -result refused

test bench-window-stop-2 {a late restart of en is refused} -body {
    refused {figures range [bench_steps range] {4000 1250} {margin_1_7 -2.5}} \
        "bench: code 1 pin en crossed 2.500 ps after its window started"
} -result refused

# ----------------------------------------------------------------------------
# Missing and garbled logs
# ----------------------------------------------------------------------------

foreach {name edits extra pattern} {
    no_period      {period_1 -}               {}                                   {bench: no period for code 1 of 2}
    no_settle      {settle_0 -}               {}                                   {bench: no settle for code 0 of 2}
    no_gap         {gap_1 -}                  {}                                   {bench: no gap for code 1 of 2}
    no_margin      {margin_1_0 -}             {}                                   {bench: no margin for pin fine_0 of code 1}
    no_pins        {pins_1 -}                 {}                                   {bench: code 1 has no crossing of its changed pin fine_0}
    extra_pin      {pins_1 {fine_0 fine_1}}   {}                                   {bench: no margin for pin fine_1 of code 1}
    twice          {}                         {"period_0 = 1.2500000000e+03"}      {bench: period_0 is printed twice}
    extra_code     {}                         {"period_2 = 1.2460000000e+03"}      {bench: more periods printed than the 2 codes}
    garbled        {period_1 1.248e+03ps}     {}                                   {bench: period_1 is '1.248e+03ps', not a number}
    empty          {settle_1 {}}              {}                                   {bench: settle_1 is '', not a number}
    trailing       {period_0 {1.25e+03 ps}}   {}                                   {bench: no period for code 0 of 2}
    pins_index     {}                         {"pins one fine_0"}                  {bench: pin line 'pins one fine_0' has a bad or repeated index}
    pins_twice     {}                         {"pins 1 fine_0"}                    {bench: pin line 'pins 1 fine_0' has a bad or repeated index}
} {
    test bench-read-$name "a log with $name is refused" -body {
        refused {figures fine_mc $pair {1250 1248} $edits $extra} $pattern
    } -result refused
}

test bench-read-noise {ngspice lines around the figures are ignored} -body {
    set text [bench_log $pair {1250 1248}]
    set log [::bench::read_log $text 2]
    list [string match "*condition met*" $text] [dict get $log codes]
} -result {1 {{period 1250.0 settle 500.0 margins {}} {period 1248.0 settle 500.0 gap 10.0 margins {fine_0 600.0}}}}

test bench-read-crlf {printed values ending in a carriage return still read} -body {
    set text [string map [list \n \r\n] [bench_log $pair {1250 1248}]]
    lmap period [::bench::periods_of [::bench::read_log $text 2] $pair] {format %.6g $period}
} -result {1250 1248}

cleanupTests
