.subckt rnet16_hres_half VDD VSS N ML MR IREFR HOFF
Xouter ML A1 MR B1 VG C1 VG VG VG VSS {{ parts.outer }}
Xinner N A1 N B1 X C1 VG VG VG VSS {{ parts.inner }}
Xpair P1 P2 N X T VSS {{ parts.pair }}
Xtail T IREFR VSS VSS {{ parts.tail }}
Xload1 P1 VG VDD VDD {{ parts.load }}
Xload2 P2 Q VDD VDD {{ parts.load }}
Xmirror Q X VSS VSS {{ parts.mirror }}
Xoff VG HOFF VSS VSS {{ parts.off }}
Xground VSS {{ parts.ground }}
Xsupply VDD {{ parts.supply }}
.ends rnet16_hres_half
