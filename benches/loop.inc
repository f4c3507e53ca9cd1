* Charge amplifier broken at the OTA's output for loop-gain injection.
* The OTA drives OUTA; Vprobe joins it to OUT, where Cf, the reset switch, the test mux and
* the next stage hang, so their loading stays in place.
.include ../cells/column_array.spice
.include ../cells/ota.spice
.include ../cells/feedback_array.spice
.include ../cells/reset_switch.spice
.include ../cells/boost_timing.spice
.include ../cells/test_mux.spice
.include sampler.inc

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 25
VCM vcms 0 {vcm}
RCM vcms vcm 25
IB vdd nb 10u

* rows idle: weights written low, plates on VSS
VLOW low 0 0
RLOW low lo 200
Xarray vdd 0 vref lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo col column_array

* unboosted = 1 holds the boost open, to show what it buys in reset
.if (unboosted == 1)
Xota vdd 0 col vcm outa nb 0 vdd ota
.else
Xota vdd 0 col vcm outa nb bst bstb ota
.endif
Xcf col out 0 feedback_array
Xrst vdd 0 rstin col out reset_switch
Xboost vdd 0 rstin testin bst bstb boost_timing
Xmux vdd 0 testin out pad test_mux
CPAD pad 0 5p

* next stage tracking
VSMP smps 0 {vdd}
RSMP smps smp 200
Xnext vdd 0 out smp held sampler

VRST rsts 0 {rst_level}
RRST rsts rstin 200
VTEST tests 0 {test_level}
RTEST tests testin 200

* wires that join the leaves, from the drawn charge_amp's extraction less its leaves' own
XJCOL col 0 cparasitic c=2.4f
XJOUT out 0 cparasitic c=6.5f
XJBST bst 0 cparasitic c=1.8f
XJBSTB bstb 0 cparasitic c=2.2f
XJBOOST bst bstb cparasitic c=4.7f
XJRST rstin 0 cparasitic c=17.5f

* wires that join the column's blocks, from the drawn column's extraction less its blocks' own
XWCOL col 0 cparasitic c=0.1f
XWOUT out 0 cparasitic c=0.2f

Vprobe out outa dc 0 ac 1
Iprobe 0 out dc 0 ac 0
