* Write driver for the bit lines of one column

* Junction areas follow the kit's own layout formula: 0.34 um of diffusion for an
* end strip, each strip's perimeter. Lengths are the minimum 0.13 um.

.subckt write_driver VDD VSS DIN BL BLB

* BLB = not DIN
* the 16-cell bit line is about 30 fF, 1 um moves it in well under 1 ns
XMBLBN BLB DIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for balanced edges
XMBLBP BLB DIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BL = not BLB
* same drive as the BLB side, so both bit lines move together
XMBLN BL BLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the NMOS width for balanced edges
XMBLP BL BLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends write_driver
