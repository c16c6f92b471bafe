# ---------------------------------------------------------------------------
# release.tcl : release the tap_q dummy after the floorplan
# ---------------------------------------------------------------------------
unset_dont_touch [get_cells {prescaler_dummy$_DFF_PN0_}]
