* ixo_ovdff_1 overlap-clocked D flip-flop

.subckt ixo_ovdff_1 CLK D Q VDD VSS

* clock buffer
XMP0 ckn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN0 ckn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP1 ck ckn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 ck ckn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* clk' generator: stacked inverter, then two inverters that sharpen the edge
XMP2 ckx ck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 ckx ck s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN3 s1 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP3 ckd ckx VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN4 ckd ckx VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP4 ckb ckd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN5 ckb ckd VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

* first stage: precharge of v1 and n1, clk' switch, D, footer
XMP5 v1 ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP13 n1 ck VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN6 v1 ckb n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN7 n1 D n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN8 n2 ck VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* V1 keeper, enabled after the overlap
XMP6 k1 x VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP7 v1 ckb k1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN9 v1 ckd k2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN10 k2 x VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* second stage
XMP8 x v1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN11 x v1 n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN12 n3 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* x keeper, enabled while the clock is low
XMP9 xb x VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN13 xb x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP10 k3 xb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP11 x ck k3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN14 x ckn k4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN15 k4 xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* static output driver
XMP12 Q xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN16 Q xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends
