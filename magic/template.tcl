# Uctile slice template

namespace eval uctile::template {
    variable value
    array set value {}

    # Set one template number with its reason
    proc define {name number reason} {
        variable value
        variable why
        set value($name) $number
        set why($name) $reason
    }

    proc get {name} {
        variable value
        if {![info exists value($name)]} {
            error "uctile template has no value named '$name'"
        }
        return $value($name)
    }

    proc names {} {
        variable value
        return [lsort [array names value]]
    }

    proc reason {name} {
        variable why
        get $name
        return $why($name)
    }
}

namespace eval uctile::template {

    # Sites and heights
    define site                0.48 "kit CoreSite width"
    define bit_pitch_sites     15   "twelve device columns: the eleven NMOS devices and the one break that their diffusion path needs, ten at 0.51 and the two clock columns at 0.57, with 0.21 of Activ between neighbouring slices; the kit's sg13g2_dfrbpq_1 takes 27 sites"
    define slice_height        3.78 "one CoreSite row"
    define driver_height       7.56 "the clock driver spans both rows of a macro"
    define grid                0.005 "kit manufacturing grid"

    # Rails
    define rail_layer          metal1 "kit row rails"
    define rail_width          0.44 "kit row rails"
    define vss_y               0.0  "kit row convention, VSS at the bottom of an upright slice"
    define vdd_y               3.78 "kit row convention"

    # Wells and implants
    define nwell_bottom        1.75 "kit row well, so slices also abut kit cells"
    define nwell_top           4.17 "kit row well"
    define nwell_side          0.24 "kit row well overhang past the slice side"
    define psd_tap_half        0.18 "kit ptap implant under VSS"
    define psd_bottom          1.76 "kit p+ implant inside the well"
    define psd_top             3.60 "kit p+ implant inside the well"

    # Taps under the rails
    define tap_half_height     0.15 "kit tap Activ under each rail"
    define tap_island_width    0.64 "two contacts (Cnt.a, Cnt.b, Cnt.c); one-contact islands of 0.42 um failed pSD.k in the kit's DRC"
    define taps_per_slice      1    "every single-height slice holds one ntap under VDD and one ptap under VSS; the driver holds at least one of each besides its islands"

    # Device bands; the edge nearest a rail sits 0.48 from its centre, not the
    # 0.36 of Act.b alone, because an nFET gate must keep pSD.j (0.30) from the
    # ptap implant that ends 0.18 from the rail centre.
    define band_from_rail      0.48 "pSD.j from the tap implant"
    define nmos_band_bottom    0.48 "band_from_rail above VSS"
    define nmos_band_top       1.44 "NW.d (0.31) below the well edge"
    define pmos_band_bottom    2.06 "NW.c (0.31) above the well edge"
    define pmos_band_top       3.30 "band_from_rail below VDD, as the PMOS test cells draw it; the 3.42 of the kit row implant is not tried yet"
    define gate_side           outer "gate contacts face away from the rail, so the rail side keeps only poly end caps"
    define device_end_margin   0.11 "half of Act.b, so devices abut at either side"
    define largest_d           2.0  "the largest drain contact distance the project studies: study/driver_styles.tcl searches its crossover from 0.11 to 2.0 um"
    define widest_device_cell  12.0 "the boundary of the widest slice, uctile_ckdrv_tiled_x2 (25 sites), which places its device cells side by side in both rows, so no slice can hold a wider one; a PMOS cell counts its NWell overhang"

    # Rail halo and crossings
    define rail_halo           0.46 "Metal2 and Metal3 of a slice keep this far from a rail centre, which leaves M2.e (0.24) to a 0.44 via-stack pad"
    define crossing_width      0.48 "one site; Metal2 may cross a rail only in such a column, which the LEF marks as OBS and the block keeps free of via stacks"
    define crossing_strap      0.26 "Metal2 strap in a crossing column, wide enough for Via1 with its end cap"
    define free_layers         {metal4 metal5 metal6 metal7} "left to the block over the whole macro"

    # Clock spine and pins
    define spine_layer         metal3 "horizontal over every slice"
    define spine_band          {0.84 2.94} "rail halo plus M3.e from the block's pads"
    define spine_tracks        {CK 0.84} "the lower band edge on the 0.42 grid, under the NMOS clock gates: one contact there takes its vias straight up to the spine, and the PMOS clock gates, at the bottom of their band, are reached by 0.77 of poly"
    define spine_free_track    2.94 "the upper band edge on the 0.42 grid, kept free of the bit slice's Metal3 for RESET_B and SE of the reset and scan slices"
    define pin_layer           metal2 "vertical, so the router reaches the pins from Metal3"
    define pin_tracks          {D 1.68 Q 6.96} "site centres of the bit slice, D beside the contact of its NMOS gate and Q over the Q strips at the right edge"

    # Clock driver slices: NMOS and PMOS W (um) of each stage at each drive
    define driver_first        {x1 {0.6 0.9} x2 {1.2 1.8}} "inverter from CK to the input of CKP's last stage"
    define driver_ckp          {x1 {1.2 1.8} x2 {2.4 3.6}} "last stage of CKP: 4 or 8 bit slices on the spine of both rows"
    define driver_ckn          {x1 {0.6 0.9} x2 {1.2 1.8}} "last stage of CKN, driven by CK itself: half the size of CKP's, so that it is slower by about the first inverter's delay (schematic at typ, slow and fast)"
    define driver_units        {finger {x1 {1 1 1 1} x2 {2 2 1 1}} tiled {x1 {2 2 1 1} x2 {4 4 2 2}}} "units of CKP's NMOS and PMOS and of CKN's NMOS and PMOS; a tiled unit has fingers of at least 0.30 um, so CKN's x1 stage has one unit"
    define driver_d            0.11 "drain contact distance of the driver devices (Cnt.f)"
}
