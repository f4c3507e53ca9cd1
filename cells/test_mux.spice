* Test mux from OUT to PAD, closed while TEST is high

* Junction areas follow the kit's own layout formula: 0.34 um of diffusion for an
* end strip, 0.38 um for a strip shared by two fingers, each strip's perimeter.
* Lengths are the minimum 0.13 um, which gives the lowest R_on per unit of
* junction capacitance.

.subckt test_mux VDD VSS TEST OUT PAD

* local inverter
* minimum logic devices, TEST is static
XMINVN TEST_B TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the NMOS width for a balanced trip point
XMINVP TEST_B TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* series resistor
* At 1.08 V and 0 C both gate devices are near threshold at mid-rail, so a
* transmission gate alone spans more than 10x in R_on. The poly resistor carries
* most of R_on and the gate below adds 0.06 to 1.1 kOhm across corners and signal.
* 4.5 squares of rppd plus contacts, about 1.2 kOhm typical, 1 um wide against width error
XRSER OUT MID VSS rppd w=1u l=4.5u

* transmission gate
* The gate's PMOS sits in its own well. In test mode the well follows MID, the OUT side of
* the gate, so the PMOS has no body effect and still conducts at mid-rail; MID sits behind
* the resistor, so the well capacitance does not load OUT. In compute mode the well goes to
* VDD: on MID it was forward-biased by up to 0.66 V from an idle pad at 0.85 V while OUT
* (and MID) fell to 0.25 V.
* 2 fingers of 6 um at minimum L, R_on under 1.1 kOhm at 0.55 V, 1.08 V, 0 C
XMGATEN PAD TEST MID VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* 4 fingers of 6 um, twice the NMOS width for the upper half of the signal range
* L = 0.18 um: at minimum length its subthreshold current from a pad at VDD was 2 nA at
* fast_cold with the mux open
XMGATEP PAD TEST_B MID WELL sg13_lv_pmos w=24u l=0.18u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* well switch
* a small gate to MID while TEST is high, a pull-up to VDD while it is low; the well carries
* no signal current, so minimum devices do
* The pull-up sits in the VDD well, because in the switched well its source would
* forward-bias whenever the well follows MID.
XMWELLN MID TEST WELL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWELLP MID TEST_B WELL WELL sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMWELLUP VDD TEST WELL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The switched well's junction to the substrate is left out, because LVS has no drawn device to
* match it with and Magic extracts neither the junction nor its capacitance. It stays reverse
* biased in both modes, and its current returns through MID or VDD, never through PAD. With a
* dantenna in its place and the earlier wire estimates, the slow_hot TEST edge figures moved by
* under 0.1 ns and 2 mV.

.ends test_mux
