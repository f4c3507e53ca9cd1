* Weight cell: 6T latch, NAND2(Q, X) and the VREF/VSS plate driver on Cu

* Junction areas follow the drawn strips: 0.34 um of diffusion for an end strip,
* 0.38 um for a strip between two gates, each strip's perimeter. A strip that two
* devices share is split evenly between them. The generator widens the pull-ups'
* outer strips to 0.3 um for their contacts. Every device has the minimum length
* of 0.13 um, for speed and area.

.subckt weight_cell VDD VSS VREF BL BLB WL X COL

* access devices
* twice the pull-up width so that a write always overpowers the latch
XMACCESS q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.68u
* same as its pair
XMACCESSB qb WL BLB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.057p ps=1.28u pd=0.68u

* latch
* The cell is never read through BL, so the pull-downs need no read margin.
* small, holds q against coupling from the NAND input
XMPULLDOWN q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.057p ps=0.68u pd=0.68u
* same as its pair
XMPULLDOWNB qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ad=0.057p ps=0.68u pd=0.68u
* minimum width, the weakest device of the write path
XMPULLUP q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
* same as its pair
XMPULLUPB qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0555p ad=0.1005p ps=0.74u pd=1.34u

* NAND2(q, X)
* X switches late, so its device sits next to the output.
* 1 um in the stack keeps the plate PMOS turn-on short against the 2 ns budget
XMNANDX select_b X stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
* same as the X device of the stack
XMNANDQ stack q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
* turn-off side of the plate drive, which has no timing budget
XMNANDPX select_b X VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.88u
* same as its pair
XMNANDPQ select_b q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.88u

* plate driver
* The PMOS sees only 0.6 V of gate drive, so it sits close to threshold at the
* slow cold corner. Its well is tied to VREF, the source, because a well on VDD
* would add 0.5 to 0.7 V of back bias and cut its conductance about 2.6 times.
* The plate never rises above VREF in steady state, so the drain junction stays
* off. The drain is the shared diffusion to keep the plate capacitance low.
* 4 fingers of 3 um, plate within 0.003 LSB of VREF 2 ns after X at ss, 0 C
XMPLATEP plate select_b VREF VREF sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* the full VDD of gate drive, small to keep the plate capacitance low
XMPLATEN plate select_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* unit capacitor, top plate on COL
XCU COL plate cap_cmim w=5u l=5u

.ends weight_cell
