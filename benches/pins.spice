* SOURCE IMPEDANCES
* tm_open = 1 leaves both TM pins open, as on a board with no tester.
.param tm_open=0
RSUP vsup vdd_pin 1
RPD pd_drive pd 1k
RTM1 tm1_drive tm1 {1k*(1 + tm_open*1e12)}
RTM0 tm0_drive tm0 {1k*(1 + tm_open*1e12)}

* LOADS
XCDAC vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
CATEST atest 0 10p
RATEST atest 0 1G
