# Runs behind the datasheet's curves, recorded under build/curves
#   tclsh curves/run.tcl ?-j CORES? ?regulate startup offset cextra?
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set out build/curves
set cores 2
set chosen {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    if {$word eq "-j"} {
        set cores [lindex $argv [incr i]]
    } else {
        lappend chosen $word
    }
}
if {![string is integer -strict $cores] || $cores < 1} {
    puts stderr "curves: -j needs a whole number of cores"
    exit 2
}

# one signoff sim a curve group, each into its own folder
set groups [dict create \
    regulate {signoff/sugar_lift.toml regulate --corner tt,ss_cold,ff_hot --at iload=5u,10u,20u,35u,50u} \
    startup {signoff/sugar_lift.toml startup --corner tt,ss_cold,ff_hot} \
    offset {signoff/sugar_lift.toml offset --corner tt} \
    cextra {curves/curves.toml regulate_cextra startup_cextra --corner tt,ss_cold,ff_hot}]
if {$chosen eq ""} {
    set chosen [dict keys $groups]
}
foreach name $chosen {
    if {![dict exists $groups $name]} {
        puts stderr "curves: no group '$name' (groups: [dict keys $groups])"
        exit 2
    }
}

# The commit is stamped on every line, with -dirty when the worktree differs from it,
# so that a figure drawn from these runs can name what was simulated.
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit -dirty
}

file mkdir $out
set log [open [file join $out runs.txt] a]
foreach name $chosen {
    set command [concat signoff sim [dict get $groups $name] -j $cores --out [file join $out $name]]
    puts "curves: $command"
    set start [clock seconds]
    set status [catch {exec {*}$command >@ stdout 2>@ stderr}]
    set seconds [expr {[clock seconds] - $start}]
    puts $log [format "%s commit=%s status=%s wall_s=%d started=%s command=%s" \
        $name $commit [expr {$status ? "failed" : "ok"}] $seconds \
        [clock format $start -format %Y-%m-%dT%H:%M:%SZ -gmt 1] $command]
    flush $log
    # signoff sim also exits non-zero when a row misses at any point of the run, and the
    # regulate group judges idd_noload at every load, so a non-zero exit alone is no failed
    # run. make plots checks that every run left its figures.
    if {$status} {
        puts stderr "curves: signoff sim exited non-zero for $name, see [file join $out $name]"
    }
}
close $log
