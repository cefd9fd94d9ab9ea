* Inverter for the layout parser, with one continuation line

.subckt csa_slice A Y VDD VSS
XMP_INV Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN_INV Y A VSS VSS sg13_lv_nmos
+ w=0.5u l=130n ng=2
.ends csa_slice
