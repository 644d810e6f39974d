# =============================================================================
# global_route.tcl    hook before global routing (PRE_GLOBAL_ROUTE_TCL)
# =============================================================================
# Pin access takes one access point a pin in place of three, which cuts its
# time and each detailed-routing iteration's to about a third. Detailed
# routing reuses this pin access.
rename pin_access pin_access_stock
proc pin_access {args} { pin_access_stock -min_access_points 1 {*}$args }
