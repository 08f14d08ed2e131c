# Worst slack and power of each corner, as metrics of the finish stage

# The stock report gives one slack over both corners and keeps the power of the last corner
# only, so each corner gets its own metric names here.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  if { $scene == "NULL" } {
    error "corner $corner is not loaded"
  }
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -corner $corner -min]
  lassign [sta::design_power $scene] internal switching leakage total
  utl::metric_float "power__total__corner:$corner" $total
}
