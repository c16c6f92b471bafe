# ---------------------------------------------------------------------------
# preserve.tcl : keep the tap_q dummy through the floorplan
# ---------------------------------------------------------------------------
# The floorplan removes logic without fanout, and the dummy has none. Its
# hold is released after the floorplan, because the resizer cannot buffer
# the reset net at a pin that it may not touch.
set_dont_touch [get_cells {prescaler_dummy$_DFF_PN0_}]
