# pnp array device and name rejection

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set scratch [harness::scratch pnp_rejects]

# Size cases start from the default device
harness::sizes matchstack::pnp {} $scratch

# Refuse the kit's smaller device by either name
harness::refused device_w0p68 -device {-device pnp_05v5_W0p68L0p68}
harness::refused device_w0p68_by_kit_name -device {-device sky130_fd_pr__pnp_05v5_W0p68L0p68}

# Refuse devices that the array does not draw
harness::refused device_not_in_kit -device {-device nokit_pnp}
harness::refused device_nokit_prefix -device {-device nokit_fd_pr__pnp_05v5_W3p40L3p40}
harness::refused device_rf_cell -device {-device sky130_fd_pr__rf_pnp_05v5_W3p40L3p40}
harness::refused device_mos -device {-device pfet_01v8}
harness::refused device_wrong_case -device {-device pnp_05v5_w3p40l3p40}

# Refuse garbled and missing values
harness::refused device_missing -device {-device {}}
harness::refused device_with_space -device {-device {pnp_05v5_W3p40L3p40 x}}
harness::refused unknown_option -w {-w 3.4}

# Give the reason for the W0p68 refusal
harness::case w0p68_refusal_says_why {
    harness::raises {matchstack::pnp -device pnp_05v5_W0p68L0p68 -netlist $scratch} \
        "matchstack: parameter -device: device 'pnp_05v5_W0p68L0p68' misses the dvbe row at every corner, because base recombination*"
}
harness::case unknown_device_names_the_drawn_one {
    harness::raises {matchstack::pnp -device nokit_pnp -netlist $scratch} \
        "matchstack: parameter -device: unknown device 'nokit_pnp', expected pnp_05v5_W3p40L3p40"
}

# Refuse an option without its value
harness::case option_without_value_refused {
    harness::raises {matchstack::pnp -device} "matchstack: usage: matchstack::pnp *"
    harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
}

# Refuse cell names that are not plain identifiers
foreach {case name} {name_with_path ../leftover  name_with_digit_first 1pnp  name_with_space {pnp x}  name_with_dash pnp-1} {
    harness::case ${case}_refused [list apply {{name scratch} {
        harness::raises {matchstack::pnp -name $name -netlist $scratch} "*parameter -name:*"
        harness::equal "cell left in memory" [cellname list exists $name] 0
        harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
    }} $name $scratch]
}

# Accept the drawn device by either name and a plain cell name
harness::accepted default_device {}
harness::accepted device_by_short_name {-device pnp_05v5_W3p40L3p40}
harness::accepted device_by_kit_name {-device sky130_fd_pr__pnp_05v5_W3p40L3p40}
harness::accepted plain_name {-name pnp_bias_core}

exit [harness::finish]
