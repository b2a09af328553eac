# Datasheet curves from the runs under build/curves, drawn with gnuplot into doc/
#   tclsh curves/plot.tcl ?RUNS?    (RUNS defaults to build/curves)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root curves figures.tcl]

set out [expr {[llength $argv] ? [lindex $argv 0] : "build/curves"}]
set data [file join $out plot]
set samples build/yield/samples.csv
set corners {tt ss_cold ff_hot}
set expected_loads {5 10 20 35 50}
set colours {tt "#000000" ss_cold "#1e63c8" ff_hot "#d03020"}
set failures {}
set sections {}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (apt package gnuplot-nox)"
    exit 1
}
file mkdir $data

proc write_data {name rows} {
    global data
    set path [file join $data $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc gnuplot {png script} {
    set header "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset output '$png'\nset grid lw 0.5 lc rgb '#d0d0d0'\nset key top left\n"
    exec gnuplot << "$header$script"
    puts "plots: wrote $png"
}

# one line a corner, from its own data file
proc corner_lines {files column title_suffix} {
    global colours
    set lines {}
    foreach {corner path} $files {
        lappend lines "'$path' using 1:$column with linespoints pt 7 ps 0.7 lw 1.5 lc rgb '[dict get $colours $corner]' title '$corner$title_suffix'"
    }
    return [join $lines ", "]
}

proc failed {what message} {
    global failures
    puts stderr "plots: $what: $message"
    lappend failures "$what: $message"
}

# runs and their commits
set run_text {}
if {[catch {curves::read_runs [file join $out runs.txt]} runs]} {
    failed runs $runs
    set runs [dict create]
}
dict for {group run} $runs {
    set exit [expr {[dict get $run status] eq "ok" ? 0 : "non-zero"}]
    lappend run_text "| $group | [dict get $run commit] | `[dict get $run command]` | [dict get $run wall_s] | $exit |"
}

# regulation over load
if {[catch {
    set rows [curves::regulation [file join $out regulate]]
    set files {}
    set table {}
    foreach corner $corners {
        set lines {}
        foreach row $rows {
            if {[dict get $row corner] ne $corner} {
                continue
            }
            # gnuplot leaves out a NaN point, which no-load runs give
            set efficiency NaN
            set efficiency_text ""
            if {[dict exists $row efficiency_pct]} {
                set efficiency [dict get $row efficiency_pct]
                set efficiency_text [format %.1f $efficiency]
            }
            lappend lines [list [dict get $row load_ua] [dict get $row vout_mean] [dict get $row ripple_mv] \
                $efficiency [dict get $row idd_ua] [dict get $row pump_duty_pct]]
            lappend table [format "| %s | %g | %.4f | %.1f | %.0f | %.1f | %s |" $corner \
                [dict get $row load_ua] [dict get $row vout_mean] [dict get $row ripple_mv] \
                [dict get $row pump_duty_pct] [dict get $row idd_ua] $efficiency_text]
        }
        set loads [lmap line $lines {format %g [lindex $line 0]}]
        if {$loads ne $expected_loads} {
            error "regulate runs at $corner are at {$loads} uA, not {$expected_loads}"
        }
        lappend files $corner [write_data regulate_$corner.dat $lines]
    }

    gnuplot doc/vout_load.png "set xlabel 'Load current (uA)'
set ylabel 'Mean VOUT (V)'
set xrange \[0:55\]
set yrange \[2.74:2.86\]
set arrow from 0,2.75 to 55,2.75 nohead dt 2 lc rgb '#808080'
set arrow from 0,2.85 to 55,2.85 nohead dt 2 lc rgb '#808080'
plot [corner_lines $files 2 {}]"

    gnuplot doc/ripple_load.png "set xlabel 'Load current (uA)'
set ylabel 'Ripple, peak to peak (mV)'
set xrange \[0:55\]
set yrange \[0:45\]
set arrow from 0,35 to 55,35 nohead dt 2 lc rgb '#808080'
plot [corner_lines $files 3 {}]"

    gnuplot doc/efficiency_load.png "set xlabel 'Load current (uA)'
set ylabel 'Efficiency (%)'
set xrange \[0:55\]
set yrange \[0:70\]
set key bottom right
set arrow from 0,65 to 55,65 nohead dt 2 lc rgb '#808080'
plot [corner_lines $files 4 {}]"

    lappend sections "## Regulation over load

Regulate bench at the typical-trim code, from the pump's running state. Efficiency is the output power over the supply's, with the core extracted and the other blocks from their schematics.

| Corner | Load, uA | Mean VOUT, V | Ripple, mV | Decisions that pump, % | Supply current, uA | Efficiency, % |
|---|---|---|---|---|---|---|
[join $table \n]"
} message]} {
    failed "regulation over load" $message
}

# start-up at each corner
if {[catch {
    set files {}
    set table {}
    foreach corner $corners {
        set folder [file join $out startup spec startup ${corner}_iload_50u]
        set run [curves::startup $folder]
        lappend files $corner [write_data startup_$corner.dat [dict get $run points]]
        set figures [dict get $run figures]
        lappend table [format "| %s | %.2f | %.4f |" $corner [dict get $figures startup_us] [dict get $figures vout_mean]]
    }
    gnuplot doc/startup.png "set xlabel 'Time from EN rising (us)'
set ylabel 'VOUT (V)'
set xrange \[0:6\]
set yrange \[0:3\]
set key bottom right
set arrow from 5,0 to 5,3 nohead dt 2 lc rgb '#808080'
plot [string map {linespoints lines { pt 7 ps 0.7} {}} [corner_lines $files 2 {}]]"
    lappend sections "## Start-up

Start-up bench from VOUT at 0 V at 50 uA, timed from EN rising to the last entry into 2% of the final mean.

| Corner | Start-up, us | Final mean, V |
|---|---|---|
[join $table \n]"
} message]} {
    failed start-up $message
}

# extra capacitance on VOUT, against the macro alone
if {[catch {
    set files {}
    set alone_files {}
    set table {}
    foreach corner $corners {
        set plain [curves::startup [file join $out startup spec startup ${corner}_iload_50u]]
        set loaded [curves::startup [file join $out cextra spec startup_cextra $corner]]
        set regulated [curves::read_figures [file join $out cextra spec regulate_cextra $corner post.log]]
        curves::require $regulated {vout_mean ripple_mv} "regulate_cextra at $corner"
        set alone [curves::read_figures [file join $out regulate spec regulate ${corner}_iload_50u post.log]]
        curves::require $alone {vout_mean ripple_mv} "regulate at $corner and 50 uA"
        lappend files $corner [write_data startup_cextra_$corner.dat [dict get $loaded points]]
        lappend alone_files $corner [write_data startup_alone_$corner.dat [dict get $plain points]]
        lappend table [format "| %s | %.1f | %.1f | %.4f | %.4f | %.2f | %.2f |" $corner \
            [dict get $alone ripple_mv] [dict get $regulated ripple_mv] \
            [dict get $alone vout_mean] [dict get $regulated vout_mean] \
            [dict get $plain figures startup_us] [dict get $loaded figures startup_us]]
    }
    set alone_lines {}
    foreach {corner path} $alone_files {
        lappend alone_lines "'$path' using 1:2 with lines dt 2 lw 1 lc rgb '[dict get $colours $corner]' title '$corner, macro alone'"
    }
    gnuplot doc/startup_cextra.png "set xlabel 'Time from EN rising (us)'
set ylabel 'VOUT (V)'
set xrange \[0:12\]
set yrange \[0:3\]
set key bottom right
set arrow from 5,0 to 5,3 nohead dt 2 lc rgb '#808080'
plot [string map {linespoints lines { pt 7 ps 0.7} {}} [corner_lines $files 2 {, 1 nF more}]], [join $alone_lines {, }]"
    lappend sections "## Extra capacitance on VOUT

Regulate and start-up benches at 50 uA with 1 nF more on VOUT (curves/regulate_cextra.sp and curves/startup_cextra.sp), against the same benches on the macro alone.

| Corner | Ripple alone, mV | Ripple with 1 nF, mV | Mean alone, V | Mean with 1 nF, V | Start-up alone, us | Start-up with 1 nF, us |
|---|---|---|---|---|---|---|
[join $table \n]"
} message]} {
    failed "extra capacitance" $message
}

# comparator offset over the seeds
if {[catch {
    set offsets [curves::offsets [file join $out offset]]
    set summary [curves::statistics $offsets]
    write_data offset.dat [curves::histogram $offsets 0.5]
    gnuplot doc/offset_histogram.png "set xlabel 'Offset after cancellation, at TAP (mV)'
set ylabel 'Seeds'
unset key
set style fill solid 0.6 border lc rgb '#404040'
set boxwidth 0.5
set yrange \[0:*\]
set title sprintf('%d seeds, mean %+.2f mV, sigma %.2f mV', [dict get $summary count], [dict get $summary mean], [dict get $summary sigma])
plot '[file join $data offset.dat]' using 1:2 with boxes lc rgb '#1e63c8' notitle"
    lappend sections [format "## Comparator offset

Offset bench at tt, one fixed seed a sample, on the extracted core. Sigma is the sample standard deviation.

| Seeds | Mean, mV | Sigma, mV | Least, mV | Greatest, mV |
|---|---|---|---|---|
| %d | %+.2f | %.2f | %+.2f | %+.2f |" [dict get $summary count] [dict get $summary mean] \
        [dict get $summary sigma] [dict get $summary least] [dict get $summary greatest]]
} message]} {
    failed "comparator offset" $message
}

# trim yield from the model's samples
if {![file exists $samples]} {
    puts "plots: SKIPPED the trim error distribution, because $samples does not exist (the model's trim yield run writes it)"
    lappend sections "## Trim yield

Not drawn: $samples did not exist when this page was written."
} elseif {[catch {
    set rows [curves::read_samples $samples]
    set yield [curves::trim_yield $rows 20]
    write_data trim_error.dat [curves::histogram [lmap row $rows {dict get $row trimmed_error_mv}] 2]
    gnuplot doc/trim_error.png "set xlabel 'Error after trim, at 1.80 V, 27 C, 25 uA (mV)'
set ylabel 'Parts'
unset key
set style fill solid 0.6 border lc rgb '#404040'
set boxwidth 2
set yrange \[0:*\]
set arrow from -20, graph 0 to -20, graph 1 nohead dt 2 lc rgb '#808080'
set arrow from 20, graph 0 to 20, graph 1 nohead dt 2 lc rgb '#808080'
set title sprintf('%d parts, %.1f%% within 20 mV', [dict get $yield count], [dict get $yield yield_pct])
plot '[file join $data trim_error.dat]' using 1:2 with boxes lc rgb '#1e63c8' notitle"
    set errors [curves::statistics [lmap row $rows {dict get $row trimmed_error_mv}]]
    lappend sections [format "## Trim yield

Model samples of %s, trimmed by the production procedure. A part passes within 20 mV of 2.80 V after trim, and holds its code when tt_v, ss_cold_v and ff_hot_v all lie within 2.75 to 2.85 V.

| Parts | Passed | Yield, %% | Error mean, mV | Error sigma, mV | Holding 2.75 to 2.85 V at every corner, %% |
|---|---|---|---|---|---|
| %d | %d | %.1f | %+.2f | %.2f | %.1f |" $samples [dict get $yield count] [dict get $yield passed] \
        [dict get $yield yield_pct] [dict get $errors mean] [dict get $errors sigma] [dict get $yield corners_held_pct]]
} message]} {
    failed "trim yield" $message
}

# figures behind the curves
set handle [open doc/curves.md w]
puts $handle "# Figures behind the datasheet's curves

Generated by curves/plot.tcl (`make plots`) from the runs that `make curves` recorded in build/curves. Edit the generator, not this page.

| Group | Commit | Command | Wall time, s | signoff sim exit |
|---|---|---|---|---|
[join $run_text \n]

signoff sim exits non-zero when any row misses at any point of its run. The regulate group judges every regulate row at every load, idd_noload among them, so its exit is not 0 on this design, and the figures below are checked run by run instead.

[join $sections \n\n]"
if {$failures ne ""} {
    puts $handle "\n## Not drawn\n"
    foreach failure $failures {
        puts $handle "- $failure"
    }
}
close $handle
puts "plots: wrote doc/curves.md"

if {$failures ne ""} {
    puts stderr "plots: [llength $failures] group(s) could not be drawn"
    exit 1
}
