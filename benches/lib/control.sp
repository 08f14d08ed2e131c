* Lerix controller in the analog bench: lerix_ctrl through d_cosim, with bridges
* Inputs are the bench nodes clk rst_n pd trig hirange lat4..lat0; outputs drive the channel's
* control nets with 1 ns edges at the corner's vddd. Bits are listed MSB first.

Actl_in [clk rst_n pd trig hirange lat4 lat3 lat2 lat1 lat0]
+ [d_clk d_rst_n d_pd d_trig d_hirange d_lat4 d_lat3 d_lat2 d_lat1 d_lat0] lerix_ctl_in
.model lerix_ctl_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=0.1n fall_delay=0.1n

Actl [d_clk d_rst_n d_pd d_trig d_hirange d_lat4 d_lat3 d_lat2 d_lat1 d_lat0]
+ [d_is d_sr d_cs d_rs d_soft d_ls d_lr d_clamp d_valid d_miss d_busy
+ d_wl31 d_wl30 d_wl29 d_wl28 d_wl27 d_wl26 d_wl25 d_wl24 d_wl23 d_wl22 d_wl21 d_wl20 d_wl19 d_wl18 d_wl17 d_wl16 d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0] lerix_ctl
.model lerix_ctl d_cosim simulation="$ROOT/build/cosim/lerix_ctrl_cosim.so"

Actl_out [d_is d_sr d_cs d_rs d_soft d_ls d_lr d_clamp d_valid d_miss d_busy
+ d_wl31 d_wl30 d_wl29 d_wl28 d_wl27 d_wl26 d_wl25 d_wl24 d_wl23 d_wl22 d_wl21 d_wl20 d_wl19 d_wl18 d_wl17 d_wl16 d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0]
+ [is sr cs rs soft ls lr clamp valid miss busy
+ wl31 wl30 wl29 wl28 wl27 wl26 wl25 wl24 wl23 wl22 wl21 wl20 wl19 wl18 wl17 wl16 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0] lerix_ctl_out
.model lerix_ctl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
