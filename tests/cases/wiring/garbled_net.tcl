# ============================================================================
# garbled_net.tcl  A net whose metal 3 length is garbled
# ============================================================================

net a        class ring    m2   0.000 m3   4.0x0 m4   2.000
pin a        Xfirst     case_inv             a
