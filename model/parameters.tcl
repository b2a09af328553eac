# The model's parameter file of one corner, from its block runs

namespace eval parameters {}

# Tracking delay in ns: the mean time from a CLK rise to the PHL rise that
# follows it, over the periods from the fourth after ENA, once the ramp's
# bias has settled.
proc parameters::tracking {table} {
    set times [window::column $table time]
    set level [window::threshold $table]
    set enabled [window::crossings $times [window::column $table v(ena)] $level rise]
    if {[llength $enabled] == 0} {
        error "ENA never rises in the record"
    }
    set rises [window::crossings $times [window::column $table v(clk)] $level rise]
    set latches [window::crossings $times [window::column $table v(phl)] $level rise]
    set delays {}
    foreach rise [lrange [lmap t $rises {expr {$t > [lindex $enabled 0] ? $t : [continue]}}] 3 end] {
        foreach latch $latches {
            if {$latch > $rise} {
                if {$latch - $rise < 25e-9} {
                    lappend delays [expr {$latch - $rise}]
                }
                break
            }
        }
    }
    if {[llength $delays] < 3} {
        error "the record holds [llength $delays] latch phases after a CLK rise, fewer than three"
    }
    return [expr {1e9 * [tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Run the block decks in folder and gather the parameters.
# The comparator's offset in the model is its trip point with the divider as
# its source and the clock running (the trip run), referred to TAP. The offset
# bench's figure, on a search network of 30 kOhm, is printed beside it.
proc parameters::from_blocks {folder} {
    foreach name {SIGNOFF_VDD SIGNOFF_VREF} {
        if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
            error "$name is not set to a number"
        }
    }
    set vref $::env(SIGNOFF_VREF)

    set log [simulate::ngspice divider [simulate::deck model/decks/divider.sp] [file join $folder divider]]
    set divider [blocks::divider $log]

    # The trip run starts 45 mV above the divider's own level at code 8, so a divider
    # that has moved still leaves the trip point inside its 40 mV ramp.
    set start [expr {$vref / [lindex [dict get $divider ratio] 8] + 0.045}]
    set trip_job [simulate::start trip [simulate::deck model/decks/trip.sp \
        [dict create trip_start [format %.4f $start]]] [file join $folder trip]]

    simulate::ngspice pump [simulate::prepare [blocks::pump_deck $blocks::levels]] [file join $folder pump]
    set pump [blocks::pump [window::read_table [file join $folder pump pump.txt]] $blocks::levels]

    set log [simulate::ngspice noise [simulate::extracted_names [simulate::deck benches/noise.sp]] [file join $folder noise]]
    # Every decision sees the sampled kT/C of the hold capacitors and the sampled input noise
    # as well as the tracking noise that .noise gives, so the model takes their sum.
    set noise [blocks::figure [blocks::printed $log] noise_total_mv]

    # The offset bench is a row at tt alone, and its search does not bracket a trip
    # point on the nominal core at ss_cold, so it runs at tt only.
    set static {}
    if {$::env(SIGNOFF_CORNER) eq "tt"} {
        simulate::ngspice offset [simulate::deck benches/offset.sp] [file join $folder offset]
        set static [expr {1e-3 * [comparator::offset [window::read_table [file join $folder offset offset.txt]]]}]
    }

    simulate::finish $trip_job
    set table [window::read_table [file join $folder trip trip.txt]]
    set trip [blocks::trip $table 5.1e-6]
    set tracking [tracking $table]

    set offset [expr {$trip * [lindex [dict get $divider ratio] 8] - $vref}]
    return [dict create vdd $::env(SIGNOFF_VDD) vref $vref trip $trip \
        offset $offset static_offset $static noise [expr {1e-3 * $noise}] \
        c_idle [dict get $pump capacitance] r_divider [dict get $divider r_divider] \
        i_leak [dict get $pump i_leak] tracking_ns $tracking ratio [dict get $divider ratio] \
        pump [dict get $pump rows] step [dict get $pump step] free_level [dict get $pump free_level]]
}

proc parameters::write {parameters path} {
    set handle [open $path w]
    puts $handle "# model parameters from the block runs of one corner, written by model/parameters.tcl"
    foreach name {vdd vref offset noise c_idle r_divider i_leak tracking_ns} {
        puts $handle [format "%s %.9g" $name [dict get $parameters $name]]
    }
    set code 0
    foreach ratio [dict get $parameters ratio] {
        puts $handle [format "ratio %d %.9f" $code $ratio]
        incr code
    }
    foreach row [dict get $parameters pump] {
        puts $handle [format "pump %.4f %.6e %.6e" {*}$row]
    }
    close $handle
}

# The parameters as figures, in the units of the project's documents.
proc parameters::print {parameters} {
    puts [format "trip_v = %.5f" [dict get $parameters trip]]
    puts [format "offset_mv = %.4f" [expr {1e3 * [dict get $parameters offset]}]]
    if {[dict get $parameters static_offset] ne ""} {
        puts [format "static_offset_mv = %.4f" [expr {1e3 * [dict get $parameters static_offset]}]]
    }
    puts [format "noise_mv = %.4f" [expr {1e3 * [dict get $parameters noise]}]]
    puts [format "c_idle_pf = %.2f" [expr {1e12 * [dict get $parameters c_idle]}]]
    puts [format "r_divider_mohm = %.4f" [expr {1e-6 * [dict get $parameters r_divider]}]]
    puts [format "i_leak_na = %.3f" [expr {1e9 * [dict get $parameters i_leak]}]]
    puts [format "tracking_ns = %.3f" [dict get $parameters tracking_ns]]
    puts [format "ratio_8 = %.6f" [lindex [dict get $parameters ratio] 8]]
    if {[dict get $parameters static_offset] ne ""} {
        puts [format "static_trip_v = %.5f" [expr {([dict get $parameters vref] + [dict get $parameters static_offset]) \
            / [lindex [dict get $parameters ratio] 8]}]]
    }
    foreach row [dict get $parameters pump] {
        lassign $row level charge supply
        set name [string map {. p} [format %.1f $level]]
        puts [format "charge_%s_pc = %.4f" $name [expr {1e12 * $charge}]]
        puts [format "supply_%s_pc = %.4f" $name [expr {1e12 * $supply}]]
    }
    puts [format "free_step_mv = %.3f" [expr {1e3 * [dict get $parameters step]}]]
}
