* {{ID}}
delete all
save i(v{{PIN}}) v({{OUT}})
{{DRIVE}}
{{LOAD}}
tran 1p {{END}} 0 {{MAXSTEP}}
meas tran charge_rise integ i(v{{PIN}}) from={{START}} to={{MIDDLE}}
meas tran charge_fall integ i(v{{PIN}}) from={{MIDDLE}} to={{STOP}}
meas tran level_start find v({{OUT}}) at={{START}}
meas tran level_middle find v({{OUT}}) at={{MIDDLE}}
meas tran level_stop find v({{OUT}}) at={{STOP}}
echo "@ {{ID}} charge_rise $&charge_rise"
echo "@ {{ID}} charge_fall $&charge_fall"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_middle $&level_middle"
echo "@ {{ID}} level_stop $&level_stop"
destroy all
