.include pins.spice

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
