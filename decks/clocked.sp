* {{ID}}
delete all
save v({{CLOCK}}) v({{OUT}})
{{DRIVE}}
{{LOAD}}
tran 1p {{END}} 0 {{MAXSTEP}}
meas tran delay_first trig v({{CLOCK}}) val={{IN}} rise=1 td={{START}} targ v({{OUT}}) val={{OUT_FIRST}} {{FIRST}}=1 td={{START}}
meas tran slew_first trig v({{OUT}}) val={{SLEW_FIRST_FROM}} {{FIRST}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_FIRST_TO}} {{FIRST}}=1 td={{START}}
meas tran delay_second trig v({{CLOCK}}) val={{IN}} rise=1 td={{MIDDLE}} targ v({{OUT}}) val={{OUT_SECOND}} {{SECOND}}=1 td={{MIDDLE}}
meas tran slew_second trig v({{OUT}}) val={{SLEW_SECOND_FROM}} {{SECOND}}=1 td={{MIDDLE}} targ v({{OUT}}) val={{SLEW_SECOND_TO}} {{SECOND}}=1 td={{MIDDLE}}
meas tran level_start find v({{OUT}}) at={{START}}
meas tran level_middle find v({{OUT}}) at={{MIDDLE}}
meas tran level_stop find v({{OUT}}) at={{STOP}}
echo "@ {{ID}} delay_first $&delay_first"
echo "@ {{ID}} slew_first $&slew_first"
echo "@ {{ID}} delay_second $&delay_second"
echo "@ {{ID}} slew_second $&slew_second"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_middle $&level_middle"
echo "@ {{ID}} level_stop $&level_stop"
destroy all
