.subckt {{ name }} {{ ports | join(" ") }}
X{{ primitive }} {{ ports | join(" ") }} {{ primitive }}
X{{ ring }} B {{ ring }}
.ends {{ name }}
