# Metal fill in the margin between core and die
# The stock fill covers the core only. The 20 um margin that the power ring needs
# then thins every layer's global density by about a sixth, so each of its four
# strips gets the same fill.
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set scale [expr {1.0 / [$block getDbUnitsPerMicron]}]
set strips [list \
  [list [$die xMin] [$die yMin] [$die xMax] [$core yMin]] \
  [list [$die xMin] [$core yMax] [$die xMax] [$die yMax]] \
  [list [$die xMin] [$core yMin] [$core xMin] [$core yMax]] \
  [list [$core xMax] [$core yMin] [$die xMax] [$core yMax]]]
foreach strip $strips {
  density_fill -rules $::env(FILL_CONFIG) -area [lmap value $strip {expr {$value * $scale}}]
}

# the stage wrote its database before this hook
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
