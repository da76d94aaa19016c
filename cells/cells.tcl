# Pin roles of the first release. Supplies VPWR VGND VPB VNB are common to every cell.
# Combinational functions come from the simulated truth table; a -function given here
# must agree with it.

define_cell inv_8   -inputs {A}          -outputs {Y} -function {Y "!A"}
define_cell a21oi_2 -inputs {A1 A2 B1}   -outputs {Y}
define_cell xor2_1  -inputs {A B}        -outputs {X} -function {X "(A&!B) | (!A&B)"}
define_cell mux2_1  -inputs {A0 A1 S}    -outputs {X}
define_cell ebufn_2 -inputs {A TE_B}     -outputs {Z} -three_state {Z TE_B}
define_cell dfrtp_1 -inputs {CLK D RESET_B} -outputs {Q} -clock CLK \
    -clear {RESET_B low} -ff {IQ IQ_N -clocked_on CLK -next_state D -clear !RESET_B}
