# ============================================================================
# wires.tcl  Two placed cells on three routed nets
# ============================================================================

block width_um 12.000 height_um 4.480
net a        class ring    m2   0.000 m3   4.000 m4   2.000
net y        class ring    m2   0.000 m3   3.000 m4   1.000
net en       class control m2   0.900 m3   5.000 m4   0.000

pin a        Xfirst     case_inv             a
pin y        Xfirst     case_inv             y
pin vdd      Xfirst     case_inv             vdd
pin vss      Xfirst     case_inv             vss
pin y        Xsecond    case_tinv            a
pin en       Xsecond    case_tinv            en
pin out      Xsecond    case_tinv            y
pin vdd      Xsecond    case_tinv            vdd
pin vss      Xsecond    case_tinv            vss
