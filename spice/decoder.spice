* ----------------------------------------------------------------------------
* decoder.spice  row decoder and wordline drivers
* ----------------------------------------------------------------------------

.subckt decoder A4Q A3Q A2Q A1Q WLEN ISO
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* ----------------------------------------------------------------------------
* Predecoders
* ----------------------------------------------------------------------------

* WLEN gates the low pair only, so the high lines settle while every row is off
xprelow  A2Q A1Q WLEN pl0 pl1 pl2 pl3 VDDP VSS predecoder
xprehigh A4Q A3Q VDDP ph0 ph1 ph2 ph3 VDDP VSS predecoder

* ----------------------------------------------------------------------------
* Row select and wordline drivers
* ----------------------------------------------------------------------------

xrow0   ph0 pl0 wlb0   VDDP VSS row_nand
xrow1   ph0 pl1 wlb1   VDDP VSS row_nand
xrow2   ph0 pl2 wlb2   VDDP VSS row_nand
xrow3   ph0 pl3 wlb3   VDDP VSS row_nand
xrow4   ph1 pl0 wlb4   VDDP VSS row_nand
xrow5   ph1 pl1 wlb5   VDDP VSS row_nand
xrow6   ph1 pl2 wlb6   VDDP VSS row_nand
xrow7   ph1 pl3 wlb7   VDDP VSS row_nand
xrow8   ph2 pl0 wlb8   VDDP VSS row_nand
xrow9   ph2 pl1 wlb9   VDDP VSS row_nand
xrow10  ph2 pl2 wlb10  VDDP VSS row_nand
xrow11  ph2 pl3 wlb11  VDDP VSS row_nand
xrow12  ph3 pl0 wlb12  VDDP VSS row_nand
xrow13  ph3 pl1 wlb13  VDDP VSS row_nand
xrow14  ph3 pl2 wlb14  VDDP VSS row_nand
xrow15  ph3 pl3 wlb15  VDDP VSS row_nand

xdrv0   wlb0   ISO WL0   VDDP VSS wl_driver
xdrv1   wlb1   ISO WL1   VDDP VSS wl_driver
xdrv2   wlb2   ISO WL2   VDDP VSS wl_driver
xdrv3   wlb3   ISO WL3   VDDP VSS wl_driver
xdrv4   wlb4   ISO WL4   VDDP VSS wl_driver
xdrv5   wlb5   ISO WL5   VDDP VSS wl_driver
xdrv6   wlb6   ISO WL6   VDDP VSS wl_driver
xdrv7   wlb7   ISO WL7   VDDP VSS wl_driver
xdrv8   wlb8   ISO WL8   VDDP VSS wl_driver
xdrv9   wlb9   ISO WL9   VDDP VSS wl_driver
xdrv10  wlb10  ISO WL10  VDDP VSS wl_driver
xdrv11  wlb11  ISO WL11  VDDP VSS wl_driver
xdrv12  wlb12  ISO WL12  VDDP VSS wl_driver
xdrv13  wlb13  ISO WL13  VDDP VSS wl_driver
xdrv14  wlb14  ISO WL14  VDDP VSS wl_driver
xdrv15  wlb15  ISO WL15  VDDP VSS wl_driver

.ends decoder
