# The tree's buffers and nets are named after the clock net in[0], and the SPEF reader finds no
# name with bare brackets, so the final timing would leave the tree unannotated. They are renamed,
# and the port nets keep their bus names.
set block [ord::get_db_block]
set tree_objects [$block getInsts]
foreach net [$block getNets] {
  if {![llength [$net getBTerms]]} {
    lappend tree_objects $net
  }
}
foreach object $tree_objects {
  set name [$object getName]
  if {[regexp {(^|[^\\])[][]} $name]} {
    $object rename [string map {[ _ ] _} $name]
  }
}

set ::clock_tree_built 1
source $::env(PHASEGEN_SDC)

# a load set in this session is timed wrongly until the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
