* Reset switch across Cf, with its driver
.subckt reset_switch VDD VSS RST COL OUT

* driver: RSTB low closes the switch
XMDN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS switch: an NMOS would have at most 0.47 V of drive at 0.85 V.
* 3 um gives 1.6 kOhm at slow_cold against the 2 kOhm budget; its channel charge is about 2 fC.
XMSW COL RSTB OUT VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends reset_switch
