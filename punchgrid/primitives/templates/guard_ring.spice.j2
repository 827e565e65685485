.subckt {{ name }} B
.ends {{ name }}
