# REPAIR AGAINST THE BUILT TREE
set ::clock_tree_built 1
source $::env(BIRCH_SIEVE_SDC)

# The SDC sets port loads again, which the estimate only picks up once it is redone.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
