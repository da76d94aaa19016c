define_cell inv_8   -inputs {A} -outputs {Y}
define_corner tt_025C_1v80
