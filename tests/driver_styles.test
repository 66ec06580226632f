# Driver styles study tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study driver_styles.tcl]

set scratch [makeDirectory driver_styles_scratch]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

puts "driver_styles.test: energy of a capacitor charged through a resistor"
# CK closes a switch from VDD through 10 kohm onto 10 fF while high, and
# another to ground while low, so VDD gives C V^2 = 14.4 fJ a cycle. The
# 1 Mohm across the supply leaks 2.9 fJ a cycle, which must come off. The
# time constant of 100 ps is near the driver's edges. One of 10 ps came
# out 6 % high in ngspice.
set wave [uctile::driver_styles::clock_wave 1.2 2.0 0.1 1]
set deck [join [list "* switched capacitor" \
    "Vvdd vdd 0 1.2" \
    "Vck ck 0 [uctile::driver_styles::pwl [dict get $wave points]]" \
    "Rleak vdd 0 1meg" \
    "Sup vdd top ck 0 closes_high" \
    "Rcharge top x 10k" \
    "Sdown x 0 ck 0 closes_low" \
    "Cx x 0 10f" \
    ".model closes_high sw vt=0.6 vh=0 ron=1 roff=1e12" \
    ".model closes_low sw vt=0.6 vh=0 ron=1e12 roff=1" \
    ".control" "tran 1p [dict get $wave end]n 0 5p" \
    {*}[uctile::driver_styles::energy_lines $wave vvdd] ".endc" ".end"] \n]

test driver_styles-1.1 {the cycle's energy is C V^2 within 5 %, leakage removed} -body {
    set output [uctile::ngspice::run [file join $scratch rc] rc $deck]
    set energy [uctile::driver_styles::cycle_energy $output 1.2 2.0]
    puts [format "driver_styles.test: switched capacitor %.3f fJ, expected 14.4 fJ" $energy]
    near $energy 14.4 0.72
} -result 1

test driver_styles-1.2 {the measured cycle spans one period from before a rising ramp, with a leakage window at the end of each half} -body {
    lassign [dict get $wave high] from to
    list [format %.4f [dict get $wave start]] [format %.4f [dict get $wave end]] \
        [format %.4f $from] [format %.4f $to] [format %.4f [lindex [dict get $wave low] 0]]
} -result {2.3667 4.3667 3.1667 3.3667 4.1667}

test driver_styles-1.3 {leakage currents are taken off over half a period each} -body {
    set output "supply = -2.0e-14\nleak_high = -1.0e-6\nleak_low = -3.0e-6\n"
    format %.3f [uctile::driver_styles::cycle_energy $output 1.2 2.0]
} -result 19.200

test driver_styles-1.4 {the energy beyond the load takes off C V^2 of both phases} -body {
    format %.3f [uctile::driver_styles::own_energy 60.0 {ckp 11.46 ckn 10.66} 1.2]
} -result 28.147

test driver_styles-1.5 {a missing leakage measure fails} -body {
    uctile::driver_styles::cycle_energy "supply = -2.0e-14\nleak_high = -1.0e-6\n" 1.2 2.0
} -returnCodes error -result {ngspice: no value for leak_low}

test driver_styles-1.6 {the energy deck places the driver in its port order with its loads} -body {
    set text [uctile::driver_styles::energy_deck "* header" drv.spice drv {VSS CK CKP CKN VDD} 1.2 \
        {ckp 11.46 ckn 10.66} $wave]
    list [regexp -inline -line {^Xdut .*$} $text] [regexp -inline -line {^Cck. .*$} $text]
} -result {{{Xdut vss ck ckp ckn vdd drv}} {{Cckp ckp 0 11.46f}}}

puts "driver_styles.test: crossover search"
proc line {zero d} {
    expr {$d - $zero}
}

test driver_styles-2.1 {a crossover inside the range is found to the resolution} -body {
    set found [uctile::driver_styles::crossover {line 0.7333} 0.11 2.0 0.01 1e-4]
    list [dict get $found result] [near [dict get $found d_um] 0.7333 1e-4]
} -result {found 1}

test driver_styles-2.2 {a difference of one sign over the range has no crossover} -body {
    uctile::driver_styles::crossover {line -1.0} 0.11 2.0 0.01 1e-4
} -result {result none}

test driver_styles-2.3 {a crossover at either end of the range is found} -body {
    list [uctile::driver_styles::crossover {line 0.11} 0.11 2.0 0.01 1e-4] \
        [uctile::driver_styles::crossover {line 2.0} 0.11 2.0 0.01 1e-4]
} -result {{result found d_um 0.11} {result found d_um 2.0}}

test driver_styles-2.4 {a crossover just past either end is not found} -body {
    list [dict get [uctile::driver_styles::crossover {line 2.001} 0.11 2.0 0.01 1e-4] result] \
        [dict get [uctile::driver_styles::crossover {line 0.109} 0.11 2.0 0.01 1e-4] result]
} -result {none none}

test driver_styles-2.5 {a step that does not divide the range still reaches its end} -body {
    set found [uctile::driver_styles::crossover {line 1.995} 0.11 2.0 0.3 1e-4]
    list [dict get $found result] [near [dict get $found d_um] 1.995 1e-4]
} -result {found 1}

test driver_styles-2.6 {an empty range fails} -body {
    uctile::driver_styles::crossover {line 1.0} 2.0 0.11 0.01 1e-4
} -returnCodes error -result {driver_styles: the crossover range 2.0 to 0.11 in steps of 0.01 is empty}

test driver_styles-2.10 {a crossover bound of NaN, Inf or with a leading zero fails} -body {
    list [catch {uctile::driver_styles::crossover {line 1.0} 0.11 NaN 0.01 1e-4} one] $one \
        [catch {uctile::driver_styles::crossover {line 1.0} -Inf 2.0 0.01 1e-4} two] $two \
        [catch {uctile::driver_styles::crossover {line 1.0} 0.11 2.0 0.01 01} three] $three
} -result {1 {driver_styles: the crossover high must be a finite decimal number, got "NaN"} 1 {driver_styles: the crossover low must be a finite decimal number, got "-Inf"} 1 {driver_styles: the crossover resolution must be a finite decimal number, got "01", whose leading zero Tcl reads as octal}}

# One NMOS of W 1.2 um as one unit (two 0.6 um fingers) or two (four
# 0.3 um fingers). With the narrower finger 0.1 fF/um cheaper in width,
# the tiled stage is below by 0.12 fF less 2 x 0.02 (2d + 0.16) fF, which
# is zero at d = 1.42 um.
set coefficients [dict create \
    [uctile::driver_styles::reference_key nmos 0.6] {width_ff_per_um 0.5 area_ff_per_um2 0.8 perimeter_ff_per_um 0.02} \
    [uctile::driver_styles::reference_key nmos 0.3] {width_ff_per_um 0.4 area_ff_per_um2 0.8 perimeter_ff_per_um 0.02}]
set finger {{nmos 1.2 0.13 1 0.11 finger}}
set tiled {{nmos 1.2 0.13 2 0.11 tiled}}

test driver_styles-2.7 {the formulas' drain capacitance of a stage at d = 0.11 um, against a hand calculation} -body {
    format %.4f [uctile::driver_styles::formula_cap $finger 0.11 $coefficients]
} -result 0.7976

test driver_styles-2.8 {the formulas' crossover of the two styles is at 1.42 um} -body {
    set command [list uctile::driver_styles::style_difference $finger $tiled $coefficients]
    set found [uctile::driver_styles::crossover $command 0.11 2.0 0.01 1e-4]
    list [dict get $found result] [near [dict get $found d_um] 1.42 1e-4]
} -result {found 1}

test driver_styles-2.9 {with equal coefficients the tiled stage is above at every d, with no crossover} -body {
    set same [dict create \
        [uctile::driver_styles::reference_key nmos 0.6] {width_ff_per_um 0.5 area_ff_per_um2 0.8 perimeter_ff_per_um 0.02} \
        [uctile::driver_styles::reference_key nmos 0.3] {width_ff_per_um 0.5 area_ff_per_um2 0.8 perimeter_ff_per_um 0.02}]
    set command [list uctile::driver_styles::style_difference $finger $tiled $same]
    list [format %.4f [{*}$command 0.11]] [uctile::driver_styles::crossover $command 0.11 2.0 0.01 1e-4]
} -result {0.0152 {result none}}

test driver_styles-2.10 {a stage without coefficients of its finger width fails} -body {
    uctile::driver_styles::formula_cap {{pmos 1.8 0.13 1 0.11 finger}} 0.11 $coefficients
} -returnCodes error -result {driver_styles: no drain coefficients of pmos 0.9000 um}

puts "driver_styles.test: AD and PD of the last stages"
# Each stage of W 1.2 um as two 0.6 um fingers, whose drain strip has
# AD 0.228 um2 and PD 1.96 um in all
proc stage_netlist {cell rail {drop 0}} {
    set model [expr {$rail eq "VDD" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set lines [list ".subckt $cell G D $rail" \
        "X0 $rail G D $rail $model ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u" \
        "X1 D G $rail $rail $model ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u" \
        "Cw0 D G 1e-16" ".ends $cell"]
    if {$drop} {
        set lines [lreplace $lines 2 2]
    }
    write [file join $::scratch stages $cell.spice] [join $lines \n]
}

proc stages {{drop {}}} {
    set given [dict create]
    foreach stage {n p ckn_n ckn_p} {
        set cell cell_$stage
        set path [stage_netlist $cell VSS [expr {$stage eq $drop}]]
        dict set given $stage [dict create cell $cell spec {nmos 1.2 0.13 1 0.11 finger} \
            devices [uctile::extraction::read_netlist $path]]
    }
    return $given
}

test driver_styles-3.1 {AD and PD are summed over the four stages} -body {
    set sums [uctile::driver_styles::stage_sums [stages]]
    list [format %.4f [dict get $sums ad_um2]] [format %.3f [dict get $sums pd_um]]
} -result {0.9120 7.840}

test driver_styles-3.2 {a device missing from a stage fails} -body {
    uctile::driver_styles::stage_sums [stages ckn_p]
} -returnCodes error -result {driver_styles: cell_ckn_p has 0.6 um of gate on its drain, expected W 1.2 um}

test driver_styles-3.3 {a missing stage fails} -body {
    uctile::driver_styles::stage_sums [dict remove [stages] p]
} -returnCodes error -result {driver_styles: no last stage p}

test driver_styles-3.4 {a stage with nothing on its drain fails} -body {
    set given [stages]
    dict set given n devices {}
    uctile::driver_styles::stage_sums $given
} -returnCodes error -result {driver_styles: cell_n: no drain or source is on net D}

test driver_styles-3.5 {the formulas' sums of the finger x1 stages, against a hand calculation} -body {
    set specs [lmap stage {n p ckn_n ckn_p} {
        dict get $::uctile_driver_devices uctile_ckdrv_finger_x1_$stage
    }]
    set sums [uctile::driver_styles::predicted_sums $specs]
    list [format %.4f [dict get $sums ad_um2]] [format %.3f [dict get $sums pd_um]]
} -result {0.8550 7.540}

puts "driver_styles.test: other figures against hand calculations"
test driver_styles-4.1 {the area is the product of the abstract's SIZE} -body {
    format %.4f [uctile::driver_styles::lef_area "MACRO x\n  SIZE 8.160 BY 7.560 ;\nEND x" x]
} -result 61.6896

test driver_styles-4.2 {an abstract without SIZE fails} -body {
    uctile::driver_styles::lef_area "MACRO x\nEND x" x
} -returnCodes error -result {driver_styles: lef: MACRO x in the LEF has no SIZE}

test driver_styles-4.3 {the wiring of a net sums every capacitor with an end on it or its pieces} -body {
    set path [write [file join $scratch wiring.spice] [join {
        ".subckt drv CK CKP CKN VDD VSS"
        "Cw0 CK CKP 4e-16" "Cw1 CKP__1 VSS 1.5f" "Cw2 CKN CKP 3e-16"
        "Cw3 CKN VSS 7e-16" "Cw4 CK VDD 1f" ".ends drv"} \n]]
    set capacitors [dict get [uctile::extraction::read_parasitics $path] capacitors]
    list [format %.3f [uctile::driver_styles::wiring_cap $capacitors CKP]] \
        [format %.3f [uctile::driver_styles::wiring_cap $capacitors CKN]]
} -result {2.200 1.000}

test driver_styles-4.4 {a net without capacitors fails} -body {
    uctile::driver_styles::wiring_cap {} ckb
} -returnCodes error -result {driver_styles: no extracted capacitor is on net ckb}

# A Liberty with a bit slice and drivers
proc liberty {unit {drivers uctile_ckdrv_finger_x1}} {
    set text "library (test) {
  capacitive_load_unit (1, $unit);
  power_lut_template (power_template_5) {
    variable_1 : input_net_transition;
    index_1 (\"0.01, 0.03, 0.1, 0.2, 0.3\");
  }
  cell (uctile_dff) {
    pin (CKP) { direction : input; capacitance : 0.00286547; }
    pin (CKN) { direction : input; capacitance : 0.00266441; }
  }
"
    foreach driver $drivers {
        append text [string map [list DRIVER $driver] {  cell (DRIVER) {
    pin (CK) {
      direction : input;
      capacitance : 0.00870792;
      internal_power () {
        rise_power (power_template_5) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.3");
          values ("0.007, 0.0065, 0.0058, 0.0059, 0.0061");
        }
        fall_power (power_template_5) {
          index_1 ("0.01, 0.03, 0.1, 0.2, 0.3");
          values ("0.0205, 0.02, 0.0194, 0.0195, 0.0198");
        }
      }
    }
  }
}]
    }
    append text "}\n"
}

test driver_styles-4.5 {four bits load the phases with four times the bit's pin capacitance in fF} -body {
    set library [uctile::specify::read_liberty [liberty pf]]
    set loads [uctile::driver_styles::phase_loads $library [uctile::specify::cell $library uctile_dff] 4]
    list [format %.3f [dict get $loads ckp]] [format %.3f [dict get $loads ckn]]
} -result {11.462 10.658}

test driver_styles-4.6 {the CK pin capacitance is read in fF} -body {
    set library [uctile::specify::read_liberty [liberty pf]]
    format %.3f [uctile::driver_styles::pin_cap $library [uctile::specify::cell $library uctile_ckdrv_finger_x1] CK]
} -result 8.708

test driver_styles-4.7 {a Liberty counting capacitance in fF fails} -body {
    set library [uctile::specify::read_liberty [liberty ff]]
    uctile::driver_styles::pin_cap $library [uctile::specify::cell $library uctile_dff] CKP
} -returnCodes error -result {driver_styles: the Liberty counts capacitance in '1 ff', not 1 pF}

test driver_styles-4.20 {a pin capacitance of zero, of one that overflows or with a leading zero fails} -body {
    lmap value {0 1e400 010} {
        set library [uctile::specify::read_liberty [string map [list 0.00286547 $value] [liberty pf]]]
        list [catch {uctile::driver_styles::pin_cap $library [uctile::specify::cell $library uctile_dff] CKP} message] $message
    }
} -result {{1 {driver_styles: the capacitance of pin CKP must be greater than 0, got 0}} {1 {driver_styles: the capacitance of pin CKP must be a finite decimal number, got "1e400", which overflows to Inf}} {1 {driver_styles: the capacitance of pin CKP must be a finite decimal number, got "010", whose leading zero Tcl reads as octal}}}

test driver_styles-4.8 {the CK internal energy is rise plus fall in fJ, on a grid point and between two} -body {
    set library [uctile::specify::read_liberty [liberty pf]]
    set cell [uctile::specify::cell $library uctile_ckdrv_finger_x1]
    list [format %.3f [uctile::driver_styles::internal_energy $library $cell 0.1]] \
        [format %.3f [uctile::driver_styles::internal_energy $library $cell 0.15]]
} -result {25.200 25.300}

test driver_styles-4.9 {a transition outside the table fails} -body {
    set library [uctile::specify::read_liberty [liberty pf]]
    uctile::driver_styles::internal_energy $library [uctile::specify::cell $library uctile_ckdrv_finger_x1] 0.5
} -returnCodes error -result {driver_styles: 0.5 is outside the table's index 0.01 to 0.3}

test driver_styles-4.10 {drain charge turns into capacitance in fF} -body {
    set caps [uctile::driver_styles::drain_caps "q_a = -1.2e-15\nq_b = -3.0e-16\n" {a b} 1.2]
    list [format %.3f [dict get $caps a]] [format %.3f [dict get $caps b]]
} -result {1.000 0.250}

test driver_styles-4.11 {the coefficients of one finger width, against a hand calculation} -body {
    set found [uctile::drain_bench::coefficients 0.3 1.1 0.5 0.6]
    lmap key {width_ff_per_um area_ff_per_um2 perimeter_ff_per_um} {format %.5f [dict get $found $key]}
} -result {0.50000 0.80000 0.02128}

test driver_styles-4.12 {the drain run holds each gate off and each source at its rail} -body {
    set run [uctile::driver_styles::drain_deck "* header" 1.2 [dict create cell_p [dict create \
        spec {pmos 1.2 0.13 1 0.11 finger} devices [uctile::extraction::read_netlist [stage_netlist cell_p VDD]]]]]
    list [regexp -inline -line {^Xcell_p_1 .*$} [dict get $run deck]] [dict get $run probes] [dict get $run references]
} -result {{{Xcell_p_1 vdd vdd d_cell_p vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u pre_layout=0}} {cell_p ref0_bare ref0_area ref0_perimeter} {{pmos 0.6000}}}

test driver_styles-4.13 {a device on a net the run does not drive fails} -body {
    set path [write [file join $scratch stray.spice] ".subckt stray G D VSS\nX0 D G other VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u\n.ends stray"]
    uctile::driver_styles::drain_deck "* header" 1.2 [dict create stray [dict create \
        spec {nmos 0.6 0.13 1 0.11 finger} devices [uctile::extraction::read_netlist $path]]]
} -returnCodes error -result {driver_styles: device X0 has terminal s on net other, which the run does not drive}

proc verdict_figures {wires} {
    set figures {}
    foreach style {finger tiled} energy {50.0 52.0} drain {2.5 2.6} wire $wires {
        dict set figures $style [dict create energy_typ_1p20V_25C $energy energy_slow_1p08V_125C [expr {$energy - 10}] \
            drain_ff $drain wire_ckp_ff $wire wire_ckn_ff $wire wire_internal_ff $wire area_um2 60.0]
    }
    return $figures
}

test driver_styles-4.14 {the verdict names the style that draws less and counts the capacitance it adds} -body {
    set text [uctile::driver_styles::verdict x1 [verdict_figures {2.0 2.3}] 1.2]
    list [string range $text 0 [string first " at typ" $text]] [regexp -inline {[+-][0-9.]+ fJ of} $text]
} -result {{At x1 the finger driver draws 2.00 fJ (3.8 %) less per cycle than the tiled one } {{+1.44 fJ of}}}

test driver_styles-4.15 {a count of capacitance above the measured difference is said to overstate it} -body {
    string match "*+2.30 fJ, more than the +2.00 fJ measured*" \
        [uctile::driver_styles::verdict x1 [verdict_figures {2.0 2.5}] 1.2]
} -result 1

puts "driver_styles.test: inputs"
# A scratch project holding the built netlists and abstracts of the drivers
set project [file join $scratch project]
foreach {drive bits} $uctile::driver_styles::drives {
    foreach style $uctile::driver_styles::styles {
        set cell [uctile::driver_styles::driver $style $drive]
        foreach name [concat $cell [lmap stage $uctile::driver_styles::stages {
                uctile::driver_styles::stage_cell $style $drive $stage}]] {
            file mkdir [file join $project build extracted]
            file copy -force [file join $root build extracted $name.spice] [file join $project build extracted]
        }
        file mkdir [file join $project build lef]
        file copy -force [file join [file dirname [uctile::driver_styles::lef_path $root $cell]] $cell.lef] \
            [file join $project build lef]
    }
}

test driver_styles-5.1 {a missing netlist fails} -body {
    file rename [file join $project build extracted uctile_ckdrv_tiled_x2_ckn_p.spice] [file join $scratch held.spice]
    uctile::driver_styles::inputs $project
} -cleanup {
    file rename [file join $scratch held.spice] [file join $project build extracted uctile_ckdrv_tiled_x2_ckn_p.spice]
} -returnCodes error -result "driver_styles: missing input [file join $project build extracted uctile_ckdrv_tiled_x2_ckn_p.spice]"

test driver_styles-5.2 {a missing Liberty fails} -body {
    uctile::driver_styles::inputs $project
} -returnCodes error -result "driver_styles: missing input [file join $project build lib uctile_typ_1p20V_25C.lib]"

test driver_styles-5.3 {a Liberty without the drivers fails} -body {
    foreach corner $uctile::driver_styles::corners {
        write [file join $project build lib uctile_$corner.lib] [liberty pf uctile_other]
    }
    uctile::driver_styles::inputs $project
} -returnCodes error -result {driver_styles: no Liberty of uctile_ckdrv_finger_x1 in build/lib (build/lib/uctile_typ_1p20V_25C.lib has 0 cells of that name)}

test driver_styles-5.4 {a missing abstract fails} -body {
    file rename [file join $project build lef uctile_ckdrv_finger_x2.lef] [file join $scratch held.lef]
    uctile::driver_styles::lef_path $project uctile_ckdrv_finger_x2
} -cleanup {
    file rename [file join $scratch held.lef] [file join $project build lef uctile_ckdrv_finger_x2.lef]
} -returnCodes error -result {driver_styles: missing input: no abstract of uctile_ckdrv_finger_x2 in build/lef or lef}

test driver_styles-5.5 {the inputs of every driver are read when all are there} -body {
    set drivers {}
    foreach {drive bits} $uctile::driver_styles::drives {
        foreach style $uctile::driver_styles::styles {
            lappend drivers [uctile::driver_styles::driver $style $drive]
        }
    }
    foreach corner $uctile::driver_styles::corners {
        write [file join $project build lib uctile_$corner.lib] [liberty pf $drivers]
    }
    set inputs [uctile::driver_styles::inputs $project]
    list [dict size [dict get $inputs drivers]] [dict keys [dict get $inputs libraries]] \
        [dict size [dict get $inputs drivers uctile_ckdrv_tiled_x2 stages]] \
        [format %.2f [dict get $inputs drivers uctile_ckdrv_finger_x1 area_um2]]
} -result [list 4 {typ_1p20V_25C slow_1p08V_125C} 4 [format %.2f [uctile::driver_styles::lef_area \
    [uctile::driver_styles::read_text [uctile::driver_styles::lef_path $root uctile_ckdrv_finger_x1]] uctile_ckdrv_finger_x1]]]

removeDirectory driver_styles_scratch
cleanupTests
