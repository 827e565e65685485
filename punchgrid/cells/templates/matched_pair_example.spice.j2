.subckt matched_pair_example DA DB GA GB S B
X{{ pair }} DA DB GA GB S B {{ pair }}
X{{ ring }} B {{ ring }}
.ends matched_pair_example
