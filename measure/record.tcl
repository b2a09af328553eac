# Figures of a whole-macro bench from the record that its deck wrote
#   tclsh measure/record.tcl regulate|startup|function
source [file join [file dirname [info script]] window.tcl]

proc figures {bench table} {
    switch -- $bench {
        regulate {
            # The first toggle after enable steps VOUT about twice as far as
            # the later ones (the cause in the pump is not found yet), so
            # regulation is looked for only after it.
            set first [lindex [window::toggles $table] 0]
            if {$first eq ""} {
                error "the pump never toggles"
            }
            set window [window::regulated $table $first]
            set figures [window::figures $table $window]
            dict set figures tap_shift_mv [window::tap_shift $table $window]
            return $figures
        }
        function {
            return [window::figures $table [window::after_startup $table]]
        }
        startup {
            set figures [window::figures $table [window::after_startup $table]]
            set mean [dict get $figures vout_mean]
            # A final mean outside the specification's band means the part never
            # regulated, and a band around it would time the wrong level.
            if {$mean < 2.75 || $mean > 2.85} {
                error "the final mean [format %.4f $mean] V lies outside 2.75 to 2.85 V"
            }
            dict set figures startup_us [expr {1e6 * [window::settling $table $mean 0.02]}]
            return $figures
        }
        default {
            error "no bench called '$bench'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            error "usage: tclsh measure/record.tcl regulate|startup|function"
        }
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set table [window::read_table [file join $::env(SIGNOFF_DIR) record.txt]]
        window::print [figures [lindex $argv 0] $table]
    } message]} {
        puts stderr "record: $message"
        exit 1
    }
}
