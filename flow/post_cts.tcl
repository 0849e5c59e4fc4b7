# umbrx_seq timing repair after the tree

# Budget the ports from the built tree
# The SDC is read again here because its port delays follow the clock arrival
# at the registers, which only exists after clock tree synthesis.
set ::clock_tree_built 1
source $::env(UMBRX_SDC_FILE)

# Repair setup and hold
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
