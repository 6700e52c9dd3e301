# Mismatch spread of the HCI sensor by hand: kit-law sigmas times one-device sensitivities, at tt
# tclsh bench/study/spread.tcl ?run?

source [file join [file dirname [file normalize [info script]]] selectivity.tcl]

namespace eval spread {
    variable root $::variant::root
    variable folder [file join $root build study spread]
    variable corner tt
    variable parallel 4

    # devices of the stressed branch; the reference branch mirrors them
    variable branch {
        Mn0_s Mp0_s Mn1_s Mp1_s Mp2_s Mn2_s Mn3_s
        Mma_p_s Mma_n_s Mmt_p_s Mmt_n_s Mmo_p_s Mmo_n_s
        R1_s Rb_s Cinv_s Csemi_s Cc_s Cl_s
    }

    # shared by both branches, so they move the gain and not the offset
    variable common {Mrep Mo1}

    # Mo1 is shifted by the hand sigma of V_TL, the OTA and the divider
    # together, since the buffer follows its input offset one to one
    variable level_device Mo1

    # kit mismatch laws, sigma of one device
    variable nfet_slope 3.356
    variable pfet_slope 5.856
    variable res_pelgrom 0.0347
    variable res_width 0.35
    variable mim_share 0.028
}

proc spread::bad {message} {
    return -code error -errorcode {SPREAD BAD_INPUT} $message
}

proc spread::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        bad "$what must be a positive number, not '$value'"
    }
    return $value
}

# Threshold sigma of one FET in mV, W over all fingers and L in um
proc spread::sigma_fet {kind w l} {
    variable nfet_slope
    variable pfet_slope
    positive $w "W"
    positive $l "L"
    set area [expr {double($w) * $l}]
    switch $kind {
        nfet {
            return [expr {$nfet_slope / sqrt($area) * (0.064 / $l + 0.992)
                * (0.245 / $w + 0.965) * (0.056 / $area + 0.999)}]
        }
        pfet {
            return [expr {$pfet_slope / sqrt($area)}]
        }
    }
    bad "unknown FET kind '$kind'"
}

# Relative sigma of one res_high_po_0p35 strip body of length l (um)
proc spread::sigma_res {l} {
    variable res_pelgrom
    variable res_width
    positive $l "L"
    return [expr {$res_pelgrom / sqrt($res_width * $l)}]
}

# Relative sigma of one cap_mim_m3_1 unit of w by l (um)
proc spread::sigma_mim {w l} {
    variable mim_share
    positive $w "W"
    positive $l "L"
    return [expr {$mim_share / sqrt(double($w) * $l)}]
}

# Hand sigma of V_TL in mV: three equal divider strips of length l at a
# ratio of two thirds, and the OTA's input pair and load of w by l with
# the load referred to the input by gm_p/gm_n
proc spread::sigma_level {vdd strip w l gm_ratio} {
    set divider [expr {$vdd * 1000.0 / 9.0 * sqrt(6.0) * [sigma_res $strip]}]
    set pair [expr {sqrt(2.0) * [sigma_fet nfet $w $l]}]
    set load [expr {sqrt(2.0) * [sigma_fet pfet $w $l] * [positive $gm_ratio gm_ratio]}]
    return [list [expr {sqrt($divider ** 2 + $pair ** 2 + $load ** 2)}] $divider $pair $load]
}

# Device line fields of the netlist, by device name without its X
proc spread::devices {text} {
    set found {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index $line 0] eq "X" && [llength $fields] >= 4} {
            dict set found [string range [lindex $fields 0] 1 end] $fields
        }
    }
    return $found
}

proc spread::parameter {fields key} {
    foreach field $fields {
        if {[regexp -nocase "^${key}=(\\S+)\$" $field -> value]} {
            return $value
        }
    }
    bad "[lindex $fields 0] has no $key"
}

# {kind sigma} of one device; sigma in V for a FET, relative otherwise
proc spread::sigma_of {fields} {
    set model [lsearch -inline -glob $fields sky130_fd_pr__*]
    switch $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            set kind [string range $model 14 17]
            set sigma [sigma_fet $kind [parameter $fields W] [parameter $fields L]]
            return [list fet [expr {$sigma / 1000.0}]]
        }
        sky130_fd_pr__res_high_po_0p35 {
            return [list res [sigma_res [parameter $fields L]]]
        }
        sky130_fd_pr__cap_mim_m3_1 {
            return [list mim [sigma_mim [parameter $fields W] [parameter $fields L]]]
        }
    }
    bad "[lindex $fields 0]: no mismatch law for '$model'"
}

# Netlist with one device moved by sigma: a FET by a gate-series shift, a
# resistor by its length and a MiM by its width
proc spread::shifted {text device kind sigma} {
    if {$kind eq "fet"} {
        return [list [::selectivity::insert $text $device] $sigma]
    }
    set key [expr {$kind eq "res" ? "L" : "W"}]
    set table [devices $text]
    if {![dict exists $table $device]} {
        bad "no device $device in the netlist"
    }
    set fields [dict get $table $device]
    set value [parameter $fields $key]
    set moved [format %.6g [expr {$value * (1.0 + $sigma)}]]
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq "X$device"} {
            regsub -nocase "(\\s)${key}=\\S+" $line "\\1${key}=$moved" line
        }
        lappend lines $line
    }
    return [list [join $lines \n] 0]
}

# Study folder of one run: the netlist, the mismatch deck with the shift
# value, and a configuration; returns the signoff sim command
proc spread::prepare {name netlist shift} {
    variable root
    variable folder
    variable corner
    set here [file join $folder $name]
    file delete -force $here
    file mkdir $here
    ::variant::write_text [file join $here hci_sensor.spice] $netlist\n
    set deck [::variant::read_text [file join $root build bench tb_mismatch.spice]]
    if {![regsub {\n\.control\n} $deck "\n.param sel_shift=$shift\n.control\n" deck]} {
        bad "the mismatch deck has no .control line"
    }
    ::variant::write_text [file join $here deck.spice] $deck
    set relative build/study/spread/$name
    ::variant::write_text [file join $here spread.toml] [::variant::config \
        $relative/hci_sensor.spice \
        [list [list spread $relative/deck.spice "tclsh bench/figures.tcl mismatch"]]]
    return [list signoff sim $relative/spread.toml spread --schematic \
        --corner $corner --out $relative/sim]
}

# Operating point of the drive level buffer in wake, for gm_p/gm_n
proc spread::prepare_buffer {} {
    variable folder
    variable corner
    set here [file join $folder buffer]
    file delete -force $here
    file mkdir $here
    ::variant::write_text [file join $here deck.spice] [join {
        "* drive level buffer in wake, operating point"
        "Vdd vdd 0 {vdd}"
        "xdut vdd 0 0 0 0 0 vdd 0 vdd g_s g_r g_s g_r out_s out_r hci_sensor"
        "Cload_s out_s 0 100f"
        "Cload_r out_r 0 100f"
        ".control"
        "set num_threads=1"
        "op"
        "let gm_n = @m.xdut.xmo1.msky130_fd_pr__nfet_01v8\[gm\]"
        "let gm_p = @m.xdut.xmo3.msky130_fd_pr__pfet_01v8\[gm\]"
        "let gm_ratio = gm_p / gm_n"
        "echo gm_ratio = $&gm_ratio"
        ".endc"
        ".end"} \n]\n
    set relative build/study/spread/buffer
    ::variant::write_text [file join $here buffer.toml] [::variant::config \
        build/spice/hci_sensor.spice [list [list buffer $relative/deck.spice]]]
    return [list signoff sim $relative/buffer.toml buffer --schematic \
        --corner $corner --out $relative/sim]
}

# Figures of the one corner that signoff sim prints, each a number
proc spread::figures {output bench keys} {
    variable corner
    set rows [::variant::figures $output $bench]
    if {![dict exists $rows $corner]} {
        bad "no figures of $corner in the output"
    }
    set values [dict get $rows $corner]
    foreach key $keys {
        if {![dict exists $values $key]} {
            bad "no $key in the output"
        }
        set value [dict get $values $key]
        if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]} {
            bad "$key is not a number: '$value'"
        }
    }
    return $values
}

# Run every command, a few at a time; returns a dict name -> figures
proc spread::simulate {commands} {
    variable root
    variable parallel
    cd $root
    set results {}
    set names [dict keys $commands]
    for {set first 0} {$first < [llength $names]} {incr first $parallel} {
        set running {}
        foreach name [lrange $names $first [expr {$first + $parallel - 1}]] {
            dict set running $name [open |[concat [dict get $commands $name] {2>@1}] r]
        }
        dict for {name chan} $running {
            set output [read $chan]
            if {[catch {close $chan} message]} {
                bad "$name: signoff sim failed: $message\n$output"
            }
            dict set results $name [figures $output spread {gain_mv_per_mv zero_offset_mv}]
        }
    }
    return $results
}

# Linear sum of the one-sigma changes. Returns {offset-sigma-mV gain-sigma/mean rows}
proc spread::combine {nominal results sigmas branch common} {
    set gain [dict get $nominal gain_mv_per_mv]
    set offset [dict get $nominal zero_offset_mv]
    if {$gain == 0} {
        bad "the nominal gain is zero"
    }
    set offset_sum 0.0
    set gain_sum 0.0
    set rows {}
    foreach name [concat $branch $common] {
        set values [dict get $results $name]
        set offset_change [expr {[dict get $values zero_offset_mv] - $offset}]
        set gain_change [expr {([dict get $values gain_mv_per_mv] - $gain) / $gain}]
        if {$name in $branch} {
            set offset_sum [expr {$offset_sum + 2.0 * $offset_change ** 2}]
        }
        set gain_sum [expr {$gain_sum + $gain_change ** 2}]
        lappend rows [list $name [dict get $sigmas $name] $offset_change $gain_change]
    }
    return [list [expr {sqrt($offset_sum)}] [expr {sqrt($gain_sum)}] $rows]
}

proc spread::main {arguments} {
    variable root
    variable branch
    variable common
    variable level_device
    try {
        if {$arguments ni {{} run}} {
            bad "usage: tclsh bench/study/spread.tcl ?run?"
        }
        set text [::variant::read_text [file join $root build spice hci_sensor.spice]]
        set table [devices $text]

        # V_TL by hand, with gm_p/gm_n of the buffer from its operating point
        cd $root
        set output [exec {*}[prepare_buffer] 2>@1]
        set gm_ratio [dict get [figures $output buffer gm_ratio] gm_ratio]
        set level [sigma_level 1.8 100 4 1 $gm_ratio]
        lassign $level level_sigma divider pair load
        puts [format "V_TL hand sigma %.2f mV: divider %.2f, input pair %.2f,\
            load %.2f at gm_p/gm_n %.3f" $level_sigma $divider $pair $load $gm_ratio]

        # one run a device, each moved by its own sigma
        set commands [dict create nominal [prepare nominal $text 0]]
        set sigmas {}
        foreach name [concat $branch $common] {
            if {![dict exists $table $name]} {
                bad "no device $name in the netlist"
            }
            lassign [sigma_of [dict get $table $name]] kind sigma
            if {$name eq $level_device} {
                set sigma [expr {$level_sigma / 1000.0}]
            }
            dict set sigmas $name $sigma
            lassign [shifted $text $name $kind $sigma] netlist shift
            dict set commands $name [prepare $name $netlist $shift]
        }
        set results [simulate $commands]
    } trap {SPREAD BAD_INPUT} {message} {
        puts stderr "spread: error: $message"
        return 2
    } trap {SELECTIVITY BAD_INPUT} {message} {
        puts stderr "spread: error: $message"
        return 2
    } trap {VARIANT BAD_INPUT} {message} {
        puts stderr "spread: error: $message"
        return 2
    }

    lassign [combine [dict get $results nominal] $results $sigmas $branch $common] offset gain_share rows
    puts "| device | sigma | zero-stress change mV | gain change % |"
    puts "|---|---|---|---|"
    foreach row $rows {
        lassign $row name sigma offset_change gain_change
        set shown [expr {[string match M* $name] ? [format "%.2f mV" [expr {1000 * $sigma}]] : [format "%.2f %%" [expr {100 * $sigma}]]}]
        puts [format "| %s | %s | %.3f | %.2f |" $name $shown $offset_change [expr {100 * $gain_change}]]
    }
    puts [format "nominal gain %.4f mV/mV, zero stress %.3f mV" \
        [dict get $results nominal gain_mv_per_mv] [dict get $results nominal zero_offset_mv]]
    puts [format "offset hand sigma %.2f mV" $offset]
    puts [format "gain hand sigma/mean %.4f" $gain_share]
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "spread.tcl"} {
    exit [spread::main $argv]
}
