* Next stage: a kit transmission gate onto 0.5 pF, tracking while SMP is high
.subckt sampler VDD VSS IN SMP HELD
XMI SMPB SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP SMPB SMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fingers of 2 um: both devices are near threshold at mid-rail at ss, 0 C, 1.08 V
XMN IN SMP HELD VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMP IN SMPB HELD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XCH HELD VSS cap_cmim w=18.2u l=18.2u
.ends sampler
