# repair after the clock tree

set ::clock_tree_built 1
read_sdc $::env(HAGLANE_SDC)

# Repair setup on the worst path only. The word-clock paths miss by more than a nanosecond at the
# slow corner, which no repair recovers, and repairing every endpoint took minutes for a few ps.
repair_timing_helper -setup -repair_tns 0

# A hold miss fails at any clock rate, so hold is repaired even on paths that miss setup.
repair_timing_helper -hold -allow_setup_violations

detailed_placement
check_placement -verbose
