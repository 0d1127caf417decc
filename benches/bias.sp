levelgate bias cell: start-up, output currents, ib_smp compliance and supply current
* ---------------------------------------------------------------------------
* bias.sp    Bias start-up, output currents and compliance
* ---------------------------------------------------------------------------

* supplies
vvdd  vdd  0    {vdd}
vhalf half 0    {vcm}
rhalf half 0    1meg

* The sampler's reference branch hangs from the doubler output, whose lowest
* value at the sampling instants is about 1.8 vdd (switch bench). Its level
* does not reach ib_smp, which xcasr holds at vdd - VGS.
vdbl  vdbl 0    {1.8*vdd}

* enable through 50 ohm
ven   ens  0    pwl(0 0 500n 0 501n {vdd})
ren   ens  en   50

xdut vdd 0 en ib_ota1 ib_ota2 ib_cmp ib_smp levelgate_bias

* ---------------------------------------------------------------------------
* Bias inputs of the OTAs, the comparator and the sampler
* ---------------------------------------------------------------------------

* OTA: xmpb diode and the xmen park switch
vs1   ib_ota1 d1   0
xd1   d1   d1   vdd  vdd sg13_lv_pmos w=7.6u l=1u ng=2
xe1   d1   en   vdd  vdd sg13_lv_pmos w=1u l=0.13u
vs2   ib_ota2 d2   0
xd2   d2   d2   vdd  vdd sg13_lv_pmos w=7.6u l=1u ng=2
xe2   d2   en   vdd  vdd sg13_lv_pmos w=1u l=0.13u

* comparator: xbp diode
vs3   ib_cmp  d3   0
xd3   d3   d3   vdd  vdd sg13_lv_pmos w=2u l=1u

* sampler: xcasr cascode, gate at vdd, into the xdior diode on the doubler
vs4   ib_smp  d4   0
xd4c  ref  vdd  d4   0    sg13_hv_nmos w=20u l=0.5u
xd4d  ref  ref  vdbl vdbl sg13_hv_pmos w=1u l=2u ng=1

* ---------------------------------------------------------------------------
* Compliance of ib_smp
* ---------------------------------------------------------------------------
* A second bias cell has its ib_smp swept from vdd down to 0 V once it has
* started, 1 V in about 3 us. It has a supply of its own and its other
* outputs sit there.
vvdds vdds 0    {vdd}
vsw   sws  0    pwl(0 {vdd} 1500n {vdd} 4500n 0)
vs5   sws  ib_sw 0
xsweep vdds 0 en vdds vdds vdds ib_sw levelgate_bias

.control
save v(en) v(half) v(xdut.su) i(vvdd) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) v(ib_smp) v(ib_ota1)
+ v(ib_cmp) v(sws)
* The currents are averaged and the sweep is slow, so a 20 ns step cap
* serves in place of the 2 ns that the tstep alone would set.
tran 2n 4.5u 0 20n
rusage totiter tranpoints loadtime

let mid = v(half)[0]
meas tran ten when v(en)=$&mid rise=1 > /dev/null

* Each current's settled value is its mean over the last 0.5 us. The start-up
* time is the last exit from the 2 % band, and is given only when every
* current ends inside its band at a plausible value.
let settled = 0
let last    = 0
foreach branch vs1 vs2 vs3 vs4
  meas tran fin avg i($branch) from=4u to=4.5u > /dev/null
  let band = abs(i($branch) - fin) - 0.02*abs(fin)
  let tlast = 0
  meas tran tlast when band=0 cross=last > /dev/null
  let inside  = band[length(band) - 1] lt 0
  let settled = settled + inside
  let last    = max(last, tlast)
  unlet fin band tlast inside
end

meas tran i1   avg i(vs1)     from=4u to=4.5u > /dev/null
meas tran i2   avg i(vs2)     from=4u to=4.5u > /dev/null
meas tran i3   avg i(vs3)     from=4u to=4.5u > /dev/null
meas tran i4   avg i(vs4)     from=4u to=4.5u > /dev/null
meas tran v4   avg v(ib_smp)  from=4u to=4.5u > /dev/null
meas tran v1   avg v(ib_ota1) from=4u to=4.5u > /dev/null
meas tran v3   avg v(ib_cmp)  from=4u to=4.5u > /dev/null
meas tran iop  avg i(vvdd)    from=4u to=4.5u > /dev/null
meas tran ioff avg i(vvdd)    from=100n to=450n > /dev/null
meas tran vsu  find v(xdut.su) at=4.5u > /dev/null

* ib_smp compliance: the swept output's current at the port voltage of the
* loaded one, then the voltage where it has fallen 2 % below that
meas tran tport when v(sws)=$&v4 fall=1 > /dev/null
meas tran iport find i(vs5) at=$&tport > /dev/null
let iedge = 0.98*iport
meas tran tedge when i(vs5)=$&iedge td=$&tport cross=1 > /dev/null
meas tran vedge find v(sws) at=$&tedge > /dev/null

let ib_ota1_ua      = -1e6*i1
let ib_ota2_ua      = -1e6*i2
let ib_cmp_ua       = -1e6*i3
let ib_smp_ua       = -1e6*i4
let ib_smp_v        = v4
let ib_ota1_v       = v1
let ib_cmp_v        = v3
let ib_smp_margin_v = v4 - vedge
let idd_ua          = -1e6*iop
let idd_off_ua      = -1e6*ioff
let startup_gate_mv = 1e3*vsu
let plausible       = (ib_ota1_ua gt 1) & (ib_cmp_ua gt 1) & (ib_smp_ua gt 0.1)
if (settled = 4) & plausible
  let startup_us = 1e6*(last - ten)
  echo startup_us = $&startup_us
end

echo ib_ota1_ua = $&ib_ota1_ua
echo ib_ota2_ua = $&ib_ota2_ua
echo ib_cmp_ua = $&ib_cmp_ua
echo ib_smp_ua = $&ib_smp_ua
echo ib_smp_v = $&ib_smp_v
echo ib_smp_margin_v = $&ib_smp_margin_v
echo ib_ota1_v = $&ib_ota1_v
echo ib_cmp_v = $&ib_cmp_v
echo idd_ua = $&idd_ua
echo idd_off_ua = $&idd_off_ua
echo startup_gate_mv = $&startup_gate_mv
.endc

.end
