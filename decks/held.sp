* {{ID}}
delete all
save v({{OUT}}) i(vvpwr) i(vvpb)
{{DRIVE}}
option gmin={{GMIN}} abstol={{ABSTOL}} method=gear
tran 1p {{STOP}} 0 {{MAXSTEP}}
meas tran level find v({{OUT}}) at={{END}}
meas tran current find i(vvpwr) at={{END}}
meas tran body find i(vvpb) at={{END}}
let supply_power = -{{VDD}} * (current + body)
echo "@ {{ID}} level $&level"
echo "@ {{ID}} leakage $&supply_power"
option gmin={{GMIN_DEFAULT}} abstol={{ABSTOL_DEFAULT}} method=trap
destroy all
