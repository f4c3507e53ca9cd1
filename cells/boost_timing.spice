* Boost control: closed while TEST or RST is high, opened 2 to 5 ns after RST falls
.subckt boost_timing VDD VSS RST TEST BST BSTB

* RST inverted, then an RC of about 3 ns
XMAN RB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAP RB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* rppd and a MIM cap: rhigh's 25 % sheet corner and -2300 ppm/K stretched the delay to 7 ns
* at slow_cold, and rppd moves only 10 %
XR0 RB RC VSS rppd w=0.5u l=40u
XC0 RC VSS cap_cmim w=10u l=10u
* Antenna gate: RC's only other gates are MBN and MBP, under the cap's TopMetal1 plate. A
* kit diode stalled the transients, so this gate adds the area; about 4 fF beside C0's 150 fF.
XMANT VSS RC VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RSTD falls when RC crosses the threshold
XMBN RSTD RC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBP RSTD RC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BSTB = NOR(TEST, RST, RSTD); RST itself closes the boost at once
XMN1 BSTB TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 BSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 BSTB RSTD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 P1 TEST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 P2 RST P1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 BSTB RSTD P2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BST drives the boost gate's NMOS
XMON BST BSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP BST BSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends boost_timing
