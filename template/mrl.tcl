# ------------------------------------------------------------------------
# mrl.tcl    template numbers in um
# ------------------------------------------------------------------------

# -- Template numbers ------------------------------------------------------

# template/README.md derives each number from the kit's rules.
namespace eval mrl::t {
    # Site and rails
    variable site_w      0.48
    variable site_h      3.36
    variable rail_w      0.44

    # Routing tracks
    variable m1_offset   0.21
    variable m1_pitch    0.42
    variable m2_offset   0.24
    variable m2_pitch    0.48

    # VDDC band on Metal2
    variable vddc_y      2.73
    variable vddc_w      0.22

    # NWell and pSD edge
    variable well_y      1.68
    variable nwell_over  0.31

    # Device windows
    variable n_lo        0.30
    variable n_hi        1.23
    variable p_lo        2.13
    variable p_hi        3.06

    # Poly contact tracks
    variable gate_n_y    1.47
    variable gate_p_y    1.89

    # Drain contact bounds
    variable dc_lo       0.45
    variable dc_hi       2.91

    # Double-height site
    variable site2_h     6.72
    variable p2_lo       1.99
    variable p2_hi       4.73
    variable sc2_lo      3.81

    # Kit rule values
    variable gate_l      0.13
    variable cont        0.16
    variable cont_space  0.18
    variable act_cont    0.07
    variable cont_gate   0.11
    variable poly_cont   0.07
    variable poly_end    0.18
    variable m1_w        0.16
    variable m1_space    0.18
    variable m1_end      0.05
    variable via1        0.19
    variable via1_m1     0.01
    variable via1_m1_end 0.05
    variable m2_w        0.20
    variable m2_space    0.21
    variable via1_m2     0.005
    variable via1_m2_end 0.05
    variable act_space   0.21
    variable gate_space  0.18
    variable psd_ntap    0.03
    variable psd_ptap    0.03
}

# -- Derived numbers -------------------------------------------------------

namespace eval mrl::t {
    # Gate pitches and contacted end
    variable pitch_contacted [expr {$gate_l + 2 * $cont_gate + $cont}]
    variable pitch_shared    [expr {$gate_l + $gate_space}]
    variable end_contacted   [expr {$cont_gate + $cont + $act_cont}]

    # Upper half of the double-height site
    # These mirror vddc_y and well_y about the VDD rail, rounded to the nm.
    variable vddc2_y         [expr {round(1000 * ($site2_h - $vddc_y)) / 1000.0}]
    variable well2_y         [expr {round(1000 * ($site2_h - $well_y)) / 1000.0}]
}
