# Datasheet table and curves
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set usage "usage: tclsh scripts/datasheet.tcl ?run ?edge? ?clock? ?noise?? ?-signoff FOLDER? ?-curves FOLDER?"
set mode read
set selected {}
set signoff_folder build/signoff
set curve_folder build/datasheet
for {set index 0} {$index < $argc} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        run {set mode run}
        edge - clock - noise {lappend selected $word}
        -signoff {set signoff_folder [lindex $argv [incr index]]}
        -curves {set curve_folder [lindex $argv [incr index]]}
        default {puts stderr $usage; exit 2}
    }
}
if {$signoff_folder eq "" || $curve_folder eq ""} {
    puts stderr $usage
    exit 2
}

set configs {
    sawdem signoff/sawdem.toml
    sawdem_top signoff/sawdem_top.toml
    sawdem_core signoff/sawdem_core.toml
    sawdem_atten signoff/sawdem_atten.toml
    sawdem_ref signoff/sawdem_ref.toml
    sawdem_clksq signoff/sawdem_clksq.toml
    sawdem_lmod signoff/sawdem_lmod.toml
}

# Curve runs: bench, corners and swept parameters
set curve_runs {
    edge {tt,ss_hot} {--at vin_pk=1,2,3,4,5 --at fc=2e7}
    clock {tt} {--at vin_pk=1,2,3,4,5 --at fc=2e7,4e7}
    noise {tt,ss_cold,ss_hot,ff_hot} {}
}

# Netlist behind each bench's figures
set sources {
    system {extracted blocks}
    system_40m {extracted blocks}
    system_forced {extracted blocks}
    hpf_loop {extracted blocks}
    edge {extracted blocks}
    edge_500k {extracted blocks}
    system_500k {extracted blocks}
    rate_change {extracted blocks}
    offset {extracted blocks}
    trim {extracted blocks}
    hyst {extracted blocks}
    overdrive {extracted blocks}
    ref_loop {extracted blocks}
    clock {extracted blocks}
    clock_late {extracted blocks}
    startup {extracted blocks}
    core_edge {extracted core}
    atten_ratio {extracted attenuator}
    ref_alone {extracted reference}
    clksq_duty {extracted squarer}
    lmod_alone {extracted load modulator}
    lmod_depth {extracted blocks}
    lmod_stress {extracted blocks}
    lmod_edges {extracted blocks}
    ip_system {extracted whole IP}
    model {real-number model, parameters from block runs on the extracted blocks}
    model_edge {real-number model, parameters from block runs on the extracted blocks}
    logic_bench RTL
    logic_flow {routed logic (OpenROAD)}
    noise {extracted blocks}
}

proc progress {message} {
    puts "datasheet: $message"
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Split one TOML value into a Tcl value: strings, numbers, booleans, flat arrays
proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return [string map {\\" \"} $inner]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $inner] {
            lappend items [string trim $item \"]
        }
        return $items
    }
    return $text
}

# Read the [[...]] tables of a configuration and its includes
proc read_config {path} {
    set tables {}
    set current {}
    set kind {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$kind ne ""} {
                lappend tables $kind $current
            }
            set kind $name
            set current {}
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line]} {
            if {$kind ne ""} {
                lappend tables $kind $current
            }
            set kind {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "datasheet: $path has a line that is not key = value: $line"
        }
        regsub {\s+#[^"\]\}]*$} $value {} value
        if {$kind eq "" && $key eq "include"} {
            lappend tables {*}[read_config [toml_value $value]]
        } elseif {$kind ne ""} {
            dict set current $key [toml_value $value]
        }
    }
    if {$kind ne ""} {
        lappend tables $kind $current
    }
    return $tables
}

# Split a CSV line, with quoted fields
proc csv_fields {line} {
    set fields {}
    set field {}
    set quoted 0
    foreach char [split $line {}] {
        if {$char eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field {}
        } else {
            append field $char
        }
    }
    lappend fields $field
    return $fields
}

# Read every figure of a run folder's values.csv, by row
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {
        error "datasheet: no $path; give the sign-off folder with -signoff"
    }
    set values {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header of signoff's values.csv"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv_fields $line] row where value
        if {![string is double -strict $value]} {
            error "datasheet: $path has a value that is not a number: $line"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# Read the figures that a run printed as name = value
proc read_printed {path} {
    set figures {}
    if {![file exists $path]} {
        return $figures
    }
    foreach line [split [read_file $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Figures of every run folder of one bench, keyed by folder name
proc bench_runs {folder bench} {
    set runs {}
    foreach run [lsort -dictionary [glob -nocomplain -type d -directory [file join $folder spec $bench] *]] {
        set figures [read_printed [file join $run post.log]]
        if {![dict size $figures]} {
            set figures [read_printed [file join $run run.log]]
        }
        if {![dict size $figures]} {
            set figures [read_printed [file join $run command.log]]
        }
        dict set runs [file tail $run] $figures
    }
    return $runs
}

# Read one figure of report.json, or nothing
proc report_figure {folder name} {
    set path [file join $folder report.json]
    if {[file exists $path] && [regexp "\"[string map {. \\.} $name]\": (\[-0-9.eE+\]+)" [read_file $path] -> value]} {
        return $value
    }
    return {}
}

# Read a check's status and first item of report.json
proc report_check {folder check} {
    set path [file join $folder report.json]
    if {![file exists $path]} {
        return {}
    }
    set pattern "\"$check\": \\{\\s*\"status\": \"(\\w+)\"\[^\\}\]*?\"text\": \"(\[^\"\]*)\""
    if {[regexp $pattern [read_file $path] -> status text]} {
        return [list $status $text]
    }
    return {}
}

# Round a figure for the table
proc figure {value} {
    if {$value eq ""} {
        return ""
    }
    set size [expr {abs($value)}]
    if {$size == round($size) && $size < 1e6} {
        return [format %.0f $value]
    } elseif {$size >= 100} {
        return [format %.0f $value]
    } elseif {$size >= 10} {
        return [format %.1f $value]
    } elseif {$size >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc limit_text {row} {
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return none
}

proc within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# Write a list-table from rows of cells
proc list_table {header rows {widths {}}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach cells [linsert $rows 0 $header] {
        set mark "*"
        foreach cell $cells {
            lappend lines [string trimright "   $mark - $cell"]
            set mark " "
        }
    }
    return [join $lines \n]
}

# Run the curves unless only reading
if {$mode eq "run"} {
    file mkdir $curve_folder
    foreach {bench corner_list options} $curve_runs {
        if {[llength $selected] && $bench ni $selected} {
            continue
        }
        progress "$bench at $corner_list [join $options]"
        set start [clock seconds]
        set log [file join $curve_folder $bench.log]
        file delete -force [file join $curve_folder $bench]
        # signoff sim ends non-zero on any unmet row, so the runs are judged by their figures
        catch {exec signoff sim benches/datasheet.toml $bench --corner $corner_list --samples 0 -j 2 \
            {*}$options --out [file join $curve_folder $bench] > $log 2>@1}
        progress "$bench took [expr {[clock seconds] - $start}] s (log in $log)"
    }
}

# Read the locked corners and the open rows
set corners {}
foreach {kind table} [read_config signoff/sawdem.toml] {
    if {$kind eq "corner"} {
        lappend corners [dict get $table name]
    }
}
set pending {}
foreach line [split [read_file signoff/pending] \n] {
    if {[regexp {^(\S+:spec:\S+)} $line -> key]} {
        lappend pending $key
    }
}

# Read the sign-off folders
set sections {}
foreach {name path} $configs {
    set folder [file join $signoff_folder $name]
    progress "reading $folder"
    set values [read_values $folder]
    set run [expr {[file exists [file join $folder report.json]] ? "signoff run $path" : "signoff sim $path"}]

    # Check that each deck bench simulated the netlist given for it
    foreach cells [glob -nocomplain [file join $folder spec * * cells.spice]] {
        set bench [lindex [file split $cells] end-2]
        set extracted [regexp {extracted} [read_file $cells]]
        if {[dict exists $sources $bench] && [string match "*extracted*" [dict get $sources $bench]] != $extracted} {
            error "datasheet: $cells does not match the netlist given for $bench"
        }
    }

    # Build the rows of this configuration
    set rows {}
    foreach {kind table} [read_config $path] {
        if {$kind eq "spec"} {
            set row_name [dict get $table name]
            set bench [lindex [split [dict get $table figure] .] 0]
            set entries [expr {[dict exists $values $row_name] ? [dict get $values $row_name] : {}}]
            set numbers [lmap entry $entries {lindex $entry 1}]
            set typical [lmap entry $entries {
                if {[lindex [split [lindex $entry 0] " ,"] 0] ne "tt"} continue
                lindex $entry 1
            }]
            set stretch [expr {[dict exists $table stretch] && [dict get $table stretch]}]
            if {![llength $numbers]} {
                set status "not measured"
                set low {}
                set high {}
                set middle {}
            } else {
                set low [tcl::mathfunc::min {*}$numbers]
                set high [tcl::mathfunc::max {*}$numbers]
                set middle {}
                if {[llength $typical] == 1} {
                    set middle [figure $typical]
                } elseif {[llength $typical]} {
                    set middle "[figure [tcl::mathfunc::min {*}$typical]] to [figure [tcl::mathfunc::max {*}$typical]]"
                }
                set met 1
                foreach number $numbers {
                    set met [expr {$met && [within $table $number]}]
                }
                set status [expr {[limit_text $table] eq "none" ? "measured" : $met ? "met" : "unmet"}]
            }
            if {$stretch} {
                append status " (stretch)"
            }
            if {"$name:spec:$row_name" in $pending} {
                append status ", open in signoff/pending"
            }
            set about [expr {[dict exists $table about] ? [dict get $table about] : ""}]
            set source [expr {[dict exists $sources $bench] ? [dict get $sources $bench] : "unknown"}]
            lappend rows [list "``$row_name``: $about" [limit_text $table] [figure $low] $middle [figure $high] \
                [expr {[dict exists $table unit] ? [dict get $table unit] : ""}] "``$bench``, $source" $status]
        } elseif {$kind eq "goal"} {
            set goal [dict get $table figure]
            set value [report_figure $folder $goal]
            set status [expr {$value eq "" ? "not measured" : [within $table $value] ? "met" : "unmet"}]
            lappend rows [list "``$goal`` (goal): [dict get $table value]" [limit_text $table] \
                [figure $value] "" [figure $value] "" "from the rows above" $status]
        }
    }
    dict set sections $name [list $path $run $folder $rows]
}

# Write the table of rows
set lines {}
set checks {}
set header {Row Limit Min {Typical (tt)} Max Unit {Bench and netlist} Status}
foreach {name section} $sections {
    lassign $section path run folder rows
    lappend lines "Rows of $path" [string repeat ~ [string length "Rows of $path"]] ""
    lappend lines "Figures from \`\`$run\`\` at the locked corners [join $corners {, }].\
        Min and max are taken over every corner, swept parameter and mismatch sample of the row." ""
    lappend lines [list_table $header $rows {30 9 8 10 8 6 17 12}] ""
    set cell [expr {$name eq "sawdem_top" ? "sawdem" : $name}]
    foreach check {drc lvs pex lef} {
        set result [report_check $folder $check]
        if {$result ne "" && [lindex $result 0] ne "n/a"} {
            lappend checks [list "[string toupper $check], $cell" {*}$result]
        }
    }
    set area [report_figure $folder $cell.area_um2]
    if {$area ne ""} {
        lappend checks [list "$cell area" recorded "[format %.0f $area] um2"]
    }
}
if {[llength $checks]} {
    lappend lines "Layout checks" "~~~~~~~~~~~~~" ""
    lappend lines "From \`\`signoff run\`\` of each block configuration and of the whole IP's, on their layouts." ""
    lappend lines [list_table {Check Status Result} $checks] ""
}

# Carry the noise section over when no noise runs are at hand
set noise_runs [bench_runs [file join $curve_folder noise] noise]
set old_table [expr {[file exists doc/datasheet_table.rst] ? [read_file doc/datasheet_table.rst] : ""}]
set noise_marker ".. noise estimate"
if {![dict size $noise_runs]} {
    set start [string first $noise_marker $old_table]
    if {$start >= 0} {
        progress "no noise runs in $curve_folder, so the noise section is carried over"
        lappend lines [string trimright [string range $old_table $start end]] ""
    } else {
        progress "no noise runs in $curve_folder and no noise section to carry over"
        lappend lines $noise_marker "" "The noise estimate has not been run (\`\`make datasheet\`\`)." ""
    }
} else {
    set names {
        trip_mv {Trip point, hp less vref, hysteresis off} mV
        gain_low {Gain from hp to the comparator output at 1 kHz} V/V
        noise_band_mhz {Noise bandwidth of that gain} MHz
        density_1k_nv {Input noise density at 1 kHz} nV/rtHz
        density_1m_nv {Input noise density at 1 MHz} nV/rtHz
        input_noise_uv {Comparator input noise, 1 kHz to 10 GHz through its band} {uV rms}
        hp_noise_uv {High-pass and envelope path at hp, through the same band} {uV rms}
        operation_noise_uv {Both together} {uV rms}
        hp_density_1k_nv {Density at hp at 1 kHz (4kTR of the high-pass resistor)} nV/rtHz
    }
    set rows {}
    foreach {figure_name title unit} $names {
        set row [list $title $unit]
        foreach corner $corners {
            if {[dict exists $noise_runs $corner $figure_name]} {
                lappend row [figure [dict get $noise_runs $corner $figure_name]]
            } else {
                lappend row "not measured"
            }
        }
        lappend rows $row
    }
    lappend lines $noise_marker ""
    lappend lines "Estimates from \`\`signoff sim benches/datasheet.toml noise\`\` (\`\`.noise\`\`, extracted core, no mismatch)." ""
    lappend lines [list_table [list Figure Unit {*}$corners] $rows {40 12 12 12 12 12}] ""
}
write_file doc/datasheet_table.rst [join $lines \n]
progress "wrote doc/datasheet_table.rst"

# Draw one curve with gnuplot, keeping the old picture when its runs are absent
proc draw {name title data script} {
    global curve_folder
    set image doc/datasheet_$name.png
    if {![llength $data]} {
        progress "no runs for $image, so it is left as it is"
        return
    }
    set folder [file join $curve_folder plots]
    file mkdir $folder
    set data_file [file join $folder $name.dat]
    write_file $data_file [join $data \n]\n
    set header [string map [list @IMAGE@ $image @TITLE@ $title] {
set terminal pngcairo size 900,360 font ",10"
set output "@IMAGE@"
set termoption noenhanced
set title "@TITLE@"
set grid
set key outside right top
}]
    set script_file [file join $folder $name.gp]
    write_file $script_file "$header[string map [list @DATA@ $data_file] $script]"
    exec gnuplot $script_file 2>@ stderr
    progress "wrote $image"
}

# Plot edge delay against input level
set data {}
set edge_runs [bench_runs [file join $curve_folder edge] edge]
foreach corner {tt ss_hot} {
    set block {}
    dict for {run figures} $edge_runs {
        if {[regexp {^(\w+?)_fc_[0-9.e+]+_vin_pk_([0-9.]+)$} $run -> run_corner level] && $run_corner eq $corner
                && [dict exists $figures rise_ns] && [dict exists $figures fall_ns]} {
            lappend block [list $level [dict get $figures rise_ns] [dict get $figures fall_ns]]
        }
    }
    if {[llength $block]} {
        lappend data "# $corner" {*}[lsort -real -index 0 $block] "" ""
    }
}
draw edge "Edge delay at 20 MHz, extracted core (signoff sim benches/datasheet.toml edge)" $data {
set xlabel "input level (V peak)"
set ylabel "delay (ns)"
set yrange [0:750]
plot 700 with lines dashtype 2 linecolor "black" title "limit", \
    "@DATA@" index 0 using 1:2 with linespoints linecolor 1 title "rise, tt", \
    "@DATA@" index 0 using 1:3 with linespoints linecolor 1 dashtype 3 title "fall, tt", \
    "@DATA@" index 1 using 1:2 with linespoints linecolor 2 title "rise, ss_hot", \
    "@DATA@" index 1 using 1:3 with linespoints linecolor 2 dashtype 3 title "fall, ss_hot"
}

# Plot clock duty against input level
set data {}
set clock_runs [bench_runs [file join $curve_folder clock] clock]
foreach frequency {20000000.0 40000000.0} {
    set block {}
    dict for {run figures} $clock_runs {
        if {[regexp "^tt_fc_${frequency}_vin_pk_(\[0-9.\]+)\$" $run -> level] && [dict exists $figures duty_pct]} {
            lappend block [list $level [dict get $figures duty_pct]]
        }
    }
    if {[llength $block]} {
        lappend data "# $frequency" {*}[lsort -real -index 0 $block] "" ""
    }
}
draw clock "Clock duty cycle at tt, schematic (signoff sim benches/datasheet.toml clock)" $data {
set xlabel "input level (V peak)"
set ylabel "duty cycle (%)"
set yrange [44:56]
plot 45 with lines dashtype 2 linecolor "black" title "limits", \
    55 with lines dashtype 2 linecolor "black" notitle, \
    "@DATA@" index 0 using 1:2 with linespoints title "20 MHz", \
    "@DATA@" index 1 using 1:2 with linespoints title "40 MHz"
}

# Plot offset before and after trim over the mismatch samples
set data {}
set sawdem_folder [lindex [dict get $sections sawdem] 2]
set offset_runs [bench_runs $sawdem_folder offset]
set hyst_runs [bench_runs build/mismatch hyst]
dict for {run figures} $offset_runs {
    if {[regexp {^tt_sample_(\d+)$} $run -> sample] && [dict exists $figures before_mv] && [dict exists $figures after_mv]} {
        set hysteresis NaN
        if {[dict exists $hyst_runs $run hysteresis_mv]} {
            set hysteresis [dict get $hyst_runs $run hysteresis_mv]
        }
        lappend data [list $sample [dict get $figures before_mv] [dict get $figures after_mv] $hysteresis]
    }
}
set data [lsort -integer -index 0 $data]
set offset_script {
set xlabel "mismatch sample"
set ylabel "offset (mV)"
set xrange [0:31]
plot 3 with lines dashtype 2 linecolor "black" title "limit after trim", \
    -3 with lines dashtype 2 linecolor "black" notitle, \
    "@DATA@" using 1:2 with points pointtype 6 title "before trim", \
    "@DATA@" using 1:3 with points pointtype 7 title "after trim"
}
set offset_title "Offset at tt, 30 mismatch samples, extracted core (signoff run signoff/sawdem.toml, offset)"
if {[llength $data] && [lindex $data 0 3] ne "NaN"} {
    set offset_title "Offset and hysteresis at tt, 30 mismatch samples, extracted core (offset: signoff run; hyst: make mismatch)"
    set offset_script "set multiplot layout 1,2\n$offset_script\nunset title\nset ylabel \"hysteresis (mV)\"\nset yrange \[0:25\]\nplot 8 with lines dashtype 2 linecolor \"black\" title \"limits\", 24 with lines dashtype 2 linecolor \"black\" notitle, \"@DATA@\" using 1:4 with points pointtype 7 title \"hysteresis\"\nunset multiplot"
}
draw offset $offset_title $data $offset_script

# Plot supply current at each corner
set data {}
set system_runs [bench_runs $sawdem_folder system]
set system_40m_runs [bench_runs $sawdem_folder system_40m]
set position 0
foreach corner $corners {
    if {[dict exists $system_runs $corner supply_ua]} {
        lappend data [format {%d %s "20 MHz, 1 V" %s} $position $corner [dict get $system_runs $corner supply_ua]]
        incr position
    }
}
foreach level {1.0 5.0} {
    if {[dict exists $system_40m_runs tt_vin_pk_$level supply_ua]} {
        lappend data [format {%d tt "40 MHz, %.0f V" %s} $position $level [dict get $system_40m_runs tt_vin_pk_$level supply_ua]]
        incr position
    }
}
draw supply "Supply current with the bias input, extracted core (signoff run signoff/sawdem.toml, system and system_40m)" $data {
set ylabel "supply current (uA)"
set yrange [0:320]
set bmargin 4
set xrange [-0.6:5.6]
set style fill solid 0.5
set boxwidth 0.6
set key inside top left
plot "@DATA@" using 1:4:xtic(sprintf("%s\n%s", strcol(2), strcol(3))) with boxes notitle, \
    "@DATA@" using 1:4:(sprintf("%.0f", $4)) with labels offset 0,0.8 notitle, \
    260 with lines dashtype 2 linecolor "black" title "limit at 40 MHz, tt"
}

# Plot the comparator's input noise density
set data {}
foreach corner $corners {
    set path [file join $curve_folder noise spec noise $corner noise_input.txt]
    if {[file exists $path]} {
        lappend data "# $corner" {*}[lrange [split [string trim [read_file $path]] \n] 1 end] "" ""
    }
}
draw noise "Comparator input noise density, estimate from .noise, extracted core (signoff sim benches/datasheet.toml noise)" $data {
set xlabel "frequency (Hz)"
set ylabel "density (nV/rtHz)"
set logscale xy
set xrange [1e3:1e8]
set format x "10^%T"
plot for [i=0:3] "@DATA@" index i using 1:2 with lines title word("tt ss_cold ss_hot ff_hot", i+1)
}
