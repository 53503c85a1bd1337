* ixo_ovdffmux2_1 overlap-clocked D flip-flop with an embedded 2:1 mux (Q takes D1 when S is 1)

.subckt ixo_ovdffmux2_1 CLK D0 D1 S Q VDD VSS

* select inverter
XMP0 sn S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN0 sn S VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1

* clock buffer
XMP1 ckn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN1 ckn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP2 ck ckn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 ck ckn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* clk' generator: an inverter whose pull-down is a 3-high stack, one device deeper than in ixo_ovdff_1 as the
* pull-down network is, then two inverters that sharpen the edge
XMP3 ckx ck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN3 ckx ck s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN4 s1 ck s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN5 s2 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP4 ckd ckx VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN6 ckd ckx VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP5 ckb ckd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN7 ckb ckd VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

* first stage: precharge, clk' switch, (D1 over S) in parallel with (D0 over sn), footer
XMP6 v1 ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN8 v1 ckb n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN9 n1 D1 m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN10 m1 S n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN11 n1 D0 m0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN12 m0 sn n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN13 n2 ck VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* V1 keeper, enabled after the overlap
XMP7 k1 x VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP8 v1 ckb k1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN14 v1 ckd k2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN15 k2 x VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* second stage
XMP9 x v1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN16 x v1 n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN17 n3 ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* x keeper, enabled while the clock is low
XMP10 xb x VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN18 xb x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP11 k3 xb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMP12 x ck k3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN19 x ckn k4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN20 k4 xb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* static output driver
XMP13 Q xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN21 Q xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends
