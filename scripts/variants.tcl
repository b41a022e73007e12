# Initra variants

# One row a variant
#   top: the amplifier's subcircuit, in circuit/TOP.spice; core: its drawn or drawable core
#   band: the in-band span in Hz; tone: the single-tone frequency of the transient benches
#   and of the model's rows; listed: frequencies at which the benches print S21 and NF
#   wideband: the out-of-band sweep; stages: the sweep that finds each stage's peak
#   stability: the top of the mu and mu' sweep; ism and wlan: the neighbours whose gain
#   the datasheet gives
#   m1_fingers: M1's finger count a side, each finger 1 x 0.15 um as the replica's
namespace eval variants {
    variable table {
        bg1 {
            top initra_lna
            core initra_core
            band {3.1e9 4.8e9}
            tone 4e9
            listed {3.1e9 3.5e9 3.95e9 4.4e9 4.8e9}
            wideband {1e9 12e9}
            stages {1e9 8e9}
            stability 20e9
            ism 2.4e9
            wlan {5.15e9 5.85e9}
            m1_fingers 50
        }
        hb {
            top initra_hb_lna
            core initra_hb_core
            band {6.24e9 8.24e9}
            tone 7.2e9
            listed {6.24e9 6.74e9 7.24e9 7.74e9 8.24e9}
            wideband {1e9 16e9}
            stages {1e9 16e9}
            stability 30e9
            ism 2.4e9
            wlan {5.15e9 5.85e9}
            m1_fingers 44
        }
    }
}

# Names of every variant
proc variants::names {} {
    variable table
    return [dict keys $table]
}

# One field of a variant, or the whole row
proc variants::get {name {field ""}} {
    variable table
    if {![dict exists $table $name]} {
        return -code error -errorcode {VARIANTS unknown} \
            "variants: no variant '$name' (known: [join [dict keys $table] {, }])"
    }
    set row [dict get $table $name]
    if {$field eq ""} {
        return $row
    }
    if {![dict exists $row $field]} {
        return -code error -errorcode {VARIANTS field} "variants: variant $name has no field '$field'"
    }
    return [dict get $row $field]
}

# A frequency in Hz as it stands in a figure's name: 3.95e9 gives 3g95, 4e9 gives 4g
proc variants::label {frequency} {
    set ghz [format %g [expr {$frequency / 1e9}]]
    if {[string first . $ghz] < 0} {
        return ${ghz}g
    }
    return [string map {. g} $ghz]
}
