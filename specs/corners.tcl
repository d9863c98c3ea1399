# ============================================================================
# corners.tcl  Characterisation corners of the ring DCO
# ============================================================================

# ----------------------------------------------------------------------------
# Locked corners
# ----------------------------------------------------------------------------
# These are the [[corner]] tables of signoff/dco.limits.toml and keep their
# names there.

corner tt            process tt  vdd 1.20  temp 27   locked yes
corner ss_hot        process ss  vdd 1.08  temp 125  locked yes
corner ss_cold       process ss  vdd 1.08  temp -40  locked yes
corner ff_cold       process ff  vdd 1.32  temp -40  locked yes

# ----------------------------------------------------------------------------
# Other crossings
# ----------------------------------------------------------------------------

corner tt_low_cold   process tt  vdd 1.08  temp -40  locked no
corner tt_low_hot    process tt  vdd 1.08  temp 125  locked no
corner tt_high_cold  process tt  vdd 1.32  temp -40  locked no
corner tt_high_hot   process tt  vdd 1.32  temp 125  locked no
corner ss_high_cold  process ss  vdd 1.32  temp -40  locked no
corner ss_high_hot   process ss  vdd 1.32  temp 125  locked no
corner ff_low_cold   process ff  vdd 1.08  temp -40  locked no
corner ff_low_hot    process ff  vdd 1.08  temp 125  locked no
corner ff_high_hot   process ff  vdd 1.32  temp 125  locked no
