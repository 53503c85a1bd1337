* ixo_div2_1 TSPC divide-by-2

.subckt ixo_div2_1 CLK Q VDD VSS

* first stage: x follows !z, so the next state is the inverse of the stored one
XMP0 a z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP1 x CLK a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN0 x z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* second stage: y precharged while CLK is low, evaluates !x while CLK is high
XMP2 y CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN1 y x b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN2 b CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* third stage: z follows !y while CLK is high
XMP3 z y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN3 z CLK c VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN4 c y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* static output driver
XMP4 Q z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN5 Q z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends
