# worst slack of each corner, as finish metrics beside the flow's overall ones
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}
