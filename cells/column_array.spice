* Column array: write driver and 16 weight cells on COL
.include weight_cell.spice
.include write_driver.spice

.subckt column_array VDD VSS VREF DIN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ COL

XDRIVER VDD VSS DIN BL BLB write_driver

* rows, row 0 at the foot next to the charge amplifier, the driver at the far end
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

.ends column_array
