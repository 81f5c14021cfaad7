bias reference start-up from power-down release
.include ../spice/wire_loads.spice

vdd vdd 0 {vdd}
vpd pdrive 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pdrive pd 1k
vref vref 0 {vref}
rref vref vref_in 10k

* released copy, its own supply to read the reference alone
vbias vddb 0 {vdd}
xbias ibias pd vddb 0 bias_ref
xbuffer vref_in fb vrefp ibias pd vdd vdd 0 ref_buffer
xdivider vrefp fb vcm 0 ref_divider
xwires 0 0 vrefp vcm 0 0 0 0 0 0 0 0 0 0 0 wire_loads

* copy held on by nodeset, the target at this corner
vbiason vddon 0 {vdd}
rpdon 0 pdon 1k
xbiason ibiason pdon vddon 0 bias_ref
xbufferon vref_in fbon vrefpon ibiason pdon vdd vdd 0 ref_buffer
xdivideron vrefpon fbon vcmon 0 ref_divider
xwireson 0 0 vrefpon vcmon 0 0 0 0 0 0 0 0 0 0 0 wire_loads
.nodeset v(xbiason.vn)=0.2 v(ibiason)={vdd-0.45}

.control
save i(vbias) i(vbiason) v(pd)
tran 20n 45u
let ibias = -i(vbias)
let ion = -i(vbiason)
meas tran target find ion at=44.9u
let half = v(pd)[0]/2
set halfpd = "$&half"
meas tran release when v(pd)=$halfpd fall=1
let error = abs(ibias - target)/target
meas tran entered when error=0.05 fall=last
meas tran final find error at=44.9u
let branch = target*1e9/2
echo "branch_na = $&branch"
if final > 0.05
  echo "reference not within 5 % at the end of the run, so settle_us has no value"
else
  let settle = (entered - release)*1e6
  echo "settle_us = $&settle"
end
.endc
.end
