Tian probe on a loop of known gain
* A -1000 transconductance stage with a 1 ms pole drives the load through 100 ohm.
G1 n1 0 load 0 1e-3
R1 n1 0 1Meg
C1 n1 0 1n
E2 drive_source 0 n1 0 1
ROUT drive_source drive 100
VPROBE drive load dc 0 ac 1
IPROBE 0 load dc 0 ac 0
RL load 0 1k
CL load 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1 100meg
wrdata loop_v.txt v(load) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1 100meg
wrdata loop_i.txt v(load) i(vprobe)
.endc
.end
