define_cell inv_8   -inputs {A} -outputs {Y} -function {Y "!A"}
define_cell dfrtp_1 -inputs {CLK D RESET_B} -outputs {Q} -clock CLK \
    -ff {IQ IQ_N -clocked_on CLK -next_state D
