# Arithmetic of the production trim
check "nominal part keeps code 8" {trim::code_for 2.800} 8
check "high part gets a higher code" {trim::code_for 2.836} 10
check "low part gets a lower code" {trim::code_for 2.764} 6
check "just under half a step up rounds down" {trim::code_for 2.8089} 8
check "just over half a step up rounds up" {trim::code_for 2.8091} 9
check "just under half a step down rounds up" {trim::code_for 2.7911} 8
check "just over half a step down rounds down" {trim::code_for 2.7909} 7
check "clamped at 15" {trim::code_for 3.000} 15
check "clamped at 0" {trim::code_for 2.500} 0
check_error "garbled measurement" {trim::code_for 2.8O} "*not a number*"
check_error "missing measurement" {trim::code_for ""} "*not a number*"

# procedure against parts whose output follows the code
proc part {at8 slope code} {
    return [expr {$at8 + $slope * ($code - 8)}]
}
set result [trim::run {part 2.836 -0.018}]
check "high part trims to the target" {dict get $result code} 10
check "trimmed error" {dict get $result error_mv} 0.0 1e-6
check "trimmed part passes" {dict get $result pass} 1
set result [trim::run {part 2.836 0.018}]
check "a code that raises VOUT fails the part" {dict get $result pass} 0
check "error of the wrong direction" {dict get $result error_mv} 72.0 1e-6
set result [trim::run {part 2.700 -0.018}]
check "far part clamps and fails" {list [dict get $result code] [dict get $result pass]} {2 1}
set result [trim::run {part 3.000 -0.018}]
check "far high part clamps at 15" {list [dict get $result code] [format %.0f [dict get $result error_mv]]} {15 74}

# committed code include
check "committed code reads" {trim::committed_code [file join $here cases trim_code_11.spice]} 11
check_error "include without a code" {trim::committed_code [file join $here cases trim_code_bad.spice]} "*no trim code*"
check_error "include missing" {trim::committed_code [file join $here cases no_such_file.spice]} "*no committed code*"
check "the committed include reads" {string is integer [trim::committed_code [file join $root trim typical_trim.spice]]} 1
