.subckt decoder RA1 RA2 RA3 RA4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* PREDECODERS
xlow RA1 RA2 PA0 PA1 PA2 PA3 VDD VSS predecoder
xhigh RA3 RA4 PB0 PB1 PB2 PB3 VDD VSS predecoder

* WORDLINE DRIVERS
xrow0 PA0 PB0 WLEN WL0 VDD VSS wl_driver
xrow1 PA1 PB0 WLEN WL1 VDD VSS wl_driver
xrow2 PA2 PB0 WLEN WL2 VDD VSS wl_driver
xrow3 PA3 PB0 WLEN WL3 VDD VSS wl_driver
xrow4 PA0 PB1 WLEN WL4 VDD VSS wl_driver
xrow5 PA1 PB1 WLEN WL5 VDD VSS wl_driver
xrow6 PA2 PB1 WLEN WL6 VDD VSS wl_driver
xrow7 PA3 PB1 WLEN WL7 VDD VSS wl_driver
xrow8 PA0 PB2 WLEN WL8 VDD VSS wl_driver
xrow9 PA1 PB2 WLEN WL9 VDD VSS wl_driver
xrow10 PA2 PB2 WLEN WL10 VDD VSS wl_driver
xrow11 PA3 PB2 WLEN WL11 VDD VSS wl_driver
xrow12 PA0 PB3 WLEN WL12 VDD VSS wl_driver
xrow13 PA1 PB3 WLEN WL13 VDD VSS wl_driver
xrow14 PA2 PB3 WLEN WL14 VDD VSS wl_driver
xrow15 PA3 PB3 WLEN WL15 VDD VSS wl_driver

.ends
