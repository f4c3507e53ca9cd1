* Bias diode for the OTA's tail and sink
.subckt bias VSS NB

* hv NMOS diode, 10 uA at 1 uA/sq and L = 4 um like the tail (6x) and the sink (20x)
XM0 NB NB VSS VSS sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* NB decoupling: M7's gate-drain overlap couples each 16-count edge onto NB
XC0 NB VSS cap_cmim w=15u l=15u
XW0 NB VSS cparasitic c=20f
.ends bias
