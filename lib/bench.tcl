# ============================================================================
# bench.tcl  Testbench decks, sequencers and figures of the ring DCO
# ============================================================================

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::bench {
    # Bridge and co-simulation timing
    variable cosim_delay 1e-12
    variable adc_delay   1e-12
    variable dac_edge    10e-12

    # Longest period the deck bound allows for any code, in s
    variable period_bound 12e-9

    # Bench definitions: kind, step limit and periods measured per code. The
    # fine benches take their step limit per corner from the accuracy table;
    # the one here serves runs outside signoff.
    variable benches {
        range       {step 5e-12  periods 4}
        fine        {step 5e-12  periods 1}
        fine_tap_1  {step 5e-12  periods 1}
        fine_mc     {step 5e-12  periods 1}
        cover       {step 10e-12 periods 1}
        jump        {step 10e-12 periods 1}
        power       {step 5e-12  periods 10}
        held        {step 10e-12 periods 1}
        search      {step 20e-12 periods 1}
        fine_fine   {step 1e-12  periods 1}
        held_fine   {step 1e-12  periods 1}
    }

    # Ref period of the start pulses, in ns. The ring is held static from the
    # operating point until en rises, so the decoder's start-up hold needs no
    # settling time, and the set's ref period follows only where a later code
    # changes the tap, because the stop of a tap change runs on ref.
    variable start_ns 1.0

    # Periods skipped after en first rises, before the first code's window
    variable skipped 1

    # Frequency at which the power bench measures, the middle of the window
    variable power_mhz 810

}

proc ::bench::setting {bench key} {
    variable benches
    if {![dict exists $benches $bench]} {
        error "bench: no bench named '$bench'"
    }
    return [dict get $benches $bench $key]
}

# ----------------------------------------------------------------------------
# Code word to control pins
# ----------------------------------------------------------------------------
# The same mapping as the decoder: tap K - c with c clamped to K, mid units
# j < m on and fine loads i >= f on.

proc ::bench::tap_of {stages coarse} {
    return [expr {$coarse >= $stages ? 0 : $stages - $coarse}]
}

proc ::bench::levels {shape code} {
    dict with shape {}
    lassign $code coarse mid fine
    set levels {}
    set tap [tap_of $stages $coarse]
    for {set index 0} {$index <= $stages} {incr index} {
        dict set levels tap_$index [expr {$index == $tap}]
    }
    for {set index 0} {$index < $mid_units} {incr index} {
        dict set levels mid_$index [expr {$index < min($mid, $mid_units)}]
    }
    for {set index 0} {$index < $fine_loads} {incr index} {
        dict set levels fine_$index [expr {$index >= min($fine, $fine_loads)}]
    }
    return $levels
}

# Counts of the checked size set that the benches need
proc ::bench::shape {set} {
    set checked [::netlist::check_set $set]
    return [dict create stages [dict get $checked stages] \
        mid_units [llength [dict get $checked mid_units]] \
        fine_loads [dict get $checked fine_loads] \
        hold [dict get $checked hold] ref_ns [dict get $checked ref_ns]]
}

# ----------------------------------------------------------------------------
# Code sequences
# ----------------------------------------------------------------------------
# Each entry is {coarse mid fine}. Coarse K is tap 0 and coarse K - 1 is tap 1.

proc ::bench::fine_sweep {shape coarse mids} {
    set codes {}
    foreach mid $mids {
        for {set fine 0} {$fine <= [dict get $shape fine_loads]} {incr fine} {
            lappend codes [list $coarse $mid $fine]
        }
    }
    return $codes
}

proc ::bench::codes {bench shape} {
    dict with shape {}
    switch -- $bench {
        range {
            return [list {0 0 0} [list $stages $mid_units $fine_loads]]
        }
        fine {
            return [fine_sweep $shape $stages [list 0 $mid_units]]
        }
        fine_tap_1 {
            return [fine_sweep $shape [expr {$stages - 1}] [list 0 $mid_units]]
        }
        fine_mc {
            return [fine_sweep $shape $stages [list $mid_units]]
        }
        cover {
            # Taps from the slowest to tap 0, so that the tap changes once
            # per tap: mid 0 and the top mid code at fine 0 at every tap, and
            # at taps 1 and 0 every mid code at fine 0 and at the top fine
            # code, the fine change right after the mid change
            set codes {}
            for {set coarse 0} {$coarse <= $stages} {incr coarse} {
                if {$coarse >= $stages - 1} {
                    for {set mid 0} {$mid <= $mid_units} {incr mid} {
                        lappend codes [list $coarse $mid 0] [list $coarse $mid $fine_loads]
                    }
                } else {
                    lappend codes [list $coarse 0 0] [list $coarse $mid_units 0]
                }
            }
            return $codes
        }
        jump {
            return [list [list [expr {$stages - 1}] $mid_units $fine_loads] {0 0 0}]
        }
    }
    error "bench: no code sequence for '$bench'"
}

# Periods per code: the jump bench holds tap 1 for four periods first, and
# the range bench takes two at the lowest code, whose period is the longest
proc ::bench::periods {bench codes} {
    set periods [lrepeat [llength $codes] [setting $bench periods]]
    if {$bench eq "jump"} {
        lset periods 0 4
    }
    if {$bench eq "range"} {
        set index 0
        foreach code $codes {
            if {$code eq {0 0 0}} {
                lset periods $index 2
            }
            incr index
        }
    }
    return $periods
}

# Whether a sequence changes the tap after its first code, so that its
# deck needs the set's ref period for the stop
proc ::bench::changes_tap {steps} {
    foreach step [lrange $steps 1 end] {
        if {[dict get $step stop]} {
            return 1
        }
    }
    return 0
}

# Steps of a sequence: {code periods stop changed}, where stop is set where
# the tap changes and changed lists the pins that move from the code before
proc ::bench::steps {shape codes periods} {
    set steps {}
    set before {}
    set tap_before ""
    foreach code $codes count $periods {
        set levels [levels $shape $code]
        set tap [tap_of [dict get $shape stages] [lindex $code 0]]
        set changed {}
        if {[dict size $before]} {
            dict for {pin level} $levels {
                if {[dict get $before $pin] != $level} {
                    lappend changed $pin
                }
            }
        }
        set stop [expr {$tap_before ne "" && $tap != $tap_before}]
        lappend steps [dict create code $code periods $count stop $stop changed $changed]
        set before $levels
        set tap_before $tap
    }
    return $steps
}

# Rising clk edges that the sequencer counts before it moves on from a code.
# A code changes right after a rising clk edge and its window opens at the
# first rising fine edge after its pins settle, a period later, so a code
# costs two periods. The first code also skips the periods after start-up.
# Windows that open earlier, in the period in which a fine code changes or
# half a period after a change, missed the held ring by more than the own
# test allows (Ring DCO Testbenches: Simulation Cost, section 1).
proc ::bench::edges {index step} {
    variable skipped
    set count [expr {[dict get $step periods] + ($index == 0 ? $skipped : 0)}]
    if {$count < 1 || $count > 63} {
        error "bench: code $index needs $count sequencer edges, outside 1 to 63"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Sequencer and decoder top for d_cosim
# ----------------------------------------------------------------------------
# The sequencer moves to the next code on the rising clk edge that ends the
# last measured period of a code, so the bench measures the periods that
# start at the first rising edge after every changed pin has crossed. After
# a tap change it ignores clk until the decoder has dropped en, because the
# ring keeps running until the next ref edge.

proc ::bench::top_verilog {shape steps {held {}}} {
    dict with shape {}
    set count [llength $steps]
    set last [expr {$count - 1}]
    set tap_range "\[$stages:0\]"
    set mid_range "\[[expr {$mid_units - 1}]:0\]"
    set fine_range "\[[expr {$fine_loads - 1}]:0\]"

    set ports [list "    input             clk" "    input             ref" \
        "    output            en" "    output $tap_range tap" \
        "    output $mid_range mid_on" "    output $fine_range fine_on" \
        "    output reg        step" "    output reg        done"]
    if {[llength $held]} {
        lappend ports "    output            held_en" "    output $tap_range held_tap" \
            "    output $mid_range held_mid_on" "    output $fine_range held_fine_on"
    }

    set table {}
    set index 0
    foreach step $steps {
        lassign [dict get $step code] coarse mid fine
        set next [expr {$index < $last ? [dict get [lindex $steps [expr {$index + 1}]] stop] : 0}]
        lappend table [format "            8'd%-3d: begin coarse = 4'd%-2d; mid = 5'd%-2d; fine = 5'd%-2d; target = 6'd%-2d; next_stop = 1'b%d; end" \
            $index $coarse $mid $fine [edges $index $step] $next]
        incr index
    }

    set lines [list "`timescale 1ps/1ps" "" \
        "// The port ref is a keyword of SystemVerilog, so the keyword set is" \
        "// pinned to Verilog-2005 as in the decoder." \
        "`begin_keywords \"1364-2005\"" "" \
        "module bench_top (" [join $ports ",\n"] ");" "" \
        "    reg \[7:0\] index;" "    reg \[5:0\] edges;" "    reg       run;" \
        "    reg       request;" "    reg       seen;" \
        "    reg \[3:0\] coarse;" "    reg \[4:0\] mid;" "    reg \[4:0\] fine;" \
        "    reg \[5:0\] target;" "    reg       next_stop;" "" \
        "    initial begin" "        index   = 8'd0;" "        edges   = 6'd0;" \
        "        run     = 1'b0;" "        request = 1'b0;" "        seen    = 1'b0;" \
        "        step    = 1'b0;" "        done    = 1'b0;" "    end" "" \
        "    // Code table" "    always @(*) begin" "        case (index)" \
        {*}$table \
        "            default: begin coarse = 4'd0; mid = 5'd0; fine = 5'd0; target = 6'd1; next_stop = 1'b0; end" \
        "        endcase" "    end" "" \
        "    // Run from the first ref edge; a stop ends once en is seen low" \
        "    always @(posedge ref) begin" "        run <= 1'b1;" \
        "        if (!en)" "            seen <= request;" "    end" "" \
        "    wire waiting = request != seen;" "" \
        "    // Advance after the measured periods of each code" \
        "    always @(posedge clk) begin" \
        "        if (en && !waiting && !done) begin" \
        "            if (edges == target) begin" \
        "                edges <= 6'd0;" \
        "                if (index == 8'd$last) begin" \
        "                    done <= 1'b1;" \
        "                end else begin" \
        "                    index <= index + 8'd1;" \
        "                    step  <= ~step;" \
        "                    if (next_stop)" \
        "                        request <= ~request;" \
        "                end" \
        "            end else begin" \
        "                edges <= edges + 6'd1;" \
        "            end" \
        "        end" \
        "    end" "" \
        "    dco_decoder decoder (.ref(ref), .run(run), .coarse(coarse), .mid(mid), .fine(fine)," \
        "                         .en(en), .tap(tap), .mid_on(mid_on), .fine_on(fine_on));"]
    if {[llength $held]} {
        lassign $held coarse mid fine
        lappend lines "" "    // Reference ring held at one code from time zero" \
            "    dco_decoder held (.ref(ref), .run(run), .coarse(4'd$coarse), .mid(5'd$mid), .fine(5'd$fine)," \
            "                      .en(held_en), .tap(held_tap), .mid_on(held_mid_on), .fine_on(held_fine_on));"
    }
    lappend lines "" "endmodule" "" "`end_keywords"
    return [join $lines \n]\n
}

# Bits of the library's ports as d_cosim takes them: {inputs outputs}, each
# a list of {name bit}. vlnggen orders the ports as the Verilated header
# declares them, which groups them by C type (ports of up to 8 bits ahead
# of wider ones), and each vector comes most significant bit first.
proc ::bench::port_bits {header} {
    set inputs {}
    set outputs {}
    foreach line [split $header \n] {
        if {![regexp {VL_(IN|OUT|INOUT)\d*\(&(\w+),(\d+),(\d+)\)} $line -> direction name high low]} {
            continue
        }
        if {$direction eq "INOUT"} {
            error "bench: the top module has an inout port $name"
        }
        set bits {}
        if {$high == 0 && $low == 0 && $name ni {tap mid_on fine_on held_tap held_mid_on held_fine_on}} {
            lappend bits [list $name ""]
        } else {
            for {set bit $high} {$bit >= $low} {incr bit -1} {
                lappend bits [list $name $bit]
            }
        }
        if {$direction eq "IN"} {
            lappend inputs {*}$bits
        } else {
            lappend outputs {*}$bits
        }
    }
    if {![llength $inputs] || ![llength $outputs]} {
        error "bench: no port declarations found in the Verilated header"
    }
    return [list $inputs $outputs]
}

# Analog net of an output bit: block pins for the decoder outputs
proc ::bench::bit_net {name bit} {
    set prefix ""
    if {[string match held_* $name]} {
        set prefix held_
        set name [string range $name 5 end]
    }
    switch -- $name {
        en      { return ${prefix}en }
        tap     { return ${prefix}tap_$bit }
        mid_on  { return ${prefix}mid_$bit }
        fine_on { return ${prefix}fine_$bit }
        step    { return step }
        done    { return done }
    }
    error "bench: no net for port $name"
}

proc ::bench::digital {name bit} {
    return [expr {$bit eq "" ? "d_$name" : "d_${name}_$bit"}]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc ::bench::wrapped {head names} {
    return [::netlist::wrapped $head $names]
}

proc ::bench::seconds {value} {
    return [format %.4g $value]
}

# Measures of one code. The period is taken on the fine node, because the
# clk edge is so fast that its crossing, interpolated between time points
# 10 ps apart, moved single steps by 0.3 ps. ngspice keeps a measure to
# seven digits (0.1 ps past 100 ns) and substitutes one into a command with
# six, so the window is measured as one trig and targ interval, only
# differences are printed, in ps, and every search starts 20 ps early.
proc ::bench::measures {index step} {
    variable skipped
    set lines {}
    set printed [list period_$index settle_$index]
    if {$index == 0} {
        lappend lines "meas tran ready_$index when v(en)=\$&half rise=1"
    } else {
        set before end_[expr {$index - 1}]
        lappend lines "let from_$index = $before - 20e-12" \
            "meas tran change_$index when v(step)=\$&half cross=$index" \
            "let ready_$index = change_$index" \
            "let gap_$index = (change_$index - $before) * 1e12"
        lappend printed gap_$index
        set pin_index 0
        set names {}
        set crossings [lmap pin [dict get $step changed] {list $pin cross=1}]
        if {[dict get $step stop]} {
            lappend crossings {en rise=1}
        }
        foreach crossing $crossings {
            lassign $crossing pin edge
            set name pin_${index}_$pin_index
            lappend lines "meas tran $name when v($pin)=\$&half $edge td=\$&from_$index" \
                "if $name > ready_$index" "  let ready_$index = $name" "end"
            lappend names $pin
            incr pin_index
        }
        if {[llength $names]} {
            lappend lines "echo \"pins $index [join $names]\""
        }
    }
    set periods [dict get $step periods]
    set first [expr {$index == 0 ? 1 + $skipped : 1}]
    set last [expr {$first + $periods}]
    lappend lines "meas tran start_$index when v(xdco.fine)=\$&half rise=$first td=\$&ready_$index" \
        "meas tran end_$index when v(xdco.fine)=\$&half rise=$last td=\$&ready_$index" \
        "meas tran window_$index trig v(xdco.fine) val=\$&half rise=$first td=\$&ready_$index targ v(xdco.fine) val=\$&half rise=$last td=\$&ready_$index" \
        "let period_$index = window_$index * 1e12 / $periods" \
        "let settle_$index = (start_$index - ready_$index) * 1e12"
    if {$index > 0} {
        for {set pin 0} {$pin < [llength $names]} {incr pin} {
            lappend lines "let margin_${index}_$pin = (start_$index - pin_${index}_$pin) * 1e12"
            lappend printed margin_${index}_$pin
        }
    }
    lappend lines "print [join $printed]"
    return $lines
}

# Upper bound of the simulated time, reached only when the ring stops early
proc ::bench::stop_time {shape steps} {
    variable period_bound
    variable skipped
    variable start_ns
    set start_s [expr {([dict get $shape hold] + 3) * $start_ns * 1e-9}]
    set hold_s [expr {([dict get $shape hold] + 3) * [dict get $shape ref_ns] * 1e-9}]
    set total [expr {$start_s + $skipped * $period_bound}]
    foreach step $steps {
        set total [expr {$total + ([dict get $step periods] + 2) * $period_bound}]
        if {[dict get $step stop]} {
            set total [expr {$total + $hold_s}]
        }
    }
    return $total
}

# Control pins of the block, in the order of its pin list
proc ::bench::block_pins {shape prefix} {
    dict with shape {}
    set pins {}
    foreach pin [::netlist::dco_pins $stages $mid_units $fine_loads] {
        if {$pin in {clk vdd vss}} {
            lappend pins [expr {$pin eq "clk" ? "${prefix}clk" : $pin}]
        } else {
            lappend pins $prefix$pin
        }
    }
    return $pins
}

# The deck of one bench: DCO, its decoder through d_cosim, the resistor pin
# drivers and the measures of every code. The step limit is the bench's
# unless one is given.
proc ::bench::deck {bench shape steps library header driver_ohm {held {}} {step_limit ""}} {
    variable cosim_delay
    variable adc_delay
    variable dac_edge
    variable start_ns
    dict with shape {}

    # Ref sources. The start pulses stop once en is up: left running, their
    # edges at 1 ns broke a 1 ps run at ss_cold (timestep too small at a ref
    # edge). A second source in series runs the set's ref period from the
    # end of the start pulses where a later code changes the tap.
    set start_s [expr {$start_ns * 1e-9}]
    set ref_s [expr {$ref_ns * 1e-9}]
    set pulses [expr {$hold + 3}]
    set start_pulse "0.1n 10p 10p [seconds [expr {$start_s / 2 - 10e-12}]] [seconds $start_s] $pulses"
    set ref_lines [list "Vref ref 0 pulse(0 {vdd} $start_pulse)"]
    if {[changes_tap $steps]} {
        set late [expr {0.1e-9 + $pulses * $start_s}]
        set ref_lines [list "Vref ref ref_late pulse(0 {vdd} $start_pulse)" \
            "Vref_late ref_late 0 pulse(0 {vdd} [seconds $late] 10p 10p [seconds [expr {$ref_s / 2 - 10e-12}]] [seconds $ref_s])"]
    }
    lassign [port_bits $header] inputs outputs

    set lines [list "* dco $bench bench, decoder and sequencer through d_cosim" ""]
    lappend lines "* The control pins are driven through [format %.0f $driver_ohm] ohm, the output" \
        "* resistance of the kit buffer sg13g2_buf_1 at tt from bin/temring fit." ""
    lappend lines "Vdd vdd 0 {vdd}" "Vss vss 0 0" {*}$ref_lines ""

    lappend lines [wrapped Xdco [concat [block_pins $shape ""] dco]]
    if {[llength $held]} {
        lappend lines [wrapped Xheld [concat [block_pins $shape held_] dco]]
    }
    lappend lines ""

    # Digital side
    lappend lines ".model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=[seconds $adc_delay] fall_delay=[seconds $adc_delay])"
    lappend lines ".model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=[seconds $dac_edge] t_fall=[seconds $dac_edge])"
    lappend lines ".model sequencer d_cosim(simulation=\"$library\" delay=[seconds $cosim_delay])"
    lappend lines "Abridge_in \[clk ref\] \[d_clk d_ref\] bridge_in"
    set digital_in [lmap bit $inputs {digital {*}$bit}]
    set digital_out [lmap bit $outputs {digital {*}$bit}]
    lappend lines [wrapped "Acosim \[[join $digital_in]\]" [concat "\[" $digital_out "\]" sequencer]]
    set driven {}
    set lines_r {}
    foreach bit $outputs {
        set net [bit_net {*}$bit]
        if {$net in {step done}} {
            lappend driven $net
        } else {
            lappend driven ${net}_drive
            lappend lines_r "R$net ${net}_drive $net [format %.0f $driver_ohm]"
        }
    }
    lappend lines [wrapped "Abridge_out \[[join $digital_out]\]" [concat "\[" $driven "\]" bridge_out]]
    lappend lines {*}$lines_r ""

    # Control
    set stop [stop_time $shape $steps]
    if {$step_limit eq ""} {
        set step_limit [setting $bench step]
    }
    if {![string is double -strict $step_limit] || $step_limit <= 0} {
        error "bench: step limit '$step_limit' of $bench is not a positive time"
    }
    lappend lines ".control" "set numdgt=10" "stop when v(done) > 0.5" \
        "tran [seconds $step_limit] [seconds $stop] 0 [seconds $step_limit]" \
        "let half = v(vdd)\[0\] / 2"
    set index 0
    foreach step $steps {
        lappend lines {*}[measures $index $step]
        incr index
    }
    # The run stops as done passes half the supply, so its end is taken at
    # a quarter
    lappend lines "let quarter = half / 2" "meas tran finished when v(done)=\$&quarter rise=1" \
        "let simulated_ns = finished * 1e9" "print simulated_ns"
    if {$bench eq "power"} {
        lappend lines "meas tran charge integ i(Vdd) from=\$&start_0 to=\$&end_0" \
            "let current_ma = -charge / (end_0 - start_0) * 1e3" "print current_ma"
    }
    # The held ring's third period, and for the held comparisons its second
    # to sixth one by one
    if {[llength $held]} {
        lappend lines "meas tran held_window trig v(xheld.fine) val=\$&half rise=3 targ v(xheld.fine) val=\$&half rise=4" \
            "let held_period = held_window * 1e12" "print held_period"
    }
    if {[llength $held] && [string match held* $bench]} {
        for {set rise 2} {$rise < 7} {incr rise} {
            lappend lines "meas tran held_window_$rise trig v(xheld.fine) val=\$&half rise=$rise targ v(xheld.fine) val=\$&half rise=[expr {$rise + 1}]" \
                "let held_period_$rise = held_window_$rise * 1e12" "print held_period_$rise"
        }
    }
    lappend lines "rusage" ".endc" ".end"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Files of one bench
# ----------------------------------------------------------------------------

# An ngspice log with an error, an aborted analysis or no simulated time
proc ::bench::failed_log {log} {
    return [expr {[regexp -line {^\s*(Error|Fatal)} $log]
        || [regexp {Timestep too small|simulation\(s\) aborted} $log]
        || ![regexp -line {^simulated_ns\s*=} $log]}]
}

proc ::bench::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::bench::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Builds a d_cosim library from a top module and the decoder with vlnggen,
# in a folder of its own, and returns the Verilated header text
proc ::bench::build_library {folder name verilog decoder} {
    return [lindex [build_libraries [list [list $folder $name $verilog $decoder]]] 0]
}

# Builds several such libraries side by side, one vlnggen each, and returns
# their header texts in order; a library that is not built fails the lot.
# Each item is {folder name verilog decoder}.
proc ::bench::build_libraries {items} {
    set script {}
    foreach item $items {
        lassign $item folder name verilog decoder
        file mkdir $folder
        write_text [file join $folder $name.v] $verilog
        file delete -force [file join $folder $name.so] [file join $folder ${name}_obj_dir] \
            [file join $folder $name.vstatus]
        append script "(cd '[file normalize $folder]' && ngspice -- vlnggen --top-module bench_top '$name.v' '[file normalize $decoder]' > '$name.vlog' 2>&1; echo \$? > '$name.vstatus') &\n"
    }
    append script "wait\n"
    exec sh -c $script
    set headers {}
    foreach item $items {
        lassign $item folder name
        set header [file join $folder ${name}_obj_dir Vlng.h]
        set status [file join $folder $name.vstatus]
        set built [expr {[file isfile $status] && [string trim [read_text $status]] eq "0"}]
        if {!$built && ![file exists [file join $folder $name.so]] || ![file exists $header]} {
            error "bench: vlnggen built no library for $name; see [file join $folder $name.vlog]"
        }
        lappend headers [read_text $header]
    }
    return $headers
}

# Writes BENCH.sp and BENCH.steps under folder, with the d_cosim library of
# its sequencer and the decoder
proc ::bench::write {bench set folder decoder driver_ohm {library_root {$ROOT}}} {
    set shape [shape $set]
    set codes [codes $bench $shape]
    set held [expr {$bench eq "jump" ? {0 0 0} : {}}]
    set step_limit [expr {$bench eq "fine_mc" ? [limit fine_mc tt] : ""}]
    return [write_codes $bench $bench $shape $codes [periods $bench $codes] $held \
        $folder $decoder $driver_ohm $library_root $step_limit]
}

# The same for any code list, under a name of its own
proc ::bench::write_codes {name bench shape codes periods held folder decoder driver_ohm library_root {step_limit ""}} {
    set steps [steps $shape $codes $periods]
    set header [build_library $folder $name [top_verilog $shape $steps $held] $decoder]
    return [write_deck $name $bench $shape $steps $held $folder $header \
        "$library_root/$folder/$name.so" $driver_ohm $step_limit]
}

# Writes NAME.sp and NAME.steps under folder for a built library
proc ::bench::write_deck {name bench shape steps held folder header library driver_ohm step_limit} {
    write_text [file join $folder $name.sp] [deck $bench $shape $steps $library $header $driver_ohm $held $step_limit]
    write_text [file join $folder $name.steps] [list bench $bench shape $shape steps $steps held $held]\n
    return [file join $folder $name.sp]
}

# ============================================================================
# Figures from a bench log
# ============================================================================

proc ::bench::number {value what} {
    if {![string is double -strict $value]} {
        error "bench: $what is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Periods and their checks from the lines that the deck prints: name = value
# for period_I, settle_I, gap_I and margin_I_J in ps, held_period and
# current_ma, held_period_K of the held comparisons, and pins I NAME ... for
# the pins behind margin_I_J. Every code
# must have its period and settle time, and every named pin its margin.
proc ::bench::read_log {text count} {
    set values {}
    set names {}
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*((?:period|settle|gap|margin)_[0-9_]+|held_period(?:_[0-9]+)?|current_ma)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "bench: $name is printed twice"
            }
            dict set values $name [number $value $name]
        } elseif {[regexp {^pins\s+(\S+)\s*(.*)$} $line -> index pins]} {
            if {![string is integer -strict $index] || [dict exists $names $index]} {
                error "bench: pin line '$line' has a bad or repeated index"
            }
            dict set names $index $pins
        }
    }
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set code {}
        foreach key {period settle} {
            if {![dict exists $values ${key}_$index]} {
                error "bench: no $key for code $index of $count"
            }
            dict set code $key [dict get $values ${key}_$index]
        }
        if {$index > 0} {
            if {![dict exists $values gap_$index]} {
                error "bench: no gap for code $index of $count"
            }
            dict set code gap [dict get $values gap_$index]
        }
        set margins {}
        if {[dict exists $names $index]} {
            set pin 0
            foreach name [dict get $names $index] {
                if {![dict exists $values margin_${index}_$pin]} {
                    error "bench: no margin for pin $name of code $index"
                }
                dict set margins $name [dict get $values margin_${index}_$pin]
                incr pin
            }
        }
        dict set code margins $margins
        lappend codes $code
    }
    if {[dict exists $values period_$count]} {
        error "bench: more periods printed than the $count codes"
    }
    dict set result codes $codes
    foreach key {held_period current_ma} {
        if {[dict exists $values $key]} {
            dict set result $key [dict get $values $key]
        }
    }
    set rises [lsort -integer [lmap name [dict keys $values held_period_*] {string range $name 12 end}]]
    if {[llength $rises]} {
        for {set rise 2} {$rise < [lindex $rises end]} {incr rise} {
            if {$rise ni $rises} {
                error "bench: held_period_$rise is missing below held_period_[lindex $rises end]"
            }
        }
        dict set result held_periods [lmap rise $rises {dict get $values held_period_$rise}]
    }
    return $result
}

# Period of every code in ps. A window must start after every changed pin has
# crossed, and the next code must follow the window's last edge within half
# a period, or the code was late or the sequencer moved on at another edge.
proc ::bench::periods_of {log steps} {
    set codes [dict get $log codes]
    if {[llength $codes] != [llength $steps]} {
        error "bench: [llength $codes] codes measured for [llength $steps] steps"
    }
    set periods {}
    set index 0
    foreach code $codes step $steps {
        dict with code {}
        if {$settle < 0} {
            error "bench: code $index window starts [format %.3f [expr {-$settle}]] ps before its pins settled"
        }
        dict for {pin margin} $margins {
            if {$margin < 0} {
                error "bench: code $index pin $pin crossed [format %.3f [expr {-$margin}]] ps after its window started"
            }
        }
        set changed [dict get $step changed]
        if {[dict get $step stop]} {
            lappend changed en
        }
        foreach pin $changed {
            if {![dict exists $margins $pin]} {
                error "bench: code $index has no crossing of its changed pin $pin"
            }
        }
        if {$index > 0 && ($gap < 0 || $gap > [lindex $periods end] / 2.0)} {
            error "bench: code $index was applied [format %.3f $gap] ps after the window before it ended, outside 0 to half a period"
        }
        if {$period <= 0} {
            error "bench: code $index period is $period ps, not positive"
        }
        lappend periods $period
        incr index
    }
    return $periods
}

# Steps T(f) - T(f + 1) in ps within each run of fine codes at one mid code
proc ::bench::fine_steps {steps periods} {
    set groups {}
    set group {}
    set mid ""
    foreach step $steps period $periods {
        set code_mid [lindex [dict get $step code] 1]
        if {$mid ne "" && $code_mid != $mid} {
            lappend groups $group
            set group {}
        }
        set mid $code_mid
        lappend group $period
    }
    lappend groups $group
    set result {}
    foreach group $groups {
        set values {}
        for {set index 0} {$index < [llength $group] - 1} {incr index} {
            lappend values [expr {[lindex $group $index] - [lindex $group [expr {$index + 1}]]}]
        }
        lappend result $values
    }
    return $result
}

# Largest abs(step - mean) / mean in percent
proc ::bench::gain_nonlinearity {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "bench: the mean fine step is $mean ps, not positive"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $mean) / $mean * 100.0)}]
    }
    return $worst
}

# Range of a field over the step to the next code: (T(low) - T(high)) over
# (T(i) - T(i + 1)) for every step i of a sweep
proc ::bench::cover_ratios {sweep_low sweep_high} {
    set ratios {}
    foreach low $sweep_low high $sweep_high next [lrange $sweep_low 1 end] {
        if {$next eq ""} {
            break
        }
        set step [expr {$low - $next}]
        if {$step <= 0} {
            error "bench: a step of the sweep is [format %.3g $step] ps, not positive"
        }
        lappend ratios [expr {($low - $high) / $step}]
    }
    return $ratios
}

# Period of one code of the cover bench
proc ::bench::cover_period {measured code} {
    if {![dict exists $measured $code]} {
        error "bench: the cover bench measured no period at code $code"
    }
    return [dict get $measured $code]
}

# The code of a period table nearest a frequency; table rows are
# {code period_ps} and the frequency is in MHz
proc ::bench::nearest {table frequency} {
    if {![llength $table]} {
        error "bench: the period table is empty"
    }
    set best ""
    foreach row $table {
        if {[llength $row] != 2} {
            error "bench: period table row '$row' is not a code and a period"
        }
        lassign $row code period
        set period [number $period "period of code $code"]
        if {$period <= 0} {
            error "bench: period of code $code is $period, not positive"
        }
        set distance [expr {abs(1e6 / $period - $frequency)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

proc ::bench::figure {name value} {
    return [format "%s = %.6g" $name $value]
}

# Figures of a bench as name = value lines
proc ::bench::figures {description text} {
    dict with description {}
    set log [read_log $text [llength $steps]]
    set periods [periods_of $log $steps]
    set lines {}
    foreach period $periods {
        lappend lines [figure period_ps $period]
    }
    switch -- $bench {
        range {
            lappend lines [figure f_lowest_mhz [expr {1e6 / [lindex $periods 0]}]] \
                [figure f_highest_mhz [expr {1e6 / [lindex $periods 1]}]]
        }
        fine - fine_tap_1 - fine_mc {
            foreach group [fine_steps $steps $periods] {
                foreach value $group {
                    lappend lines [figure step_ps $value]
                }
                lappend lines [figure gain_nl_pct [gain_nonlinearity $group]]
            }
        }
        cover {
            # Periods by code, so that the figures do not hang on the order
            set stages [dict get $shape stages]
            set top_mid [dict get $shape mid_units]
            set top_fine [dict get $shape fine_loads]
            set measured {}
            foreach step $steps period $periods {
                dict set measured [dict get $step code] $period
            }
            foreach coarse [list $stages [expr {$stages - 1}]] {
                set low {}
                set high {}
                for {set mid 0} {$mid <= $top_mid} {incr mid} {
                    lappend low [cover_period $measured [list $coarse $mid 0]]
                    lappend high [cover_period $measured [list $coarse $mid $top_fine]]
                }
                foreach ratio [cover_ratios $low $high] {
                    lappend lines [figure fine_over_mid $ratio]
                }
            }
            set low {}
            set high {}
            for {set coarse 0} {$coarse <= $stages} {incr coarse} {
                lappend low [cover_period $measured [list $coarse 0 0]]
                lappend high [cover_period $measured [list $coarse $top_mid 0]]
            }
            foreach ratio [cover_ratios $low $high] {
                lappend lines [figure mid_over_tap $ratio]
            }
        }
        jump {
            if {![dict exists $log held_period]} {
                error "bench: the jump log has no held period"
            }
            set held_period [dict get $log held_period]
            if {$held_period <= 0} {
                error "bench: the held period is $held_period ps, not positive"
            }
            set first [lindex $periods 1]
            lappend lines [figure held_ps $held_period] \
                [figure restart_error_pct [expr {abs($first - $held_period) / $held_period * 100.0}]]
        }
        power {
            if {![dict exists $log current_ma]} {
                error "bench: the power log has no supply current"
            }
            if {[dict get $log current_ma] <= 0} {
                error "bench: the supply current is [dict get $log current_ma] mA, not positive"
            }
            lappend lines [figure f_mhz [expr {1e6 / [lindex $periods 0]}]] \
                [figure idd_ma [dict get $log current_ma]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Prediction rows
# ----------------------------------------------------------------------------
# The range bench sets the predicted T_offset against the period at the
# lowest code, and the fine bench the predicted fine step against the mean
# step at tap 0 of each mid code, both as abs(predicted - simulated) over
# simulated in percent.

proc ::bench::error_pct {predicted simulated what} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bench: the $what is '$value', not a positive number"
        }
    }
    return [expr {abs($predicted - $simulated) / $simulated * 100.0}]
}

proc ::bench::prediction_figures {description text prediction} {
    dict with description {}
    set periods [periods_of [read_log $text [llength $steps]] $steps]
    set lines {}
    switch -- $bench {
        range {
            set found {}
            foreach step $steps period $periods {
                if {[dict get $step code] eq {0 0 0}} {
                    lappend found $period
                }
            }
            if {![llength $found]} {
                error "bench: the range bench measured no period at the lowest code"
            }
            lappend lines [figure offset_err_pct \
                [error_pct [dict get $prediction offset_ps] [lindex $found 0] "period at the lowest code"]]
        }
        fine {
            set stages [dict get $shape stages]
            set loads [dict get $shape fine_loads]
            foreach mid [list 0 [dict get $shape mid_units]] key {step_tap0_mid0_ps step_tap0_midtop_ps} {
                set group {}
                foreach step $steps period $periods {
                    lassign [dict get $step code] coarse code_mid fine
                    if {$coarse == $stages && $code_mid == $mid} {
                        dict set group $fine $period
                    }
                }
                if {![dict exists $group 0] || ![dict exists $group $loads]} {
                    error "bench: the fine bench measured no full sweep at tap 0 and mid $mid"
                }
                set mean [expr {([dict get $group 0] - [dict get $group $loads]) / double($loads)}]
                lappend lines [figure step_err_pct [error_pct [dict get $prediction $key] $mean "mean fine step at mid $mid"]]
            }
        }
    }
    return $lines
}

# ============================================================================
# Power bench: code nearest 810 MHz, then its supply current
# ============================================================================
# Every run is a deck of its own in a folder of its own, with the header and
# netlist that signoff gives, and a sequencer built for its codes.

proc ::bench::run_codes {folder name shape codes kind decoder header_path netlist_path driver_ohm} {
    set steps [steps $shape $codes [lrepeat [llength $codes] [setting $kind periods]]]
    set run [file join $folder $name]
    set header [build_library $run $name [top_verilog $shape $steps] $decoder]
    set body [deck $kind $shape $steps [file join [file normalize $run] $name.so] $header $driver_ohm]
    set text "* dco $kind run $name\n.include $header_path\n.include $netlist_path\n[join [lrange [split $body \n] 1 end] \n]"
    write_text [file join $run $name.sp] $text
    return [simulate $run $name $steps {}]
}

# Runs a written deck in its folder and returns {steps periods log}; an
# ngspice error fails the run
proc ::bench::simulate {run name steps environment} {
    set here [pwd]
    cd $run
    set failed [catch {exec env {*}$environment ngspice -b $name.sp > $name.log 2>@1}]
    cd $here
    set log [read_text [file join $run $name.log]]
    if {$failed || [failed_log $log]} {
        error "bench: the $name run failed; see [file join $run $name.log]"
    }
    set parsed [read_log $log [llength $steps]]
    return [list $steps [periods_of $parsed $steps] $parsed]
}

proc ::bench::table {steps periods} {
    return [lmap step $steps period $periods {list [dict get $step code] $period}]
}

# Searches the tap, then the mid code at fine zero, then the fine code, and
# takes the code of every measured one nearest the target
proc ::bench::power {shape folder decoder header netlist driver_ohm} {
    variable power_mhz
    dict with shape {}
    set target [expr {1e6 / $power_mhz}]

    set codes {}
    for {set coarse 0} {$coarse <= $stages} {incr coarse} {
        lappend codes [list $coarse 0 0] [list $coarse $mid_units $fine_loads]
    }
    lassign [run_codes $folder taps $shape $codes search $decoder $header $netlist $driver_ohm] steps periods
    set table [table $steps $periods]
    set chosen ""
    for {set coarse $stages} {$coarse >= 0} {incr coarse -1} {
        set slow [lindex $periods [expr {2 * $coarse}]]
        set fast [lindex $periods [expr {2 * $coarse + 1}]]
        if {$fast <= $target && $target <= $slow} {
            set chosen $coarse
            break
        }
    }
    if {$chosen eq ""} {
        set chosen [lindex [nearest $table $power_mhz] 0]
    }

    set codes {}
    for {set mid 0} {$mid <= $mid_units} {incr mid} {
        lappend codes [list $chosen $mid 0]
    }
    lassign [run_codes $folder mids $shape $codes search $decoder $header $netlist $driver_ohm] steps periods
    lappend table {*}[table $steps $periods]
    set mid 0
    foreach code $codes period $periods {
        if {$period >= $target} {
            set mid [lindex $code 1]
        }
    }

    set codes {}
    for {set fine 0} {$fine <= $fine_loads} {incr fine} {
        lappend codes [list $chosen $mid $fine]
    }
    lassign [run_codes $folder fines $shape $codes search $decoder $header $netlist $driver_ohm] steps periods
    lappend table {*}[table $steps $periods]
    set code [nearest $table $power_mhz]

    lassign [run_codes $folder final $shape [list $code] power $decoder $header $netlist $driver_ohm] steps periods log
    if {![dict exists $log current_ma] || [dict get $log current_ma] <= 0} {
        error "bench: the final power run has no positive supply current"
    }
    lassign $code coarse mid fine
    return [list [figure code_coarse $coarse] [figure code_mid $mid] [figure code_fine $fine] \
        [figure f_mhz [expr {1e6 / [lindex $periods 0]}]] \
        [figure idd_ma [dict get $log current_ma]]]
}

# ============================================================================
# Step limits per corner
# ============================================================================
# The fine benches take the step limit of each corner from the table that
# the accuracy study writes (make accuracy); fine_mc runs at tt only and
# takes the limit of fine there.

namespace eval ::bench {
    variable limits_file benches/limits.tcl
}

proc ::bench::read_limits {path} {
    if {![file isfile $path]} {
        error "bench: no step limit table $path; run make accuracy"
    }
    set text [read_text $path]
    set table {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "limit"} {
            error "bench: $path: line '$line' is not 'limit BENCH.CORNER SECONDS'"
        }
        lassign $line - key value
        if {![regexp {^\w+\.\w+$} $key]} {
            error "bench: $path: '$key' is not BENCH.CORNER"
        }
        if {![string is double -strict $value] || !($value > 0 && $value <= 20e-12)} {
            error "bench: $path: the limit of $key is '$value', not a step of 0 to 20 ps in s"
        }
        if {[dict exists $table $key]} {
            error "bench: $path: $key is given twice"
        }
        dict set table $key $value
    }
    return $table
}

proc ::bench::limit {bench corner {path ""}} {
    variable limits_file
    if {$path eq ""} {
        set path $limits_file
    }
    set table [read_limits $path]
    set source [expr {$bench eq "fine_mc" ? "fine" : $bench}]
    if {![dict exists $table $source.$corner]} {
        error "bench: $path has no step limit for $source at $corner"
    }
    return [dict get $table $source.$corner]
}

# ============================================================================
# Fine benches as commands: the written deck at the corner's step limit
# ============================================================================
# signoff runs a command once per corner with the corner's header and the
# extracted netlist. The deck that bin/temring bench wrote is included with
# the tran line of the corner's limit, and its figures and prediction errors
# are printed as a post script would print them.

proc ::bench::command_deck {text root header netlist step_limit} {
    set lines [split $text \n]
    set out [list "[lindex $lines 0], at a step limit of [seconds $step_limit] s" \
        ".include $header" ".include $netlist"]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^tran\s+\S+\s+(\S+)\s+0\s+\S+$} $line -> stop]} {
            set line "tran [seconds $step_limit] $stop 0 [seconds $step_limit]"
            incr found
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    if {$found != 1} {
        error "bench: the deck has $found tran lines, not one"
    }
    return [join $out \n]
}

proc ::bench::run_command {bench root} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set folder [file join $root build dco bench]
    set sp [read_text [file join $folder $bench.sp]]
    set steps [read_text [file join $folder $bench.steps]]
    set step_limit [limit $bench $corner [file join $root benches limits.tcl]]
    set run $::env(SIGNOFF_DIR)
    write_text [file join $run $bench.sp] \
        [command_deck $sp $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $step_limit]\n
    simulate $run $bench [dict get $steps steps] {}
    set text [read_text [file join $run $bench.log]]
    return [list [figure step_limit_ps [expr {$step_limit * 1e12}]] {*}[figures $steps $text]]
}

# ============================================================================
# Runs outside signoff, for the own tests
# ============================================================================

# Writes the deck of a code list at one corner {section vdd temp} on a
# netlist, in a folder of its own, and returns {run name steps}
proc ::bench::prepare_local {folder name bench shape codes periods held corner decoder netlist driver_ohm {step_limit ""}} {
    return [lindex [prepare_many [list [list $folder $name $bench $shape $codes $periods $held \
        $corner $decoder $netlist $driver_ohm $step_limit]]] 0]
}

# The same for several decks, each item the arguments of prepare_local. The
# libraries are built side by side.
proc ::bench::prepare_many {items} {
    lassign [library_plan $items] builds uses
    set headers [build_libraries $builds]
    set prepared {}
    foreach item $items build $uses {
        lassign $item folder name bench shape codes periods held corner decoder netlist driver_ohm step_limit
        set run [file normalize [file join $folder $name]]
        set steps [steps $shape $codes $periods]
        lassign [lindex $builds $build] library_run library_name
        set deck [write_deck $name $bench $shape $steps $held $run [lindex $headers $build] \
            [file join $library_run $library_name.so] $driver_ohm $step_limit]
        localise $deck $run $bench $name $corner $netlist
        lappend prepared [list $run $name $steps]
    }
    return $prepared
}

# Libraries that such decks need, as {builds uses}: builds lists {folder name
# verilog decoder} of each library, and uses gives for every item the index
# of its build. Items whose sequencer tops are the same text on the same
# decoder share the library of the first.
proc ::bench::library_plan {items} {
    set builds {}
    set shared {}
    set uses {}
    foreach item $items {
        lassign $item folder name bench shape codes periods held corner decoder
        set steps [steps $shape $codes $periods]
        set key [list [file normalize $decoder] [top_verilog $shape $steps $held]]
        if {![dict exists $shared $key]} {
            dict set shared $key [llength $builds]
            lappend builds [list [file normalize [file join $folder $name]] $name [lindex $key 1] [lindex $key 0]]
        }
        lappend uses [dict get $shared $key]
    }
    return [list $builds $uses]
}

# Puts the corner's model section, supply and temperature and the netlist at
# the head of a written deck, and an ngspice start file beside it
proc ::bench::localise {deck run bench name corner netlist} {
    lassign $corner section vdd temp
    set body [read_text $deck]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set header [list "* dco $bench run $name at $section, $vdd V, $temp C" \
        ".lib cornerMOSlv.lib $section" ".temp $temp" ".options temp=$temp" ".param vdd=$vdd" \
        ".include [file normalize $netlist]"]
    write_text $deck "[join $header \n]\n[join [lrange [split $body \n] 1 end] \n]"
    write_text [file join $run .spiceinit] [join [list \
        "osdi '[file join $models osdi psp103.osdi]'" \
        "setcs sourcepath = ( \$sourcepath [file join $models models] )" \
        "set num_threads=1" "set numdgt=10"] \n]\n
}

# Runs one such deck and returns {steps periods log}
proc ::bench::run_local {args} {
    lassign [prepare_local {*}$args] run name steps
    return [simulate $run $name $steps [list SPICE_USERINIT_DIR=$run]]
}

# Runs prepared decks side by side, one ngspice each, and returns their
# {steps periods log} in order; any failed run fails the lot
proc ::bench::run_many {prepared} {
    set script {}
    foreach item $prepared {
        lassign $item run name
        append script "(cd '$run' && SPICE_USERINIT_DIR='$run' ngspice -b '$name.sp' > '$name.log' 2>&1; echo \$? > '$name.status') &\n"
    }
    append script "wait\n"
    exec sh -c $script
    set results {}
    foreach item $prepared {
        lassign $item run name steps
        set status [file join $run $name.status]
        set log [read_text [file join $run $name.log]]
        if {![file isfile $status] || [string trim [read_text $status]] ne "0" || [failed_log $log]} {
            error "bench: the $name run failed; see [file join $run $name.log]"
        }
        set parsed [read_log $log [llength $steps]]
        lappend results [list $steps [periods_of $parsed $steps] $parsed]
    }
    return $results
}
