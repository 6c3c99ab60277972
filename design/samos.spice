* ------------------------------------------------------------------------------
* samos.spice  Samos top level
* ------------------------------------------------------------------------------
.subckt samos VDD VSS VREFP VREFM VREFN VCM CLK
+ HI_A0 HI_A1 HI_A2 HI_A3 HI_A4 HI_A5 HI_A6 HI_A7 HI_A8 HI_A9 HI_A10 HI_A11 HI_A12 HI_A13 HI_A14 HI_A15
+ LO_A0 LO_A1 LO_A2 LO_A3 LO_A4 LO_A5 LO_A6 LO_A7 LO_A8 LO_A9 LO_A10 LO_A11 LO_A12 LO_A13 LO_A14 LO_A15
+ HI_B0 HI_B1 HI_B2 HI_B3 HI_B4 HI_B5 HI_B6 HI_B7 HI_B8 HI_B9 HI_B10 HI_B11 HI_B12 HI_B13 HI_B14 HI_B15
+ LO_B0 LO_B1 LO_B2 LO_B3 LO_B4 LO_B5 LO_B6 LO_B7 LO_B8 LO_B9 LO_B10 LO_B11 LO_B12 LO_B13 LO_B14 LO_B15
+ OUT LOGIC_CLK

xdac VDD VSS VREFP VREFM VREFN SEL0 SEL1 SEL2 SEL3 DRV0 DRV1 DRV2 DRV3 DRVB0 DRVB1 DRVB2 DRVB3
+ HI_A0 HI_A1 HI_A2 HI_A3 HI_A4 HI_A5 HI_A6 HI_A7 HI_A8 HI_A9 HI_A10 HI_A11 HI_A12 HI_A13 HI_A14 HI_A15
+ LO_A0 LO_A1 LO_A2 LO_A3 LO_A4 LO_A5 LO_A6 LO_A7 LO_A8 LO_A9 LO_A10 LO_A11 LO_A12 LO_A13 LO_A14 LO_A15
+ HI_B0 HI_B1 HI_B2 HI_B3 HI_B4 HI_B5 HI_B6 HI_B7 HI_B8 HI_B9 HI_B10 HI_B11 HI_B12 HI_B13 HI_B14 HI_B15
+ LO_B0 LO_B1 LO_B2 LO_B3 LO_B4 LO_B5 LO_B6 LO_B7 LO_B8 LO_B9 LO_B10 LO_B11 LO_B12 LO_B13 LO_B14 LO_B15
+ SUM HELD samos_dac
xphase  VDD VSS CLK SEL0 SEL1 SEL2 SEL3 DRV0 DRV1 DRV2 DRV3 DRVB0 DRVB1 DRVB2 DRVB3
+ PH_ZERO PH_ZERO_B LOGIC_CLK samos_phase
xamp    VDD VSS IBIAS_CA VCM SUM HELD samos_charge_amp
xreset  VDD VSS SUM HELD PH_ZERO PH_ZERO_B samos_reset
xfilter VDD VSS IBIAS_FILTER VCM HELD OUT samos_filter
xbias   VDD VSS IBIAS_CA IBIAS_FILTER samos_bias
.ends samos
