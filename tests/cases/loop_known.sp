loop measure against a known loaded loop in AC
* gm = 10 uS into 10 MOhm and 0.3 pF on the driver side of the break, 10 MOhm and
* 0.7 pF on the load side, and a buffered pole at 1.5 MHz, so T = gm H(s) Z(s) with
* Z = 5 MOhm || 1 pF. |T| = 1 at 1.2302 MHz with a margin of 52.126 deg. A series
* voltage injection alone never falls through 0 dB here.
g1 o 0 c 0 10u
ro o 0 10meg
co o 0 0.3p
vz o i dc 0 ac 0 0
iz 0 o dc 0 ac 0 0
rl i 0 10meg
cl i 0 0.7p
e1 p 0 i 0 1
r1 p c 1k
c1 c 0 106.1033p
.control
alter @vz[acmag]=1
ac dec 50 10k 100meg
alter @vz[acmag]=0
alter @iz[acmag]=1
ac dec 50 10k 100meg
let loop_freq=real(frequency)
let loop_vo=ac1.v(o)
let loop_vi=ac1.v(i)
let loop_ji=i(vz)
let loop_jo=1-i(vz)
.endc
.include ../../benches/measure/loop.sp
.control
let pm_known_deg=loop_pm_deg
let fc_known_mhz=loop_fc_hz/1e6
print pm_known_deg fc_known_mhz
.endc
.end
