.subckt ratio_mirror_example D0 D1 D2 S B
X{{ mirror }} D0 D1 D2 S B {{ mirror }}
X{{ ring }} B {{ ring }}
.ends ratio_mirror_example
