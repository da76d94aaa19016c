* {{ID}}
delete all
save v({{PIN}}) v({{OUT}}) i({{SOURCE}})
{{DRIVE}}
{{LOAD}}
tran 1p {{END}} 0 {{MAXSTEP}}
meas tran enable_delay trig v({{PIN}}) val={{IN_ENABLE}} {{ENABLE}}=1 td={{START}} targ v({{OUT}}) val={{OUT_LEVEL}} {{EDGE}}=1 td={{START}}
meas tran enable_slew trig v({{OUT}}) val={{SLEW_FROM}} {{EDGE}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_TO}} {{EDGE}}=1 td={{START}}
meas tran level_start find v({{OUT}}) at={{START}}
meas tran level_enabled find v({{OUT}}) at={{CLOSE}}
meas tran level_held find v({{OUT}}) at={{MIDDLE}}
meas tran current_driven find i({{SOURCE}}) at={{MIDDLE}}
let current_released = 0.1 * current_driven
meas tran disable_delay trig v({{PIN}}) val={{IN_DISABLE}} {{DISABLE}}=1 td={{MIDDLE}} targ i({{SOURCE}}) val=$&current_released {{LETGO}}=1 td={{MIDDLE}}
meas tran current_stop find i({{SOURCE}}) at={{STOP}}
echo "@ {{ID}} enable_delay $&enable_delay"
echo "@ {{ID}} enable_slew $&enable_slew"
echo "@ {{ID}} disable_delay $&disable_delay"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_enabled $&level_enabled"
echo "@ {{ID}} level_held $&level_held"
echo "@ {{ID}} current_driven $&current_driven"
echo "@ {{ID}} current_stop $&current_stop"
destroy all
