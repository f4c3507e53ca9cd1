* Column array: write driver and 16 weight cells on COL

.subckt column_array VDD VSS VREF DIN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ COL

XDRIVER VDD VSS DIN BL BLB write_driver

* rows, row 0 next to the driver
x0 VDD VSS VREF BL BLB WL0 X0 COL weight_cell
x1 VDD VSS VREF BL BLB WL1 X1 COL weight_cell
x2 VDD VSS VREF BL BLB WL2 X2 COL weight_cell
x3 VDD VSS VREF BL BLB WL3 X3 COL weight_cell
x4 VDD VSS VREF BL BLB WL4 X4 COL weight_cell
x5 VDD VSS VREF BL BLB WL5 X5 COL weight_cell
x6 VDD VSS VREF BL BLB WL6 X6 COL weight_cell
x7 VDD VSS VREF BL BLB WL7 X7 COL weight_cell
x8 VDD VSS VREF BL BLB WL8 X8 COL weight_cell
x9 VDD VSS VREF BL BLB WL9 X9 COL weight_cell
x10 VDD VSS VREF BL BLB WL10 X10 COL weight_cell
x11 VDD VSS VREF BL BLB WL11 X11 COL weight_cell
x12 VDD VSS VREF BL BLB WL12 X12 COL weight_cell
x13 VDD VSS VREF BL BLB WL13 X13 COL weight_cell
x14 VDD VSS VREF BL BLB WL14 X14 COL weight_cell
x15 VDD VSS VREF BL BLB WL15 X15 COL weight_cell

* wire loads, one segment per row
* COL runs over the unit capacitors at about 3.5 fF per row, 56 fF in all.
* The bit lines are narrow Metal2 at about 1.5 fF per row.
XCOL0 COL VSS cparasitic c=3.5f
XCOL1 COL VSS cparasitic c=3.5f
XCOL2 COL VSS cparasitic c=3.5f
XCOL3 COL VSS cparasitic c=3.5f
XCOL4 COL VSS cparasitic c=3.5f
XCOL5 COL VSS cparasitic c=3.5f
XCOL6 COL VSS cparasitic c=3.5f
XCOL7 COL VSS cparasitic c=3.5f
XCOL8 COL VSS cparasitic c=3.5f
XCOL9 COL VSS cparasitic c=3.5f
XCOL10 COL VSS cparasitic c=3.5f
XCOL11 COL VSS cparasitic c=3.5f
XCOL12 COL VSS cparasitic c=3.5f
XCOL13 COL VSS cparasitic c=3.5f
XCOL14 COL VSS cparasitic c=3.5f
XCOL15 COL VSS cparasitic c=3.5f

XBL0 BL VSS cparasitic c=1.5f
XBL1 BL VSS cparasitic c=1.5f
XBL2 BL VSS cparasitic c=1.5f
XBL3 BL VSS cparasitic c=1.5f
XBL4 BL VSS cparasitic c=1.5f
XBL5 BL VSS cparasitic c=1.5f
XBL6 BL VSS cparasitic c=1.5f
XBL7 BL VSS cparasitic c=1.5f
XBL8 BL VSS cparasitic c=1.5f
XBL9 BL VSS cparasitic c=1.5f
XBL10 BL VSS cparasitic c=1.5f
XBL11 BL VSS cparasitic c=1.5f
XBL12 BL VSS cparasitic c=1.5f
XBL13 BL VSS cparasitic c=1.5f
XBL14 BL VSS cparasitic c=1.5f
XBL15 BL VSS cparasitic c=1.5f

XBLB0 BLB VSS cparasitic c=1.5f
XBLB1 BLB VSS cparasitic c=1.5f
XBLB2 BLB VSS cparasitic c=1.5f
XBLB3 BLB VSS cparasitic c=1.5f
XBLB4 BLB VSS cparasitic c=1.5f
XBLB5 BLB VSS cparasitic c=1.5f
XBLB6 BLB VSS cparasitic c=1.5f
XBLB7 BLB VSS cparasitic c=1.5f
XBLB8 BLB VSS cparasitic c=1.5f
XBLB9 BLB VSS cparasitic c=1.5f
XBLB10 BLB VSS cparasitic c=1.5f
XBLB11 BLB VSS cparasitic c=1.5f
XBLB12 BLB VSS cparasitic c=1.5f
XBLB13 BLB VSS cparasitic c=1.5f
XBLB14 BLB VSS cparasitic c=1.5f
XBLB15 BLB VSS cparasitic c=1.5f

.ends column_array
