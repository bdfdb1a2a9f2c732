# Layout rules and device limits

namespace eval matchstack {
    variable rules
    variable devices
    variable resistor_card
    variable bipolars

    # Kit limits, in um
    # W above 1010 um or L above 20.2 um finds no model bin in the kit's
    # nfet_01v8 and pfet_01v8 cards. Magic's LU.2 and LU.3 checks grow each tap
    # contact by the latch-up reach and flag any diffusion left outside.
    # The MIM unit runs from the smallest to the largest side that the kit's
    # generator draws. Its tt card gives 2 fF/um2 over the plate grown by
    # 0.15 um each way, with no edge term.
    # Magic's width rule on uhrpoly (P+ poly.1a) sets the shortest resistor
    # body as well as the narrowest. Each xpolycontact head extends the body by
    # 2.16 um (licon.1c and li.5), resistor poly keeps 0.48 um from other poly
    # and from the tap (poly.9), and Magic extracts l as the drawn body plus
    # 0.16 um. Magic draws via1 and via2 as regions whose cuts keep their own
    # border inside, so the via margins of the pnp array come on top of that
    # border. Metal wider than 3 um needs the wide spacing to other metal of
    # its layer.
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
        \
        via1               0.26 \
        via2               0.28 \
        via3               0.32 \
        metal4_over_via3   0.06 \
        metal4_wire        0.3 \
        metal4_wide_space  0.4 \
        \
        mim_min            2 \
        mim_max            30 \
        mim_over_contact   0.2 \
        metal4_over_mim_contact 0.005 \
        mim_to_via3        0.08 \
        mim_row_gap        1.2 \
        mim_column_gap     1.2 \
        mim_plate_margin   0.6 \
        mim_strap          0.6 \
        mim_bus            1 \
        mim_bus_gap        1 \
        mim_tie_room       1 \
        mim_tie_pad        0.6 \
        mim_model_area_ff  2 \
        mim_model_growth   0.15 \
        \
        resistor_widths    {0.35 0.69 1.41 2.85 5.73} \
        resistor_body_min  0.35 \
        resistor_head      2.16 \
        resistor_space     0.48 \
        resistor_via_inset 0.08 \
        resistor_l_extra   0.16 \
        \
        well_space         1.27 \
        tap_to_well        0.13 \
        via1_margin        0.03 \
        via2_margin_below  0.045 \
        via2_margin_above  0.025 \
        wide_metal_space   0.28 \
        strap_width        0.3 \
    ]

    # tt card of sky130_fd_pr__res_xhigh_po
    # models_resistors.spice with parameters_res_nom.spice, as signoff
    # simulates it: rbody = sheet (l - length_loss) / weff', with weff' =
    # w - width_loss - crowding (crowding_width - w) below crowding_width, and
    # each of the two heads head / (weff' + head_width), in ohm and um.
    set resistor_card [dict create \
        sheet          2000 \
        length_loss    0.0592 \
        width_loss     0.056 \
        crowding       0.0672 \
        crowding_width 0.69 \
        head           188.2 \
        head_width     1.41 \
    ]

    # Device table: kit name, diffusion, contact, tap, tap contact, well
    # A device with a gate entry paints that type over each channel.
    set devices [dict create \
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 diff ndiff contact ndc tap psd tap_contact psc well {}} \
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 diff pdiff contact pdc tap nsd tap_contact nsc well nwell} \
        pfet_01v8_lvt {model sky130_fd_pr__pfet_01v8_lvt diff pdiff contact pdc tap nsd tap_contact nsc well nwell gate pfetlvt} \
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

proc matchstack::card {name} {
    variable resistor_card
    return [dict get $resistor_card $name]
}

proc matchstack::device {name} {
    variable devices
    return [dict get $devices $name]
}

proc matchstack::bipolar {name} {
    variable bipolars
    return [dict get $bipolars $name]
}
