* Charge amplifier: OTA, feedback array, reset switch and boost timing
.include ota.spice
.include feedback_array.spice
.include reset_switch.spice
.include boost_timing.spice

.subckt charge_amp VDD VSS VCM IBIAS RST TEST COL OUT
Xota VDD VSS COL VCM OUT IBIAS BST BSTB ota
Xcf COL OUT VSS feedback_array
Xrst VDD VSS RST COL OUT reset_switch
Xboost VDD VSS RST TEST BST BSTB boost_timing
.ends charge_amp
