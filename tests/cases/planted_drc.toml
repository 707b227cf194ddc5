# Planted layouts of the latchup and widespace tests, for the kit's DRC deck:
#   signoff run tests/cases/planted_drc.toml --only drc
# tests/test_planted_drc.py writes them to build/planted first.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [
    "wide_m1e_fail",
    "wide_m1e_pass",
    "wide_m2e_fail",
    "wide_m2e_pass",
    "wide_m3f_fail",
    "wide_m3f_pass",
    "wide_tm2_fail",
    "wide_tm2_pass",
    "wide_m1e_both",
    "wide_m2e_both",
    "wide_m3f_both",
    "wide_tm2_both",
    "wide_m2e_notch",
    "lub_past",
    "lub_inside",
    "lub_lshape",
    "lub_skew",
]
layout = "build/planted/{cell}.gds"
parasitics = "rc"
