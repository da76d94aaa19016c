* {{ID}}
* Each input edge runs in a transient of its own, from the operating point at the
* input's level before it, so that the second edge does not depend on how far the
* first has settled (hd xor2_1's second delay still moved by 0.15 ps a doubling of the
* quiet time after 1.5 ns). An edge whose output is not settled at its rail by the
* window's end runs again over four windows, so that only a slow point pays for it
* (hd mux2_1 at ss_n40C_1v28, A0 falling at a 10 ps edge into 0.5 fF, was at 1.21 V of
* 1.28 V after its 1.1 ns window). The first edge's results are echoed before its plot
* goes.
delete all
save v({{PIN}}) v({{OUT}})
{{DRIVE_FIRST}}
{{LOAD}}
tran 1p {{END_FIRST}} 0 {{MAXSTEP}}
meas tran level_middle find v({{OUT}}) at={{MIDDLE}}
if abs(level_middle - {{RAIL_FIRST}}) > {{SETTLED}}
  destroy all
  tran 1p {{LONG_END}} 0 {{MAXSTEP}}
  meas tran level_middle find v({{OUT}}) at={{LONG_MIDDLE}}
end
meas tran delay_first trig v({{PIN}}) val={{IN_RISE}} rise=1 td={{START}} targ v({{OUT}}) val={{OUT_FIRST}} {{FIRST}}=1 td={{START}}
meas tran slew_first trig v({{OUT}}) val={{SLEW_FIRST_FROM}} {{FIRST}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_FIRST_TO}} {{FIRST}}=1 td={{START}}
meas tran level_start find v({{OUT}}) at={{START}}
echo "@ {{ID}} delay_first $&delay_first"
echo "@ {{ID}} slew_first $&slew_first"
echo "@ {{ID}} level_start $&level_start"
echo "@ {{ID}} level_middle $&level_middle"
destroy all
{{DRIVE_SECOND}}
tran 1p {{END_SECOND}} 0 {{MAXSTEP}}
meas tran level_stop find v({{OUT}}) at={{MIDDLE}}
if abs(level_stop - {{RAIL_SECOND}}) > {{SETTLED}}
  destroy all
  tran 1p {{LONG_END}} 0 {{MAXSTEP}}
  meas tran level_stop find v({{OUT}}) at={{LONG_MIDDLE}}
end
meas tran delay_second trig v({{PIN}}) val={{IN_FALL}} fall=1 td={{START}} targ v({{OUT}}) val={{OUT_SECOND}} {{SECOND}}=1 td={{START}}
meas tran slew_second trig v({{OUT}}) val={{SLEW_SECOND_FROM}} {{SECOND}}=1 td={{START}} targ v({{OUT}}) val={{SLEW_SECOND_TO}} {{SECOND}}=1 td={{START}}
echo "@ {{ID}} delay_second $&delay_second"
echo "@ {{ID}} slew_second $&slew_second"
echo "@ {{ID}} level_stop $&level_stop"
destroy all
