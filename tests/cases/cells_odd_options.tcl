define_cell inv_8   -inputs {A} -outputs {Y} -function {Y "!A"}
define_cell a21oi_2 -inputs {A1 A2 B1} -outputs
