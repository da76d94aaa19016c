* {{ID}}
delete all
save v({{PIN}}) v({{OUT}})
{{DRIVE}}
{{LOAD}}
tran 1p {{END}} 0 {{MAXSTEP}}
meas tran delay_first trig v({{PIN}}) val={{IN}} {{EDGE}}=1 td={{START}} targ v({{OUT}}) val={{OUT_LEVEL}} {{OUT_EDGE}}=1 td={{START}}
meas tran slew_first trig v({{OUT}}) val={{SLEW_FROM}} {{OUT_EDGE}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_TO}} {{OUT_EDGE}}=1 td={{START}}
meas tran level_start find v({{OUT}}) at={{START}}
meas tran level_stop find v({{OUT}}) at={{STOP}}
echo "@ {{ID}} delay_first $&delay_first"
echo "@ {{ID}} slew_first $&slew_first"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_stop $&level_stop"
destroy all
