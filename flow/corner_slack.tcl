# worst slack of each corner, as finish metrics beside the flow's overall ones
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}

# RC corners
# The platform ships IHP's nominal extraction rules only. The kit's own OpenRCX
# rules give 2.6 times their capacitance, so we don't time on them, but we take
# their spread about their own nominal, measured on this block: resistance,
# coupling and ground capacitance times 1.016, 1.107 and 1.141 at maximum RC and
# 0.984, 0.882 and 0.862 at minimum. Slow cells are timed on maximum RC and fast
# cells on minimum. adjust_rc scales the extraction itself, not the last
# adjustment, so each set of factors applies as it stands.
dict for {rc factors} {max {1.016 1.107 1.141} min {0.984 0.882 0.862}} {
  lassign $factors res cc gndc
  adjust_rc -res_factor $res -cc_factor $cc -gndc_factor $gndc
  write_spef $::env(RESULTS_DIR)/6_final_rc_$rc.spef
}

read_spef -corner slow $::env(RESULTS_DIR)/6_final_rc_max.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final_rc_min.spef
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__rc_corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__rc_corner:$corner" [worst_slack -corner $corner -min]
}
utl::metric_float "timing__setup__ws__rc_corners" [worst_slack -max]
utl::metric_float "timing__hold__ws__rc_corners" [worst_slack -min]
