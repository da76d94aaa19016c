define_cell inv_8   -inputs {A} -outputs {Y} -function {Y "!A"}
define_cell xor2_1  -inputs {A B} -outputs {X}
define_cell inv_8   -inputs {A} -outputs {Y}
