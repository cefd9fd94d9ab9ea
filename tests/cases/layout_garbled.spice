.subckt csa_slice A Y VDD VSS
XMP_INV Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN_INV Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13 um ng=1
.ends csa_slice
