.subckt guard_ring_example DA DB GA GB S B
X{{ pair }} DA DB GA GB S B {{ pair }}
X{{ ring }} B {{ ring }}
.ends guard_ring_example
