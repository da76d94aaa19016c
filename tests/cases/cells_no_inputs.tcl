define_cell inv_8   -inputs {} -outputs {Y}
