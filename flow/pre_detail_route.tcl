# fill before detailed routing
# Fill placed after routing is never seen by the router's own checks, so it goes in here.
filler_placement $::env(FILL_CELLS)
check_placement -verbose
