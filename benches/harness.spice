* SOURCE IMPEDANCES
* tm_open = 1 leaves both TM pins open, as on a board with no tester.
.param tm_open=0
RSUP vsup vdd_pin 1
RPD pd_drive pd 1k
RTM1 tm1_drive tm1 {1k*(1 + tm_open*1e12)}
RTM0 tm0_drive tm0 {1k*(1 + tm_open*1e12)}

* TRIM CODE
* Signed, -32 to +31, as two's complement on TRIM[5:0]. Code 0, every pin low, is the middle tap.
.param trim=0
.param trim_word={trim + 64 - 64*floor((trim + 64)/64)}
VTRIM5 trim5_drive 0 {vdd*(floor(trim_word/32) - 2*floor(trim_word/64))}
VTRIM4 trim4_drive 0 {vdd*(floor(trim_word/16) - 2*floor(trim_word/32))}
VTRIM3 trim3_drive 0 {vdd*(floor(trim_word/8) - 2*floor(trim_word/16))}
VTRIM2 trim2_drive 0 {vdd*(floor(trim_word/4) - 2*floor(trim_word/8))}
VTRIM1 trim1_drive 0 {vdd*(floor(trim_word/2) - 2*floor(trim_word/4))}
VTRIM0 trim0_drive 0 {vdd*(trim_word - 2*floor(trim_word/2))}
RTRIM5 trim5_drive trim5 1k
RTRIM4 trim4_drive trim4 1k
RTRIM3 trim3_drive trim3 1k
RTRIM2 trim2_drive trim2 1k
RTRIM1 trim1_drive trim1 1k
RTRIM0 trim0_drive trim0 1k

* LOADS
XCDAC vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
CATEST atest 0 10p
RATEST atest 0 1G
