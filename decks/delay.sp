* {{ID}}
* Each input edge runs in a transient of its own, from the operating point at the
* input's level before it, so that the second edge does not depend on how far the
* first has settled (hd xor2_1's second delay still moved by 0.15 ps a doubling of the
* quiet time after 1.5 ns). The first edge's results are echoed before its plot goes.
delete all
save v({{PIN}}) v({{OUT}})
{{DRIVE_FIRST}}
{{LOAD}}
tran 1p {{END_FIRST}} 0 {{MAXSTEP}}
meas tran delay_first trig v({{PIN}}) val={{IN_RISE}} rise=1 td={{START}} targ v({{OUT}}) val={{OUT_FIRST}} {{FIRST}}=1 td={{START}}
meas tran slew_first trig v({{OUT}}) val={{SLEW_FIRST_FROM}} {{FIRST}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_FIRST_TO}} {{FIRST}}=1 td={{START}}
meas tran level_start find v({{OUT}}) at={{START}}
meas tran level_middle find v({{OUT}}) at={{MIDDLE}}
echo "@ {{ID}} delay_first $&delay_first"
echo "@ {{ID}} slew_first $&slew_first"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_middle $&level_middle"
destroy all
{{DRIVE_SECOND}}
tran 1p {{END_SECOND}} 0 {{MAXSTEP}}
meas tran delay_second trig v({{PIN}}) val={{IN_FALL}} fall=1 td={{START}} targ v({{OUT}}) val={{OUT_SECOND}} {{SECOND}}=1 td={{START}}
meas tran slew_second trig v({{OUT}}) val={{SLEW_SECOND_FROM}} {{SECOND}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_SECOND_TO}} {{SECOND}}=1 td={{START}}
meas tran level_stop find v({{OUT}}) at={{MIDDLE}}
echo "@ {{ID}} delay_second $&delay_second"
echo "@ {{ID}} slew_second $&slew_second"
echo "@ {{ID}} level_stop $&level_stop"
destroy all
