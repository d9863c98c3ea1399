# ============================================================================
# limits.tcl  Step limit of the fine benches per corner
# ============================================================================
# Written by make accuracy (benches/study/accuracy.tcl) from short decks on
# the extracted block; do not edit. fine_mc takes the limit of fine at tt.

limit fine.tt 10e-12
limit fine.ss_hot 10e-12
limit fine.ss_cold 10e-12
limit fine.ff_cold 5e-12
limit fine_tap_1.tt 10e-12
limit fine_tap_1.ss_hot 10e-12
limit fine_tap_1.ss_cold 10e-12
limit fine_tap_1.ff_cold 5e-12
