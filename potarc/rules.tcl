# Layout rules of IHP SG13G2 used by the generators, in um

namespace eval potarc::rule {
    # device limits, from the kit's Magic generators and models
    variable wmin   0.15
    variable lmin   [dict create nmos 0.45 pmos 0.40]
    variable lmax   10.0

    # upper bounds, because Magic grinds for minutes on a mistyped array
    variable wmax        10.0
    variable ring_wmax    5.0
    variable side_max  1000.0
    variable cap_max    100.0
    variable ratio_max     64
    variable devices_max 4096
    variable cap_units_max 256
    # a third group's straps would cross the other buses (Design review, row Q1)
    variable cap_groups_max 2

    # active, gate and contact
    variable cont        0.16
    variable cont_space  0.18
    variable act_cont    0.07
    variable gate_cont   0.11
    variable gate_dogbone 0.14
    variable poly_ext    0.18
    variable poly_space  0.18
    variable series_space 0.25
    variable poly_cont   0.07
    variable act_space   0.21
    variable act_poly    0.07

    # metal and vias
    variable m1_w      0.16
    variable m1_space  0.18
    variable m1_end    0.05
    variable via1      0.20
    variable m_enc     0.05
    variable m2_w      0.20
    variable m2_space  0.21
    variable via2      0.20

    # MIM capacitor (MIM.a, MIM.f, MIM.g, MIM.b) and its contact
    variable mim_w        1.14
    variable mim_area     1.30
    variable mim_area_max 5625.0
    variable mim_space    0.60
    variable mimcc_via5   1.17

    # top vias and metals
    variable via5      0.62
    variable via5_tm1  0.32
    variable via6      1.90
    variable tm1_w     1.64
    variable tm1_space 1.64
    variable tm1_mim   0.60
    variable tm2_w     2.00
    variable tm2_space 2.00

    # wells and taps
    variable nwell_pdiff 0.62
    variable nwell_ndiff 0.62
    variable tap_w       0.32
    variable hole_ptap   0.60
    variable nwell_tap   0.62
    variable nwell_space 0.62
}

# Poly resistors: rppd and rhigh, from the kit's DRC deck and models
namespace eval potarc::rule {
    variable res_wmin  0.50
    variable res_lmin  0.50
    variable res_wmax 10.0
    variable res_lmax 200.0
    variable res_segments_max 256
    variable res_groups_max 8
    variable res_value_max 1e9

    # the contact row sits exactly 0.20 um from the body (Rppd.c, Rhi.d)
    variable res_cont_gap 0.20
    variable res_space    0.50

    # sheet resistance at tt, width offset and end resistance of each
    # contacted head: R = rsh * l / (w + dw) + 2 * rend / w
    variable res_model [dict create \
        rppd  [dict create rsh 260.0  dw  0.012 rend 35.0 layer pres] \
        rhigh [dict create rsh 1360.0 dw -0.080 rend 80.0 layer xres]]
}

proc potarc::snap {value} {
    # the layout grid is 5 nm
    set v [format %.3f [expr {round($value / 0.005) * 0.005}]]
    if {$v == 0} {set v 0.000}
    return $v
}
