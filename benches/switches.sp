Reset switch on-resistance and the boost's opening delay
.include ../cells/reset_switch.spice
.include ../cells/boost_timing.spice
.param vdd=1.2 vref=0.6 vcm=0.85

VDD vdd 0 {vdd}
RHALF1 vdd half 1meg
RHALF2 half 0 1meg
VRST rsts 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RRST rsts rst 200
VTEST tests 0 0
RTEST tests test 200

* reset switch between two copies of the reset level, 1 mV apart while it is closed
VCOL col 0 {vcm}
VOUT outs 0 {vcm + 1m}
Xrst vdd 0 rst col outs reset_switch

* boost control loaded by the boost gate's two devices
Xboost vdd 0 rst test bst bstb boost_timing
XLN bst_load bst 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLP bst_load bstb 0 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.control
set num_threads=1
save v(half) v(bst) v(xrst.rstb) i(vcol)
tran 20p 40n
meas tran switch_current find i(vcol) at=15n
let reset_ron_ohm = 1m/abs(switch_current)
meas tran switch_opens when v(xrst.rstb)=v(half) rise=1
meas tran boost_opens when v(bst)=v(half) fall=1
let boost_delay_ns = 1e9*(boost_opens - switch_opens)
print reset_ron_ohm boost_delay_ns
.endc
.end
