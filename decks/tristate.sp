* {{ID}}
delete all
save v({{PIN}}) v({{OUT}})
{{DRIVE}}
{{LOAD}}
tran 1p {{END}} 0 {{MAXSTEP}}
meas tran enable_delay trig v({{PIN}}) val={{IN_ENABLE}} {{ENABLE}}=1 td={{START}} targ v({{OUT}}) val={{OUT_LEVEL}} {{EDGE}}=1 td={{START}}
meas tran enable_slew trig v({{OUT}}) val={{SLEW_FROM}} {{EDGE}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_TO}} {{EDGE}}=1 td={{START}}
meas tran level_start find v({{OUT}}) at={{START}}
meas tran level_enabled find v({{OUT}}) at={{CLOSE}}
meas tran level_pulled find v({{OUT}}) at={{MIDDLE}}
let disable_level = level_pulled {{MOVE}}
meas tran disable_delay trig v({{PIN}}) val={{IN_DISABLE}} {{DISABLE}}=1 td={{MIDDLE}} targ v({{OUT}}) val=$&disable_level {{AWAY}}=1 td={{MIDDLE}}
meas tran disable_slew trig v({{OUT}}) val={{AWAY_FROM}} {{AWAY}}=1 td={{MIDDLE}} targ v({{OUT}}) val={{AWAY_TO}} {{AWAY}}=1 td={{MIDDLE}}
echo "@ {{ID}} enable_delay $&enable_delay"
echo "@ {{ID}} enable_slew $&enable_slew"
echo "@ {{ID}} disable_delay $&disable_delay"
echo "@ {{ID}} disable_slew $&disable_slew"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_enabled $&level_enabled"
echo "@ {{ID}} level_pulled $&level_pulled"
destroy all
