# =============================================================================
# global_route.tcl    hook before global routing (PRE_GLOBAL_ROUTE_TCL)
# =============================================================================
# Pin access with one access point a pin at least, in place of three: pin
# access and each detailed-routing iteration take about a third of the time,
# and the slack at slow on this logic is -0.32 ns against -0.34 with three
# (design notes, logic flow 12, 13 and 15). Detailed routing reuses this pin
# access.
rename pin_access pin_access_stock
proc pin_access {args} { pin_access_stock -min_access_points 1 {*}$args }
