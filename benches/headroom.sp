bandgap headroom of the op-amp, bias and curvature devices

* SUPPLY
VSUP vsup 0 {vdd}

* INPUTS
VPD pd_drive 0 0
VTM1 tm1_drive 0 0
VTM0 tm0_drive 0 0

.include dut.spice

* ANALYSIS
* One line a device: VDS - VDSAT in mV, with its current, gm and gds. The KICK and power-down switches are left out.
.save v(vref)
.control
set num_threads=1
op
let headroom_least_mv = 1e6
set nmos = msky130_fd_pr__nfet_01v8
set nlvt = msky130_fd_pr__nfet_01v8_lvt
set pmos = msky130_fd_pr__pfet_01v8
set plvt = msky130_fd_pr__pfet_01v8_lvt
foreach dev xamp.xpair.xm1l1.$nlvt xamp.xpair.xm2l1.$nlvt xamp.xmc1.$nlvt xamp.xmc2.$nlvt xamp.xmt1.$nmos xamp.xmb3.$plvt xamp.xmb4.$nmos xamp.xml1.$plvt xamp.xml2.$plvt xamp.xmo.$plvt xamp.xms1.$nmos xbias.xm5.$nmos xbias.xm6a.$nmos xbias.xm7.$plvt xbias.xm8.$plvt xbias.xm9.$plvt xbias.xmn1.$nmos xcurv.xmt.$nmos xcurv.xm1.$nmos xcurv.xm2.$nmos xcurv.xm3.$plvt xcurv.xm4.$plvt xcurv.xmp.$plvt xcurv.xmkp.$plvt xcurv.xmc1.$plvt xcurv.xmk1.$plvt
  let margin = (abs(@m.xdut.xbody.{$dev}[vds]) - abs(@m.xdut.xbody.{$dev}[vdsat])) * 1000
  let id = abs(@m.xdut.xbody.{$dev}[id]) * 1e6
  let gm = @m.xdut.xbody.{$dev}[gm] * 1e6
  let gds = @m.xdut.xbody.{$dev}[gds] * 1e9
  echo "$dev: vds_minus_vdsat_mv $&margin id_ua $&id gm_us $&gm gds_ns $&gds"
  if margin < headroom_least_mv
    let headroom_least_mv = margin
  end
end
print headroom_least_mv

* The output stage's own gain, which sets the supply rejection's floor. It reads a device by name, so it stays in
* this schematic run and out of the loop bench, which simulates the drawn op-amp.
let gm2ro2_db = db(@m.xdut.xbody.xamp.xmo.{$plvt}[gm] / @m.xdut.xbody.xamp.xmo.{$plvt}[gds])
print gm2ro2_db
.endc
.end
