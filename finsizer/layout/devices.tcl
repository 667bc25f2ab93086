# ---------------------------------------------------------------------------
# devices.tcl   Devices drawn by the kit's generators
# ---------------------------------------------------------------------------

# One device into a cell of its own, written as GDS
proc finsizer_device {name device settings path} {
    load $name
    box values 0 0 0 0

    # kit defaults, then the generator's own check of the values
    set parameters [dict merge [sky130::${device}_defaults] $settings]
    set parameters [sky130::${device}_check $parameters]

    # The check moves a size the kit does not allow (a pfet_01v8_lvt under
    # 0.35 um, say) without a word: report it instead of drawing.
    foreach key {w l nf} {
        if {![dict exists $settings $key]} {
            continue
        }
        set asked [dict get $settings $key]
        set given [dict get $parameters $key]
        if {abs($given - $asked) > 1e-6} {
            puts "FINSIZER REFUSED $name $key $asked $given"
            return
        }
    }

    sky130::${device}_draw $parameters
    gds write $path
}
