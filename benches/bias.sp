levelgate bias cell: start-up from enable, settled currents and supply current
* ---------------------------------------------------------------------------
* bias.sp    Bias start-up and output currents
* ---------------------------------------------------------------------------

* supplies
vvdd  vdd  0    {vdd}
vhalf half 0    {vcm}
rhalf half 0    1meg

* enable through 50 ohm
ven   ens  0    pwl(0 0 500n 0 501n {vdd})
ren   ens  en   50

xdut vdd 0 en ib_ota1 ib_ota2 ib_cmp ib_smp levelgate_bias

* ---------------------------------------------------------------------------
* Receiving bias inputs of the OTAs, the comparator and the sampler
* ---------------------------------------------------------------------------

vs1   ib_ota1 d1 0
xd1   d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u
vs2   ib_ota2 d2 0
xd2   d2 d2 vdd vdd sg13_lv_pmos w=2u l=1u
vs3   ib_cmp  d3 0
xd3   d3 d3 vdd vdd sg13_lv_pmos w=2u l=1u
vs4   ib_smp  d4 0
xd4   d4 d4 vdd vdd sg13_lv_pmos w=0.5u l=2u

.control
save v(en) v(half) v(xdut.su) i(vvdd) i(vs1) i(vs2) i(vs3) i(vs4)
tran 2n 4.5u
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

meas tran i1  avg i(vs1)  from=4u to=4.5u > /dev/null
meas tran i3  avg i(vs3)  from=4u to=4.5u > /dev/null
meas tran i4  avg i(vs4)  from=4u to=4.5u > /dev/null
meas tran iop avg i(vvdd) from=4u to=4.5u > /dev/null
meas tran ioff avg i(vvdd) from=100n to=450n > /dev/null
meas tran vsu  find v(xdut.su) at=4.5u > /dev/null

let ib_ota1_ua      = -1e6*i1
let ib_cmp_ua       = -1e6*i3
let ib_smp_ua       = -1e6*i4
let idd_ua          = -1e6*iop
let idd_off_ua      = -1e6*ioff
let startup_gate_mv = 1e3*vsu
let plausible       = (ib_ota1_ua gt 1) & (ib_cmp_ua gt 1) & (ib_smp_ua gt 0.1)
if (settled = 4) & plausible
  let startup_us = 1e6*(last - ten)
  echo startup_us = $&startup_us
end

echo ib_ota1_ua = $&ib_ota1_ua
echo ib_cmp_ua = $&ib_cmp_ua
echo ib_smp_ua = $&ib_smp_ua
echo idd_ua = $&idd_ua
echo idd_off_ua = $&idd_off_ua
echo startup_gate_mv = $&startup_gate_mv
.endc

.end
