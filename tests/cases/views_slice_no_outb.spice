* csa_slice with OUTB left off its port list
.subckt csa_slice BL VBL VPREF VCLAMP EN PRE SAE OUT VDD VSS
XMN_EN_INV enb EN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends csa_slice
