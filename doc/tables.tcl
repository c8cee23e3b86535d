# ------------------------------------------------------------------------------
# tables.tcl  Datasheet tables from a sign-off run
# ------------------------------------------------------------------------------
# Generates the characteristics tables of doc/datasheet.md from the run
# folders that `make signoff` leaves in build/signoff, and writes them
# between the datasheet's table markers, for example:
#   tclsh doc/tables.tcl build/signoff 1a2b3c4 doc/datasheet.md

if {[llength $argv] != 3} {
    puts stderr "usage: tables.tcl RUN_FOLDER COMMIT DATASHEET"
    exit 1
}
lassign $argv run commit datasheet
set spec [file join $run yuctsense spec]
set corners {tt ss_cold ff_hot}

# ---------------------------------------------------------------- reading
proc slurp {path} {
    if {![file readable $path]} {
        error "tables: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every "name = number" line of a bench log.
proc log_figures {path} {
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp $path]] {
        dict set found $name $value
    }
    return $found
}

proc bench_figure {bench folder log name} {
    global spec
    set figures [log_figures [file join $spec $bench $folder $log]]
    if {![dict exists $figures $name]} {
        error "tables: $bench at $folder printed no $name"
    }
    return [dict get $figures $name]
}

# The rows of values.csv as {row where value}.
proc csv_rows {path} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $path]] \n] 1 end] {
        if {![regexp {^([^,]+),("[^"]*"|[^,]*),([^,]*),} $line -> row where value]} {
            error "tables: $path: unread line '$line'"
        }
        lappend rows [list $row [string trim $where \"] $value]
    }
    return $rows
}

set values [csv_rows [file join $spec values.csv]]

proc row_value {row where} {
    global values
    foreach entry $values {
        if {[lindex $entry 0] eq $row && [lindex $entry 1] eq $where && [lindex $entry 2] ne ""} {
            return [lindex $entry 2]
        }
    }
    error "tables: values.csv has no $row at '$where'"
}

# The view that a run folder simulated: every leaf with numbered devices
# comes from its extracted layout.
proc view {folder} {
    set text [slurp [file join $folder cells.spice]]
    foreach cell {ts_ref ts_trim ts_ldo ts_ring ts_outbuf} {
        if {![regexp -nocase "\n\\.subckt $cell \[^\n\]*\n(.*?)\n\\.ends" $text -> body]} {
            error "tables: $folder holds no $cell"
        }
        if {![regexp -line {^X[0-9]+ } $body]} {
            return "schematic"
        }
    }
    return "extracted leaves"
}

# ---------------------------------------------------------------- rows
proc number {value} {
    if {$value eq "-"} {
        return -
    }
    set magnitude [expr {abs($value)}]
    if {$value == round($value) && $magnitude < 1000} {
        return [expr {round($value)}]
    } elseif {$magnitude >= 1000} {
        return [format %.0f $value]
    } elseif {$magnitude >= 100} {
        return [format %.1f $value]
    } elseif {$magnitude >= 10} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

# min, typ (tt) and max of one figure at the three corners.
proc spread {values} {
    set typical [lindex $values 0]
    return [list [tcl::mathfunc::min {*}$values] $typical [tcl::mathfunc::max {*}$values]]
}

proc line {name condition triple unit source} {
    lassign $triple low typical high
    return "| $name | $condition | [number $low] | [number $typical] | [number $high] | $unit | $source |"
}

set leaves [view [file join $spec macro tt]]
foreach corner $corners {
    if {[view [file join $spec mismatch $corner]] ne $leaves} {
        error "tables: the benches ran on different views"
    }
}
set model "model, fitted to $leaves"

proc each {bench folder log name} {
    global corners
    return [lmap corner $corners {bench_figure $bench [string map [list CORNER $corner] $folder] $log $name}]
}

proc rows {row {suffix ""}} {
    global corners
    return [lmap corner $corners {row_value $row "$corner$suffix"}]
}

# Untrimmed error: the code-10 read at 25 C against the typical part's,
# in degrees of the typical part's mean slope.
set reads [each fcode CORNER_temp_25 command.log read_mhz]
set meanSlope [expr {abs([bench_figure tempco tt post.log slope_mean_pct]) / 100.0}]
set untrimmed [lmap read $reads {expr {($read / [lindex $reads 0] - 1) / $meanSlope}}]

set samples {}
foreach entry $values {
    if {[lindex $entry 0] eq "mismatch_trim_error" && [string match "tt sample *" [lindex $entry 1]]} {
        lappend samples [lindex $entry 2]
    }
}
if {[llength $samples] != 30} {
    error "tables: [llength $samples] mismatch samples, not 30"
}
set sigma [row_value frequency_sigma "tt, sigma/mean of 30 samples"]
# The idle current of a trimmed typical part: the current bench's read at
# the code that the part picks at 25 C, with fout loaded as in section 3.
set idleCode [number [bench_figure current tt command.log code]]
set idle [bench_figure current tt command.log idd_picked_ua]

set frequency [join [list \
    "| Parameter | Conditions | Min | Typ | Max | Unit | Source |" \
    "|---|---|---|---|---|---|---|" \
    [line "Frequency, untrimmed" "code 10, 25 C" [spread $reads] MHz $leaves] \
    [line "Untrimmed error" "code 10, 25 C, against the typical part" [spread $untrimmed] C $leaves] \
    [line "Frequency code" "picked at 25 C" [spread [each fcode CORNER_temp_25 command.log code]] "" $leaves] \
    [line "Frequency, code set" "25 C" [spread [each fcode CORNER_temp_25 command.log f25_mhz]] MHz $leaves] \
    [line "Error from 5.00 MHz, code set" "25 C" [spread [rows frequency_code " temp=25"]] % $leaves] \
    [line "Frequency sigma over mean" "code 10, 25 C, 30 mismatch samples" [list - [expr {100 * $sigma}] -] % "$leaves, tt"] \
    [line "Slope, least magnitude" "-40 to 125 C, code 10" [spread [rows slope]] %/C $leaves] \
    [line "Slope, mean" "-40 to 125 C, code 10" [spread [each tempco CORNER post.log slope_mean_pct]] %/C $leaves] \
    ] \n]

set trimmed [join [list \
    "| Parameter | Conditions | Min | Typ | Max | Unit | Source |" \
    "|---|---|---|---|---|---|---|" \
    [line "Trimmed error" "-40 to 125 C, 1.62 to 1.98 V" [spread [rows trim_error]] C $model] \
    [line "Trimmed error" "0 to 70 C, 1.62 to 1.98 V" [spread [rows trim_error_0_70]] C $model] \
    [line "Trimmed error, whole macro" "-40 and 125 C, corner supply" [spread [rows trimmed_error_nominal]] C $leaves] \
    [line "Trimmed error, whole macro" "-40 and 125 C, 30 mismatch samples at tt" \
         [list [tcl::mathfunc::min {*}$samples] - [tcl::mathfunc::max {*}$samples]] C $leaves] \
    [line "Model against transistors" "-40, 27 and 125 C, same trim" [spread [rows model_agreement]] C "model against $leaves"] \
    [line "Model ring fit residual" "codes 4, 10 and 17, -40 to 125 C" [spread [rows model_fit_residual]] C $model] \
    ] \n]

set operation [join [list \
    "| Parameter | Conditions | Min | Typ | Max | Unit | Source |" \
    "|---|---|---|---|---|---|---|" \
    [line "Supply error" "1.62 to 1.98 V, -40 to 125 C" [spread [rows supply_error]] C $leaves] \
    [line "Settling to 1 %" "from zero state, 1 us ramp" [spread [rows settle " tramp=1e-06"]] us $leaves] \
    [line "Settling to 1 %" "from zero state, 20 us ramp" [spread [rows settle " tramp=2e-05"]] us $leaves] \
    [line "Reference start-up" "1 us ramp" [spread [rows reference_startup " tramp=1e-06"]] us $leaves] \
    [line "Regulator phase margin" "ring as load" [spread [rows regulator_phase_margin]] deg $leaves] \
    [line "Count error" "10 us window, against the simulated frequency" [spread [rows count]] counts "$leaves with the RTL"] \
    [line "Supply current" "logic idle, 1.8 V, 27 C, code $idleCode (picked at tt), 50 fF on fout" [list - $idle -] uA \
         "$leaves with the routed logic, tt"] \
    ] \n]

# ---------------------------------------------------------------- area
set areaRows {}
foreach cell {ts_ref ts_trim ts_ldo ts_ring ts_outbuf} {
    set report [slurp [file join $run $cell report.json]]
    set pattern [format {"%s\.area_um2":\s*\{\s*"value":\s*([0-9.eE+-]+)} $cell]
    if {![regexp $pattern $report -> area]} {
        error "tables: the report of $cell holds no area"
    }
    lappend areaRows "| $cell | [format %.0f $area] |"
}
set report [slurp [file join $run core report.json]]
if {![regexp {"yuctsense.area_um2":\s*([0-9.eE+-]+)} $report -> area]} {
    error "tables: the core report holds no area"
}
lappend areaRows "| yuctsense (core, bounding box) | [format %.0f $area] |"
set areas [join [list "| Cell | Area (um2) |" "|---|---|" {*}$areaRows] \n]

# ---------------------------------------------------------------- datasheet
set text [slurp $datasheet]
foreach {marker table} [list frequency $frequency trimmed $trimmed operation $operation area $areas] {
    set begin "<!-- table $marker: generated by doc/tables.tcl -->"
    set end "<!-- end of table $marker -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "tables: $datasheet has no markers for the table $marker"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table\n[string range $text $last end]"
}
regsub -all {run of commit [0-9a-f]{7,40}} $text "run of commit $commit" text
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
