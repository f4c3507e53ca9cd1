* SUSURRO-COLUMN top level
.include column_array.spice
.include charge_amp.spice
.include test_mux.spice

.subckt column VDD VSS VREF VCM IBIAS DIN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ RST TEST OUT PAD

Xarray VDD VSS VREF DIN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 COL column_array

Xamp VDD VSS VCM IBIAS RST TEST COL OUT charge_amp
Xmux VDD VSS TEST OUT PAD test_mux

.ends column
