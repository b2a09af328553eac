# Production trim of the output level

namespace eval trim {
    variable target 2.80
    variable step 0.018
    variable nominal 8
    variable limit 0.020
}

# Code for a part measured at code 8. The error is measured minus 2.80 V, and
# every higher code lowers VOUT by one step, so a high part gets a higher code.
proc trim::code_for {measured} {
    variable target
    variable step
    variable nominal
    if {![string is double -strict $measured]} {
        error "measured output '$measured' is not a number"
    }
    set steps [expr {($measured - $target) / $step}]
    # Halves round away from zero, so +9 mV and -9 mV both move one step.
    set rounded [expr {$steps < 0 ? -int(-$steps + 0.5) : int($steps + 0.5)}]
    set code [expr {$nominal + $rounded}]
    return [expr {min(max($code, 0), 15)}]
}

# Run the procedure against a back end, a command prefix that takes a code and
# returns the mean output in volts. Returns a dict with the measured, chosen
# and trimmed figures.
proc trim::run {measure} {
    variable target
    variable nominal
    variable limit
    set first [{*}$measure $nominal]
    set code [code_for $first]
    set trimmed [expr {$code == $nominal ? $first : [{*}$measure $code]}]
    set error [expr {abs($trimmed - $target)}]
    return [dict create measured $first code $code trimmed $trimmed \
        error_mv [expr {1000.0 * $error}] pass [expr {$error <= $limit}]]
}

# Code held in a generated include.
proc trim::committed_code {path} {
    if {![file readable $path]} {
        error "no committed code in $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+trim_code\s*=\s*(\d+)\s*$} $text -> code] || $code > 15} {
        error "$path holds no trim code from 0 to 15"
    }
    return $code
}
