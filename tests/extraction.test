# Extraction reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study extraction.tcl]
namespace import uctile::extraction::*

proc case {name} {
    file join $::root tests cases $name.spice
}

proc device {path name keys} {
    foreach device [read_netlist [case $path]] {
        if {[dict get $device name] eq $name} {
            return [lmap key $keys {dict get $device $key}]
        }
    }
    error "no device $name in $path"
}

# compare numbers to 1e-9, other words exactly
proc nearMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[string is double -strict $want] && [string is double -strict $have]} {
            if {abs($want - $have) > 1e-9 * max(1.0, abs($want))} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch near nearMatch

# read devices and parasitics
puts "extraction.test: reading devices and parasitics"
test extraction-1.1 {terminals and values in signoff's form} -body {
    device inverter X0 {name model d g s b w l ad pd as ps}
} -match near -result {X0 sg13_lv_nmos Y A VSS VSS 0.74 0.13 0.2516 2.16 0.1406 1.12}

test extraction-1.2 {every device, in netlist order} -body {
    lmap device [read_netlist [case inverter]] {dict get $device name}
} -result {X0 X1}

test extraction-1.3 {other parameters are checked, not kept} -body {
    dict exists [lindex [read_netlist [case inverter]] 1] pre_layout
} -result 0

test extraction-1.4 {continuation lines around a comment} -body {
    device continued X0 {d s w l ad pd as ps nf}
} -match near -result {Z VSS 0.74 0.13 0.2516 2.16 0.1406 1.12 2}

test extraction-1.5 {suffix n on a length} -body {
    device continued X1 {l}
} -match near -result {0.13}

test extraction-1.6 {M line, upper-case model, bare fraction, ng and m} -body {
    device continued M2 {model d s ad as ng m}
} -match near -result {sg13_lv_pmos VDD Z 0.05 0.4 4 2}

test extraction-1.7 {capacitors in fF from plain exponents} -body {
    lmap capacitor [dict get [read_parasitics [case inverter]] capacitors] {
        dict values $capacitor
    }
} -match near -result {{Cw0 A VDD 0.11028} {Cw1 A Y 0.07236}}

test extraction-1.8 {suffixes f, k and meg on parasitics} -body {
    set parasitics [read_parasitics [case continued]]
    list {*}[lmap capacitor [dict get $parasitics capacitors] {dict get $capacitor fF}] \
        {*}[lmap resistor [dict get $parasitics resistors] {dict get $resistor ohm}]
} -match near -result {0.5 1500 2e6}

# sum drain area and perimeter on a net
puts "extraction.test: summing the drain net"
test extraction-2.1 {net on one drain and one source} -body {
    dict values [drain_sums [read_netlist [case exchanged]] Z]
} -match near -result {0.7 5.3 2}

test extraction-2.2 {same with the larger side exchanged, and m=2} -body {
    dict values [drain_sums [read_netlist [case exchanged]] W]
} -match near -result {0.34 3.5 2}

test extraction-2.3 {M line and its multiplier on the source side} -body {
    dict values [drain_sums [read_netlist [case continued]] Z]
} -match near -result {1.4324 10.88 3}

test extraction-2.4 {rc pieces of a net count, nets of a like name do not} -body {
    dict values [drain_sums [read_netlist [case pieces]] Y]
} -match near -result {0.6324 5.08 2}

test extraction-2.5 {a bulk piece does not count} -body {
    dict values [drain_sums [read_netlist [case pieces]] VSS]
} -match near -result {0.1406 1.12 1}

test extraction-2.6 {a net that no device touches} -body {
    drain_sums [read_netlist [case exchanged]] Q
} -returnCodes error -result {no drain or source is on net Q}

test extraction-2.7 {a net on gates only} -body {
    drain_sums [read_netlist [case exchanged]] A
} -returnCodes error -result {no drain or source is on net A}

test extraction-2.8 {a drain on the net with no AD} -body {
    drain_sums [read_netlist [case zero_area]] Y
} -returnCodes error -result {device X3 has no ad on net Y}

# find zero, negative and missing areas
puts "extraction.test: devices with no drawn area"
test extraction-3.1 {AS of 0, AD below 0, AD missing; a small AS passes} -body {
    zero_area [read_netlist [case zero_area]]
} -result {X1 X2 X3}

test extraction-3.2 {nothing to report} -body {
    zero_area [read_netlist [case inverter]]
} -result {}

# refuse what cannot be read
puts "extraction.test: refusing missing and garbled input"
test extraction-4.1 {missing file} -body {
    read_netlist [case nothing]
} -returnCodes error -match glob -result {cannot read netlist */nothing.spice: *}

test extraction-4.2 {device line with a terminal missing} -body {
    read_netlist [case garbled]
} -returnCodes error -match glob -result {*/garbled.spice:4: device X1 needs four terminals and a model}

test extraction-4.3 {unknown element} -body {
    read_netlist [case unknown_element]
} -returnCodes error -match glob -result {*/unknown_element.spice:4: unknown line type: L0 A Y 1n}

test extraction-4.4 {unknown dot card} -body {
    read_netlist [case unknown_card]
} -returnCodes error -match glob -result {*/unknown_card.spice:2: unknown line type: .include models.lib}

test extraction-4.5 {parameter without =} -body {
    read_netlist [case no_equals]
} -returnCodes error -match glob -result {*/no_equals.spice:3: device X0: parameter w is not KEY=VALUE}

test extraction-4.6 {value that is not a number} -body {
    read_netlist [case not_number]
} -returnCodes error -match glob -result {*/not_number.spice:3: device X0: lmin is not a number}

test extraction-4.7 {scaled netlist} -body {
    read_netlist [case scaled]
} -returnCodes error -match glob -result {*/scaled.spice:2: scale=5n is not read*}

test extraction-4.8 {continuation line before any card} -body {
    read_netlist [case orphan]
} -returnCodes error -match glob -result {*/orphan.spice:1: continuation line with nothing to continue}

test extraction-4.9 {subcircuit that is not a kit MOS device} -body {
    read_netlist [case foreign]
} -returnCodes error -match glob -result {*/foreign.spice:3: device X0 calls sg13g2_inv_1, *}

test extraction-4.10 {capacitor with one net} -body {
    read_parasitics [case short_capacitor]
} -returnCodes error -match glob -result {*/short_capacitor.spice:4: Cw0 needs two nets and a value}

test extraction-4.11 {empty netlist} -body {
    read_netlist [case empty]
} -returnCodes error -match glob -result {netlist */tests/cases/empty.spice is empty}

test extraction-4.12 {netlist of comments only} -body {
    read_netlist [case comments_only]
} -returnCodes error -match glob -result {netlist */tests/cases/comments_only.spice holds nothing but comments}

test extraction-4.13 {empty and comment-only netlists are refused for parasitics too} -body {
    list [catch {read_parasitics [case empty]} one] [string match "netlist */empty.spice is empty" $one] \
        [catch {read_parasitics [case comments_only]} two] [string match "netlist */comments_only.spice holds nothing but comments" $two]
} -result {1 1 1 1}

test extraction-4.14 {devices outside any subcircuit} -body {
    read_netlist [case no_subcircuit]
} -returnCodes error -match glob -result {netlist */tests/cases/no_subcircuit.spice holds no subcircuit}

test extraction-4.15 {subcircuit with no element} -body {
    read_parasitics [case no_element]
} -returnCodes error -match glob -result {netlist */tests/cases/no_element.spice holds no element}

test extraction-4.16 {wiring without devices gives parasitics but no device list} -body {
    list [llength [dict get [read_parasitics [case wiring_only]] capacitors]] \
        [catch {read_netlist [case wiring_only]} message] [string match "netlist */wiring_only.spice holds no MOS device" $message]
} -result {1 1 1}

test extraction-4.17 {width that overflows to Inf} -body {
    read_netlist [case overflow]
} -returnCodes error -match glob -result {*/overflow.spice:3: device X0: w must be a finite decimal number, got "1e400u", which overflows to Inf}

test extraction-4.18 {width with a leading zero} -body {
    read_netlist [case octal]
} -returnCodes error -match glob -result {*/octal.spice:3: device X0: w must be a finite decimal number, got "074u", whose leading zero Tcl reads as octal}

# read SPICE numbers at and past the limits of a double
puts "extraction.test: SPICE numbers at the limits"
test extraction-5.1 {suffixes scale a plain decimal, and a bare zero is zero} -body {
    list [number 2u] [number 1.5F] [number 3meg] [number .5k] [number 0] [number 0.0f]
} -match near -result {2e-6 1.5e-15 3e6 500 0 0}

test extraction-5.2 {a value just below the largest double is read, one whose suffix takes it past fails} -body {
    list [number 1.7e308] [catch {number 1.7e308meg w} message] $message
} -result {1.7e+308 1 {w must be a finite decimal number, got "1.7e308meg", which overflows to Inf}}

test extraction-5.3 {a value that its suffix takes below the smallest double fails} -body {
    list [expr {[number 1e-300f] > 0}] [catch {number 1e-310f ad} message] $message
} -result {1 1 {ad must be a finite decimal number, got "1e-310f", which underflows to 0}}

test extraction-5.4 {Inf, NaN and a hexadecimal value are not numbers} -body {
    lmap text {Inf NaN 0x2 1e400} {
        list [catch {number $text} message] $message
    }
} -result {{1 {Inf is not a number}} {1 {NaN is not a number}} {1 {0x2 is not a number}} {1 {value must be a finite decimal number, got "1e400", which overflows to Inf}}}

cleanupTests
