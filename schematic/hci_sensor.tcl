# Schematics and symbols of the HCI sensor and its four parts, from the device table below
# tclsh schematic/hci_sensor.tcl ?FOLDER?

namespace eval hci {
    variable here [file dirname [file normalize [info script]]]

    # Each group is {part title devices}, and each device {name kind nets
    # sizes}. A FET's nets are drain, gate, source and body, and its sizes
    # W L nf with W over all fingers. A resistor's nets are its two ends, its
    # body is on VSS, and its size is the strip length. A MiM's nets are top
    # and bottom plate and its sizes W L of one unit, and the unit count when
    # it has more than one.
    # Devices of one group are placed by one primitive generator, in the
    # layout of the part that the group names.
    variable shared {
        hci_bias "control inverter (current mirror, switch rows)" {
            Men_p pfet {en SENSE_B VDD VDD} {1 0.5 2}
            Men_n nfet {en SENSE_B VSS VSS} {0.84 0.15 2}
        }
        hci_bias "mirror clamp gate, high outside measurement and in precharge (current mirror, switch rows)" {
            Mmc_p1 pfet {clamp en VDD VDD} {0.84 0.15 2}
            Mmc_p2 pfet {clamp PRE_B VDD VDD} {0.84 0.15 2}
            Mmc_n1 nfet {clamp en mc VSS} {0.84 0.15 2}
            Mmc_n2 nfet {mc PRE_B VSS VSS} {0.84 0.15 2}
        }
        hci_bias "header and VDDS clamp (current mirror, switch rows)" {
            Mhdr pfet {vdds SENSE_B VDD VDD} {400 0.5 80}
            Mvcl nfet {vdds SENSE_B VSS VSS} {0.84 0.15 2}
        }
        hci_bias "bias reference and mirror (resistor array, current mirror)" {
            Rbias res {vdds nb} {180}
            Mb0 nfet {nb nb VSS VSS} {4 2 8}
            Mbr nfet {gr nb VSS VSS} {1 2 2}
            Mbt nfet {tail nb VSS VSS} {8 2 16}
        }
        hci_bias "replica of Mp2 and its clamp (current mirror)" {
            Mrep pfet {gr gr vdds vdds} {400 0.25 100}
            Mgcl nfet {gr SENSE_B VSS VSS} {0.84 0.15 2}
        }
        hci_bias "drive level divider (resistor array)" {
            Rd1 res {VDD vref} {200}
            Rd2 res {vref vd1} {200}
            Rd3 res {vd1 vdb} {200}
            Mdsw nfet {vdb en VSS VSS} {0.84 0.15 2}
        }
        hci_bias "drive level buffer and tie (current mirror)" {
            Mo1 nfet {oa vref tail VSS} {4 1 4}
            Mo2 nfet {vtl vtl tail VSS} {4 1 4}
            Mo3 pfet {oa oa VDD VDD} {4 1 4}
            Mo4 pfet {vtl oa VDD VDD} {4 1 4}
            Mtie pfet {vtl en VDD VDD} {1.68 0.15 4}
        }
        hci_bias "drive level decoupling (MiM array)" {
            Cd1 mim {vtl VSS} {22.21 22.21}
            Cd2 mim {vtl VSS} {22.21 22.21}
        }
    }

    # One branch; @ is replaced by the branch letter, and IN_N, IN_P, DRV,
    # G and OUT by the branch's ports.
    variable branch {
        hci_drivers "measurement driver, first stage on VDDS (current mirror, switch rows)" {
            Mma_p_@ pfet {xa_@ IN_N vdds vdds} {4 0.15 4}
            Mma_n_@ nfet {xa_@ IN_N VSS VSS} {0.84 0.15 2}
        }
        hci_drivers "measurement driver, gate transfer and holds (current mirror, switch rows)" {
            Mmt_p_@ pfet {pg_@ SENSE_B xa_@ VDD} {1 0.5 2}
            Mmt_n_@ nfet {pg_@ en xa_@ VSS} {1.68 0.15 4}
            Mmh_p_@ pfet {pg_@ en VDD VDD} {0.84 0.15 2}
            Mmh_n_@ nfet {xa_@ SENSE_B VSS VSS} {0.84 0.15 2}
        }
        hci_drivers "measurement driver, last stage on the drive level (current mirror, switch rows)" {
            Mmo_p_@ pfet {DRV pg_@ vtl vtl} {1 0.15 2}
            Mmo_n_@ nfet {DRV xa_@ VSS VSS} {0.84 0.15 2}
        }
        hci_drivers "stress driver gates (current mirror, switch rows)" {
            Msa_p1_@ pfet {ps_@ IN_N VDD VDD} {0.84 0.15 2}
            Msa_p2_@ pfet {ps_@ SENSE_B VDD VDD} {0.84 0.15 2}
            Msa_n1_@ nfet {ps_@ IN_N sa_@ VSS} {0.84 0.15 2}
            Msa_n2_@ nfet {sa_@ SENSE_B VSS VSS} {0.84 0.15 2}
            Msb_p1_@ pfet {sb_@ en VDD VDD} {0.84 0.15 2}
            Msb_p2_@ pfet {ns_@ IN_N sb_@ VDD} {0.84 0.15 2}
            Msb_n1_@ nfet {ns_@ IN_N VSS VSS} {0.84 0.15 2}
            Msb_n2_@ nfet {ns_@ en VSS VSS} {0.84 0.15 2}
        }
        hci_drivers "stress driver output (current mirror, switch rows)" {
            Mso_p_@ pfet {DRV ps_@ VDD VDD} {1 0.5 2}
            Mso_n_@ nfet {DRV ns_@ VSS VSS} {0.84 0.15 2}
        }
        hci_front "inverter under test, stress pull-up and load (inverter pair, MiM array)" {
            Mn0_@ nfet {inv_@ G VSS VSS} {4 0.15 4}
            Mp0_@ pfet {inv_@ IN_P VDD VDD} {4 0.15 4}
            Mpu_@ pfet {inv_@ PU_B VDD VDD} {0.84 0.15 2}
            Cinv_@ mim {inv_@ VSS} {10.64 10.64}
        }
        hci_front "semi-inverter with R1 (inverter pair, resistor array, MiM array)" {
            Mn1_@ nfet {sout_@ inv_@ VSS VSS} {1 0.15 2}
            Mp1_@ pfet {sout_@ inv_@ n1_@ n1_@} {8 0.15 2}
            R1_@ res {vdds n1_@} {8.32}
            Csemi_@ mim {sout_@ VSS} {3.01 3.01}
        }
        hci_integrator "Mp2 with its coupling and bias feed (current mirror, MiM array, resistor array)" {
            Cc_@ mim {g2_@ n1_@} {5 5}
            Rb_@ res {g2_@ gr} {180}
            Mp2_@ pfet {d2_@ g2_@ vdds vdds} {4 0.25 2}
        }
        hci_integrator "integrator mirror, clamp, precharge and Cl (current mirror, MiM array)" {
            Mn2_@ nfet {d2_@ d2_@ VSS VSS} {2 1 2}
            Mn3_@ nfet {OUT d2_@ VSS VSS} {4 1 4}
            Mcl_@ nfet {d2_@ clamp VSS VSS} {0.84 0.15 2}
            Mpcharg_@ pfet {OUT PRE_B VDD VDD} {6 0.5 2}
            Cl_@ mim {OUT VSS} {13.05 13.05 2}
        }
    }

    variable branches {
        s {IN_N IN_SN IN_P IN_SP DRV DRV_S G G_S OUT OUT_S}
        r {IN_N IN_RN IN_P IN_RP DRV DRV_R G G_R OUT OUT_R}
    }

    # port order of the symbol, and the pin symbol of each
    variable ports {
        VDD iopin VSS iopin IN_SN ipin IN_SP ipin IN_RN ipin IN_RP ipin
        PU_B ipin SENSE_B ipin PRE_B ipin DRV_S opin DRV_R opin
        G_S ipin G_R ipin OUT_S opin OUT_R opin
    }

    # pin offsets of the kit symbols, as {pin dx dy side}
    variable pins {
        nfet {D 20 -30 r G -20 0 l S 20 30 r B 20 0 r}
        pfet {S 20 -30 r G -20 0 l D 20 30 r B 20 0 r}
        res {P 0 -30 r M 0 30 r B -20 0 l}
        mim {c0 0 -30 r c1 0 30 r}
    }
    variable net_order {
        nfet {D G S B} pfet {D G S B} res {P M B} mim {c0 c1}
    }

    variable parts {hci_front hci_integrator hci_drivers hci_bias}
}

# Junction areas and perimeters of a FET of nf fingers, from the kit's
# default formulas, so the schematic simulates with its diffusions
proc hci::junctions {w nf} {
    set finger [expr {double($w) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    return [list \
        [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}]]
}

proc hci::number {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

proc hci::attributes {name kind sizes} {
    switch $kind {
        nfet - pfet {
            lassign $sizes w l nf
            lassign [junctions $w $nf] ad as pd ps
            set lines [list "name=$name" "L=$l" "W=$w" "nf=$nf" "mult=1" \
                "ad=[number $ad]" "as=[number $as]" "pd=[number $pd]" "ps=[number $ps]" \
                "nrd=[number [expr {0.29 / $w}]]" "nrs=[number [expr {0.29 / $w}]]" \
                "sa=0" "sb=0" "sd=0" "model=${kind}_01v8" "spiceprefix=X"]
        }
        res {
            lassign $sizes length
            set lines [list "name=$name" "L=$length" "model=res_high_po_0p35" \
                "spiceprefix=X" "mult=1"]
        }
        mim {
            lassign $sizes w l units
            if {$units eq ""} {
                set units 1
            }
            set lines [list "name=$name" "model=cap_mim_m3_1" "W=$w" "L=$l" \
                "MF=$units" "spiceprefix=X"]
        }
    }
    return [join $lines \n]
}

proc hci::symbol {kind} {
    switch $kind {
        nfet { return sky130_fd_pr/nfet_01v8.sym }
        pfet { return sky130_fd_pr/pfet_01v8.sym }
        res { return sky130_fd_pr/res_high_po_0p35.sym }
        mim { return sky130_fd_pr/cap_mim_m3_1.sym }
    }
    error "unknown device kind '$kind'"
}

# Every group as {part title devices}, with the branch letters and ports filled in
proc hci::devices {} {
    variable shared
    variable branch
    variable branches
    set groups {}
    foreach {part title list} $shared {
        lappend groups $part $title $list
    }
    foreach {letter map} $branches {
        foreach {part title list} $branch {
            set devices {}
            foreach {name kind nets sizes} $list {
                set name [string map [list @ $letter] $name]
                set nets [lmap net $nets {
                    string map [list @ $letter] [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
                }]
                lappend devices $name $kind $nets $sizes
            }
            lappend groups $part "$title, branch [string toupper $letter]" $devices
        }
    }
    return $groups
}

# Pin and net of every terminal, with a resistor's body on VSS
proc hci::terminals {kind nets} {
    variable net_order
    if {$kind eq "res"} {
        lappend nets VSS
    }
    set result {}
    foreach pin [dict get $net_order $kind] net $nets {
        lappend result $pin $net
    }
    return $result
}

# Ports of a part as {net type}. VDD, VSS and the block ports that the part
# uses come first, in the block's order, and then every net that the part
# shares with another part, in the order of its first use in the table.
# A shared net is an ipin where the part reaches only FET gates, an opin
# where it drives the net and every other part reaches only gates, and an
# iopin otherwise.
proc hci::part_ports {part} {
    variable ports
    set reach {}
    set order {}
    foreach {owner title devices} [devices] {
        foreach {name kind nets sizes} $devices {
            foreach {pin net} [terminals $kind $nets] {
                if {$net ni $order} {
                    lappend order $net
                }
                set how [expr {$kind in {nfet pfet} && $pin eq "G" ? "gate" : "other"}]
                if {![dict exists $reach $net $owner] || $how eq "other"} {
                    dict set reach $net $owner $how
                }
            }
        }
    }

    set result {}
    foreach {port type} $ports {
        if {$port in {VDD VSS} || [dict exists $reach $port $part]} {
            lappend result $port $type
        }
    }
    foreach net $order {
        if {[dict exists $ports $net] || ![dict exists $reach $net $part]
                || [dict size [dict get $reach $net]] < 2} {
            continue
        }
        set others [dict remove [dict get $reach $net] $part]
        if {[dict get $reach $net $part] eq "gate"} {
            set type ipin
        } elseif {[lsearch -exact [dict values $others] other] < 0} {
            set type opin
        } else {
            set type iopin
        }
        lappend result $net $type
    }
    return $result
}

proc hci::schematic {cell ports groups} {
    variable pins
    set lines [list "v \{xschem version=3.4.7 file_version=1.2" "\}" \
        "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    lappend lines "T \{$cell: generated by schematic/hci_sensor.tcl, edit the device list there\} 0 -200 0 0 0.4 0.4 \{\}"

    # ports
    set y 0
    foreach {port type} $ports {
        lappend lines "C \{devices/$type.sym\} -300 $y 0 0 \{name=p_$port lab=$port\}"
        incr y 40
    }

    # one column a group, one row a device
    set x 0
    set label 0
    foreach {title devices} $groups {
        lappend lines "T \{$title\} $x -80 0 0 0.25 0.25 \{\}"
        set y 0
        foreach {name kind nets sizes} $devices {
            lappend lines "C \{[symbol $kind]\} $x $y 0 0 \{[attributes $name $kind $sizes]\n\}"
            set offsets [dict get $pins $kind]
            foreach {pin net} [terminals $kind $nets] {
                set index [lsearch -exact $offsets $pin]
                lassign [lrange $offsets $index+1 $index+3] dx dy side
                set flip [expr {$side eq "r"}]
                incr label
                lappend lines "C \{devices/lab_pin.sym\} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip \{name=l$label sig_type=std_logic lab=$net\}"
            }
            incr y 120
        }
        incr x 260
    }
    return [join $lines \n]\n
}

# Symbol with the inputs on the left, outputs and other shared nets on the
# right and the supplies at top and bottom; the pin order is the port order.
proc hci::symbol_file {cell ports} {
    set lines [list "v \{xschem version=3.4.7 file_version=1.2" "\}" "G \{\}" \
        "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}" \
        "V \{\}" "S \{\}" "E \{\}"]
    lappend lines "T \{$cell symbol: generated by schematic/hci_sensor.tcl\} -120 -330 0 0 0.2 0.2 \{\}"
    set left 0
    set right 0
    foreach {port type} $ports {
        if {$type eq "iopin" && $port in {VDD VSS}} {
            set x 0
            set y [expr {$port eq "VDD" ? -290 : 290}]
            set end [expr {$port eq "VDD" ? -270 : 270}]
            lappend lines "L 4 $x $y $x $end \{\}"
            lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] \{name=$port dir=inout\}"
            lappend lines "T \{$port\} [expr {$x - 12}] [expr {$end + ($port eq "VDD" ? 4 : -16)}] 0 0 0.2 0.2 \{\}"
        } elseif {$type eq "ipin"} {
            set y [expr {-240 + 40 * $left}]
            incr left
            lappend lines "L 4 -140 $y -120 $y \{\}"
            lappend lines "B 5 -142.5 [expr {$y - 2.5}] -137.5 [expr {$y + 2.5}] \{name=$port dir=in\}"
            lappend lines "T \{$port\} -115 [expr {$y - 6}] 0 0 0.2 0.2 \{\}"
        } else {
            set y [expr {-240 + 40 * $right}]
            incr right
            set direction [expr {$type eq "opin" ? "out" : "inout"}]
            lappend lines "L 4 120 $y 140 $y \{\}"
            lappend lines "B 5 137.5 [expr {$y - 2.5}] 142.5 [expr {$y + 2.5}] \{name=$port dir=$direction\}"
            lappend lines "T \{$port\} 115 [expr {$y - 6}] 0 1 0.2 0.2 \{\}"
        }
    }
    lappend lines "P 4 5 -120 -270 120 -270 120 270 -120 270 -120 -270 \{\}"
    lappend lines "T \{@symname\} -60 -300 0 0 0.25 0.25 \{\}" "T \{@name\} 125 275 0 0 0.25 0.25 \{\}"
    return [join $lines \n]\n
}

proc hci::write {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc hci::main {arguments} {
    variable here
    variable ports
    variable parts
    set folder $here
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    }

    # the flat block
    set groups {}
    foreach {part title devices} [devices] {
        lappend groups $title $devices
    }
    write [file join $folder hci_sensor.sch] [schematic hci_sensor $ports $groups]
    write [file join $folder hci_sensor.sym] [symbol_file hci_sensor $ports]

    # one schematic a part
    foreach part $parts {
        set groups {}
        foreach {owner title devices} [devices] {
            if {$owner eq $part} {
                lappend groups $title $devices
            }
        }
        set part_ports [part_ports $part]
        write [file join $folder $part.sch] [schematic $part $part_ports $groups]
        write [file join $folder $part.sym] [symbol_file $part $part_ports]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "hci_sensor.tcl"} {
    hci::main $argv
}
