# Layout rules and device limits

namespace eval matchstack {
    variable rules
    variable devices
    variable bipolars

    # Kit limits, in um
    # W above 1010 um or L above 20.2 um finds no model bin in the kit's
    # nfet_01v8 and pfet_01v8 cards. Magic's LU.2 and LU.3 checks grow each tap
    # contact by the latch-up reach and flag any diffusion left outside.
    set rules [dict create \
        grid               0.005 \
        w_min              0.42 \
        w_max              1010 \
        l_min              0.15 \
        l_max              20.2 \
        count_max          256 \
        \
        contact            0.17 \
        contact_to_gate    0.06 \
        diff_over_contact  0.06 \
        diff_beside_contact 0.04 \
        series_gate_space  0.25 \
        diff_space         0.27 \
        poly_endcap        0.13 \
        poly_bus_gap       0.16 \
        poly_over_contact  0.08 \
        poly_beside_contact 0.05 \
        poly_space         0.21 \
        poly_contact_to_diff 0.19 \
        li_over_contact    0.08 \
        li_space           0.17 \
        metal1_over_via    0.03 \
        metal1_end_over_via 0.06 \
        metal1_rail        0.23 \
        metal1_space       0.14 \
        via_space          0.19 \
        ring_space         0.3 \
        tap_over_contact   0.12 \
        well_over_diff     0.18 \
        \
        latchup_reach      14.915 \
    ]

    # Well, via and upper metal rules of the pnp array, in um
    # Magic draws via1 and via2 as regions whose cuts keep their own border
    # inside, so the metal margins here come on top of that border. Metal
    # wider than 3 um needs the wide spacing to other metal of its layer.
    dict set rules well_space 1.27
    dict set rules tap_to_well 0.13
    dict set rules via1_margin 0.03
    dict set rules via2_margin_below 0.045
    dict set rules via2_margin_above 0.025
    dict set rules wide_metal_space 0.28
    dict set rules strap_width 0.3

    # Device table: kit name, diffusion, contact, tap, tap contact, well
    set devices [dict create \
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 diff ndiff contact ndc tap psd tap_contact psc well {}} \
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 diff pdiff contact pdc tap nsd tap_contact nsc well nwell} \
    ]

    # Bipolar table: kit name, emitter side and well side, in um
    # Magic's extraction knows the W3p40 device by its emitter area alone,
    # which must lie between 11.55 and 11.57 um2.
    set bipolars [dict create \
        pnp_05v5_W3p40L3p40 {model sky130_fd_pr__pnp_05v5_W3p40L3p40 emitter 3.4 well 5.17} \
    ]
}

proc matchstack::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc matchstack::device {name} {
    variable devices
    return [dict get $devices $name]
}

proc matchstack::bipolar {name} {
    variable bipolars
    return [dict get $bipolars $name]
}
