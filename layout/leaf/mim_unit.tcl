# Run inside Magic with the sky130A rc file, see the README.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
if {[catch {package require gorvik; namespace import gorvik::leaf::pin} message]} {
    puts stderr "mim_unit: $message"
    exit 1
}

gorvik::leaf::build mim_unit {
    set w [dict get $sizes w]
    set l [dict get $sizes l]

    # CAPACITOR
    # The kit's generator draws the plates, the top-plate cuts and the bottom
    # plate's via3 column with its metal 4 strip on the right.
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l nx 1 ny 1]]

    select top cell
    set scale [expr {[cif scale out] * 1.0}]
    lassign [lmap v [box values] {expr {$v * $scale}}] xl yb xr yt

    # PORTS
    # TOP sits on the top plate's metal 4, 0.2 um in from the bottom plate edge;
    # BOT sits on the 0.52 um strip that ends 0.02 um inside the right edge.
    set xc [expr {$xl + 0.2 + $w / 2.0}]
    pin TOP m4 [expr {$xc - 0.5}] -0.5 [expr {$xc + 0.5}] 0.5 1
    pin BOT m4 [expr {$xr - 0.47}] [expr {-$l / 4.0}] [expr {$xr - 0.07}] [expr {$l / 4.0}] 2
}
