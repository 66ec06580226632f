# Uctile test cells

# Unit-device test cells: type, W, L, units, d, style (um)
set uctile_device_cells {
    uctile_ndev_finger {nmos 3.84 0.13 2 0.11 finger}
    uctile_ndev_tiled  {nmos 3.84 0.13 4 0.11 tiled}
    uctile_pdev_finger {pmos 8.0 0.13 4 0.11 finger}
    uctile_pdev_tiled  {pmos 8.0 0.13 8 0.11 tiled}
}

# Cells drawn by other procedures, and the device of the halo test cell,
# whose 0.30 um fingers bring its drain bus nearest the rail
set uctile_other_cells {uctile_halo_test}
set uctile_halo_device {nmos 2.4 0.13 4 0.11 finger}

# Slices and test arrays, each drawn by its own procedure, in build order
set uctile_slice_cells {
    uctile_dff       uctile::dff
    uctile_dff_array uctile::dff_array
}
