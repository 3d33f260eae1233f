# Decap cells go in before detailed routing, so the router keeps clear of their
# Metal1. They lift the Activ and Metal1 densities towards the kit's global
# minimum of 35%. filler_placement must close every gap, so the plain fill cells
# come along and are taken out again at once, which leaves room for the antenna
# diodes that repair adds after routing. The flow's own fill step puts them back.
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match "sg13g2_fill_*" [[$inst getMaster] getName]]} {
    odb::dbInst_destroy $inst
  }
}
check_placement
global_connect
