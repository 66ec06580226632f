# Uctile test cells

# Unit-device test cells: type, W, L, units, d, style (um)
set uctile_device_cells {
    uctile_ndev_finger {nmos 3.84 0.13 2 0.11 finger}
    uctile_ndev_tiled  {nmos 3.84 0.13 4 0.11 tiled}
    uctile_pdev_finger {pmos 8.0 0.13 4 0.11 finger}
    uctile_pdev_tiled  {pmos 8.0 0.13 8 0.11 tiled}
}

# Devices of the two-phase clock drivers, kept as cells of their own for
# the drain-capacitance bench after the driver slices left with the
# two-phase bit slice: CKP's last stage (_n, _p), CKN's (_ckn_n, _ckn_p)
# and the first inverter (_first_n, _first_p). The cells that each drawing
# places, which the same run must draw first, are kept too.
source [file join [file dirname [file normalize [info script]]] template.tcl]
set uctile_driver_devices {}
set uctile_driver_first {}
set uctile_cell_needs {uctile_dff_array uctile_dff uctile_halo_test uctile_dff}
foreach drive {x1 x2} {
    lassign [dict get [uctile::template::get driver_first] $drive] wn wp
    dict set uctile_driver_first uctile_ckdrv_${drive}_first_n [list nmos $wn 0.13 1 [uctile::template::get driver_d] finger]
    dict set uctile_driver_first uctile_ckdrv_${drive}_first_p [list pmos $wp 0.13 1 [uctile::template::get driver_d] finger]
    foreach style {finger tiled} {
        lassign [dict get [uctile::template::get driver_units] $style $drive] pn pp nn np
        lassign [dict get [uctile::template::get driver_ckp] $drive] wn wp
        dict set uctile_driver_devices uctile_ckdrv_${style}_${drive}_n [list nmos $wn 0.13 $pn [uctile::template::get driver_d] $style]
        dict set uctile_driver_devices uctile_ckdrv_${style}_${drive}_p [list pmos $wp 0.13 $pp [uctile::template::get driver_d] $style]
        lassign [dict get [uctile::template::get driver_ckn] $drive] wn wp
        dict set uctile_driver_devices uctile_ckdrv_${style}_${drive}_ckn_n [list nmos $wn 0.13 $nn [uctile::template::get driver_d] $style]
        dict set uctile_driver_devices uctile_ckdrv_${style}_${drive}_ckn_p [list pmos $wp 0.13 $np [uctile::template::get driver_d] $style]
    }
}
set uctile_device_cells [dict merge $uctile_device_cells $uctile_driver_devices $uctile_driver_first]


# Cells drawn by other procedures, and the device of the halo test cell,
# whose 0.30 um fingers bring its drain bus nearest the rail
set uctile_other_cells {uctile_halo_test}
set uctile_halo_device {nmos 2.4 0.13 4 0.11 finger}

# Slices and test arrays, each drawn by its own procedure, in build order
set uctile_slice_cells {
    uctile_dff             uctile::dff
    uctile_dff_array       uctile::dff_array
}

# Refuse a garbled list, or a name that no procedure draws, taken from
# the environment value given
proc uctile::check_cells {names variable} {
    if {[catch {llength $names}]} {
        error "$variable is not a list of cell names: '$names'"
    }
    set known [concat [dict keys $::uctile_device_cells] [dict keys $::uctile_slice_cells] $::uctile_other_cells]
    set unknown [lmap name $names {expr {$name in $known ? [continue] : $name}}]
    if {[llength $unknown]} {
        error "no procedure draws [join $unknown {, }], named in $variable"
    }
}
