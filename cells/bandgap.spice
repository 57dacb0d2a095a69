.subckt bandgap_body VDD VSS PD TM1 TM0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF ATEST AMPOUT VBG
XDRV PD EN ENB VDD VSS bandgap_pd_driver
XBIAS EN ENB NBIAS KICK VBG VDD VSS bandgap_bias
XAMP VY VBE1 AMPOUT NBIAS KICK EN ENB VDD VSS bandgap_opamp
XCORE VBG RTL VB VBE1 VY VR3 VE3 VSS bandgap_core
XCURV VB VE3 NBIAS EN ENB VDD VSS bandgap_curvature
XTRIM VBG RTL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAP VDD VSS bandgap_trim
XFILT TAP VREF VSS bandgap_filter
XMUX TM1 TM0 EN VBE1 VR3 NBIAS ATEST VDD VSS bandgap_test_mux

* WIRE LOADS
* Each estimate sits on a net between blocks, so it stays until the top level is drawn.
CWEN EN VSS 40f
CWENB ENB VSS 40f
CWNB NBIAS VSS 30f
CWKICK KICK VSS 10f
CWOUT AMPOUT VSS 20f
CWVBG VBG VSS 40f
CWRTL RTL VSS 20f
CWTAP TAP VSS 20f
CWX VBE1 VSS 20f
CWY VY VSS 20f
CWR3 VR3 VSS 15f
CWB VB VSS 20f
CWE3 VE3 VSS 20f
CWREF VREF VSS 30f
CWAT ATEST VSS 50f
.ends bandgap_body

* The op-amp output and VBG are one net in the macro. The body keeps them apart so that the loop bench can break the loop there.
.subckt bandgap VDD VSS PD TM1 TM0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF ATEST
XBODY VDD VSS PD TM1 TM0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF ATEST VBG VBG bandgap_body
.ends bandgap
