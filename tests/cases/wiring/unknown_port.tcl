# ============================================================================
# unknown_port.tcl  A pin on a port that case_inv does not have
# ============================================================================

net a        class ring    m2   0.000 m3   4.000 m4   2.000
pin a        Xfirst     case_inv             a
pin a        Xfirst     case_inv             b
