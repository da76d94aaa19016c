define_cell inv_8   -inputs {A} -outputs {Y} -function {Y "!A"}
define_cell mux2_1  -inputs {A0 A1 S}
