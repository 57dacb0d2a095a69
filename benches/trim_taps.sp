bandgap trim taps, step, range, straightness and the filter time constant

* SUPPLY
VSUP vsup 0 {vdd}

* OPTIONS
.param tm=0

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 {vdd*floor(tm/2)}
VTM0 tm0_drive 0 {vdd*(tm - 2*floor(tm/2))}

.include dut.spice

* PROBE
* A small-signal current into VREF sees Rd0, the tree and the tap in series, in parallel with C1 and the DAC load,
* so the -3 dB point of the impedance gives the filter's time constant at each code.
IPROBE 0 vref dc 0 ac 1

* ANALYSIS
* Every code at the corner's own temperature, then codes -32, 0 and +31 over -20 to 100 C in 1 C steps for the
* step at 27 C and the procedure's slope constants, then the thermometer. alterparam needs a reset, which keeps the
* corner's models.
.save v(vref) v(atest)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam trim=$code
  reset
  op
  let vref_code = v(vref)
  echo "code = $code" >> trim_taps_codes.txt
  print vref_code >> trim_taps_codes.txt
end
foreach code -32 0 31
  alterparam trim=$code
  reset
  op
  ac dec 40 100 10meg
  let impedance = abs(v(vref))
  let resistance = impedance[0]
  meas ac f_corner when impedance=resistance/sqrt(2)
  let tau = 1/(2*pi*f_corner)
  echo "code = $code" >> trim_taps_tau.txt
  print tau >> trim_taps_tau.txt
  dc temp -20 100 1
  wrdata trim_taps_sweep_{$code}.txt v(vref)
end

* ATEST at codes 01 and 10 over the insertions' range, for the tester's thermometer VBE1 - VBE2, at trim code 0
alterparam trim=0
alterparam tm=1
reset
dc temp 20 100 10
wrdata trim_taps_vbe1.txt v(atest)
alterparam tm=2
reset
dc temp 20 100 10
wrdata trim_taps_vbe2.txt v(atest)
.endc
.end
