# Extracted netlist reader

source [file join [file dirname [file dirname [file normalize [info script]]]] magic number.tcl]

namespace eval uctile::extraction {
    namespace export read_netlist read_parasitics drain_sums zero_area on_net number

    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable multipliers {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc uctile::extraction::read_netlist {path} {
    set devices [dict get [Parse $path] devices]
    if {![llength $devices]} {
        error "netlist $path holds no MOS device"
    }
    return $devices
}

proc uctile::extraction::read_parasitics {path} {
    dict remove [Parse $path] devices
}

proc uctile::extraction::Parse {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist $path: $channel"
    }
    set text [read $channel]
    close $channel

    # refuse an empty file
    if {[string trim $text] eq ""} {
        error "netlist $path is empty"
    }

    # join continuation lines
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    # refuse a file of comments only
    if {![llength $cards]} {
        error "netlist $path holds nothing but comments"
    }

    # read each card
    set netlist {devices {} capacitors {} resistors {}}
    set subcircuits 0
    foreach card $cards {
        lassign $card number line
        if {[catch {ReadCard $line} item]} {
            error "$path:$number: $item"
        }
        if {[llength $item]} {
            dict lappend netlist {*}$item
        }
        incr subcircuits [regexp -nocase {^\.subckt\s} $line]
    }

    # refuse a netlist with nothing to read
    if {!$subcircuits} {
        error "netlist $path holds no subcircuit"
    }
    set elements 0
    dict for {kind items} $netlist {
        incr elements [llength $items]
    }
    if {!$elements} {
        error "netlist $path holds no element"
    }
    return $netlist
}

proc uctile::extraction::ReadCard {line} {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .subckt - .ends - .end - .param {
            return {}
        }
        .option - .options {
            # Refuse a scaled netlist. Under scale Magic writes w and l in
            # scale units but AD, AS, PD and PS with suffixes of their own.
            foreach word [lrange $words 1 end] {
                if {[string match -nocase scale* $word]} {
                    error "$word is not read: extract with ext2spice scale off"
                }
            }
            return {}
        }
        x* - m* {
            return [list devices [Device $words]]
        }
        c* {
            return [list capacitors [Parasitic $words fF 1e15]]
        }
        r* {
            return [list resistors [Parasitic $words ohm 1]]
        }
        default {
            error "unknown line type: $line"
        }
    }
}

proc uctile::extraction::Device {words} {
    variable models
    set name [lindex $words 0]

    # check terminals and model
    set fixed [lrange $words 1 5]
    if {[llength $fixed] < 5 || [string first = $fixed] >= 0} {
        error "device $name needs four terminals and a model"
    }
    set model [string tolower [lindex $fixed 4]]
    if {$model ni $models} {
        error "device $name calls [lindex $fixed 4], which is not a kit MOS device"
    }
    set device [dict create name $name model $model]
    foreach terminal {d g s b} net [lrange $fixed 0 3] {
        dict set device $terminal $net
    }

    # convert parameters to um and um2
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key text]} {
            error "device $name: parameter $word is not KEY=VALUE"
        }
        if {[catch {number $text $key} value]} {
            error "device $name: $value"
        }
        switch -- [string tolower $key] {
            w - l - ps - pd {
                dict set device [string tolower $key] [expr {$value * 1e6}]
            }
            as - ad {
                dict set device [string tolower $key] [expr {$value * 1e12}]
            }
            nf - ng - m {
                dict set device [string tolower $key] $value
            }
        }
    }
    return $device
}

proc uctile::extraction::Parasitic {words unit factor} {
    if {[llength $words] != 4} {
        error "[lindex $words 0] needs two nets and a value"
    }
    lassign $words name a b text
    dict create name $name a $a b $b $unit [expr {[number $text $name] * $factor}]
}

proc uctile::extraction::number {text {name value}} {
    variable multipliers
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[kmunpf])?$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "$text is not a number"
    }

    # Only the part before the unit suffix is a plain decimal, so the reader
    # is given that part, and its message is given the whole text
    if {[catch {uctile::number extraction $name $mantissa} value]} {
        error [string map [list "extraction: " "" "got \"$mantissa\"" "got \"$text\""] $value]
    }
    if {$suffix ne ""} {
        set scaled [expr {$value * [dict get $multipliers [string tolower $suffix]]}]
        if {abs($scaled) > 1.7976931348623157e308} {
            error "$name must be a finite decimal number, got \"$text\", which overflows to Inf"
        }
        if {$scaled == 0 && $value != 0} {
            error "$name must be a finite decimal number, got \"$text\", which underflows to 0"
        }
        set value $scaled
    }
    return $value
}

# Under rc extraction a net's other pieces are named NET__*.
proc uctile::extraction::on_net {terminal net} {
    expr {$terminal eq $net || [string first ${net}__ $terminal] == 0}
}

proc uctile::extraction::drain_sums {devices net} {
    set area 0.0
    set perimeter 0.0
    set count 0
    foreach device $devices {
        set multiplier 1
        if {[dict exists $device m]} {
            set multiplier [dict get $device m]
        }

        # take each diffusion terminal on the net
        set touched 0
        foreach {terminal areaKey perimeterKey} {d ad pd s as ps} {
            if {![on_net [dict get $device $terminal] $net]} {
                continue
            }
            foreach key [list $areaKey $perimeterKey] {
                if {![dict exists $device $key]} {
                    error "device [dict get $device name] has no $key on net $net"
                }
            }
            set area [expr {$area + $multiplier * [dict get $device $areaKey]}]
            set perimeter [expr {$perimeter + $multiplier * [dict get $device $perimeterKey]}]
            set touched 1
        }
        incr count $touched
    }

    if {!$count} {
        error "no drain or source is on net $net"
    }
    dict create ad_um2 $area pd_um $perimeter devices $count
}

# The kit's model wrapper replaces AS, AD, PS and PD with its own estimate
# when AS is 0 or less, so such a device does not simulate as drawn.
proc uctile::extraction::zero_area {devices} {
    set names {}
    foreach device $devices {
        foreach key {as ad} {
            if {![dict exists $device $key] || [dict get $device $key] <= 0} {
                lappend names [dict get $device name]
                break
            }
        }
    }
    return $names
}
