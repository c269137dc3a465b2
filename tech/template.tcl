# lasso12t template: every technology number the generator uses, in um.
# The rule name from the SkyWater sky130 rule set stands beside each rule.
# Generators read these through [lasso::t key]; nothing else holds a number.

namespace eval lasso {
    variable template [dict create \
        grid            0.005   \
        nwell_ext       0.18    \
        site            lasso12t \
        site_w          0.46    \
        cell_h          4.08    \
        track_pitch_y   0.34    \
        track_y0        0.17    \
        track_pitch_x   0.46    \
        track_x0        0.23    \
        tracks          12      \
        rail_w          0.48    \
        li_rail_w       0.17    \
        nwell_y         1.95    \
        ndiff_top       1.59    \
        pdiff_bot       2.19    \
        bands {low 0.51 dn 1.19 jn 1.53 mid 1.87 ms 2.21 jp 2.55 dp 2.89 high 3.57} \
        route_w         0.26    \
        tap_distance    27.6    \
        ntap_y          {2.60 3.43} \
        ptap_y          {0.65 1.30} \
        l_min {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_hvt 0.15} \
        w_min           0.42    \
        w_max_nmid      1.29    \
        w_max_pmid      1.61    \
        w_max_nouter    0.80    \
        w_max_pouter    1.12    \
        stripe_ext      0.145   \
        stripe_pitch    0.48    \
        stripe_pitch_nf1 0.44   \
        poly_endcap     0.13    \
        tracks_upper    {met2 {0.23 0.46} met3 {0.34 0.68} met4 {0.46 0.92} met5 {1.70 3.40}} \
    ]
    # bands: the model's rows, each on a y track.  Gate bars and their contacts
    # lie in low, mid or high; a strapped stack (gen/place.tcl) lays its gate
    # strap over mid and ms and joins its drains on jn and jp, one track pitch
    # (li.1 + li.3) from the strap, so every li1 of one row keeps li.3 from the
    # next.  dn and dp are the met1 rows over a strapped stack's nfet and pfet
    # diffusions, where a second inner net of one side joins when low or high
    # holds the first: the middle of the last licon.1 of contact the
    # narrowest device keeps clear of its joiner (jn - li.1/2 - li.3 -
    # licon.1/2, jp + li.1/2 + li.3 + licon.1/2), each on a y track.
    # tracks_upper: {offset pitch} of the routing grid above met1, in x and y,
    # as the ORFS sky130hd platform lays it (li1 and met1 follow the pin grid).
    # tap_distance: the tap rule, `tapcell -distance` with the tap as endcap
    # (60 sites): rows at a block's edge get a tap every 27.6 um, inner rows
    # every 55.2 um staggered against their neighbours', whose wells they
    # share, so any diffusion lies within 13.8 um of a tap in its own well,
    # inside LU.2/LU.3 (15 um); every row cell is narrower than 27.14 um.

    # Design rules the generator relies on (name beside value).
    variable rules [dict create \
        poly.1a  0.15   poly.2   0.21   poly.4   0.075  poly.8   0.13   \
        diff.2   0.27   licon.1  0.17   licon.8  0.05   licon.8a 0.08   \
        licon.14 0.19   li.1     0.17   li.3     0.17   li.5     0.08   \
        li.6     0.0561 mcon.1   0.17   mcon.2   0.19   m1.1     0.14   \
        m1.2     0.14   m1.4     0.03   m1.5     0.06   nwell.1  0.84   \
        nwell.5  0.18   diff.9   0.34   licon.7  0.12   nsd.2    0.38   LU.2     15.0   \
        licon.15 0.10   npc.2    0.27   licon.2  0.17   licon.5c 0.06   lvtn.9   0.74   \
        hvtp.2   0.38   hvtp.3   0.18   \
    ]

    # Kit layer names as Magic paints them, and GDS numbers for checks.
    variable layers [dict create \
        nwell  {magic nwell    gds {64 20}} \
        pwell  {magic pwell    gds {64 44}} \
        diff   {magic {}       gds {65 20}} \
        tap    {magic {}       gds {65 44}} \
        poly   {magic poly     gds {66 20}} \
        licon  {magic {}       gds {66 44}} \
        li1    {magic locali   gds {67 20}} \
        li1pin {magic {}       gds {67 16}} \
        li1lbl {magic {}       gds {67 5}}  \
        mcon   {magic viali    gds {67 44}} \
        met1   {magic metal1   gds {68 20}} \
        met1lbl {magic {}      gds {68 5}}  \
        stdc   {magic {}       gds {81 4}}  \
        bound  {magic {}       gds {235 4}} \
    ]
}

proc lasso::t {key} {
    variable template
    return [dict get $template $key]
}

proc lasso::rule {name} {
    variable rules
    return [dict get $rules $name]
}
