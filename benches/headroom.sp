Copy compliance of the detector mirror against the compare node at a threshold decision
.include iref_source.spice
vdd vdd 0 {vdd}
* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror
vg g0 0 0.6
rg g0 vref_g 1k
vd d0 0 0.3
rd d0 vref_d 1k
ven en0 0 {vdd}
ren en0 en 500
venb enb0 0 0
renb enb0 enb 500

xbias 0 iref nbias pfeed pcasf pb_bias
rpf vdd pfeed 20k
rpc vdd pcasf 100k

* Copy into a swept source
* Only ports and bench nodes are read, so the deck runs unchanged on an extracted pb_core.
xcore vdd 0 vref_g vref_d nbias en enb icopy pb_core
vsweep sweep 0 0
rsweep sweep icopy 1k

* Compare node at a threshold decision, one DAC unit below VMID
* pb_load sets VMID, and one unit of pb_dac through R_L gives the step of one LSB. A trial
* more than one LSB from the threshold keeps its sign even with the copy compressed, so the
* highest compare-node voltage that sets a code is VMID plus one LSB.
xload vdd 0 en cmp_p vmid pb_load
xdac vdd 0 nbias iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 cmp_p pb_dac
vbit_high bit_high 0 {vdd}
vbit_low bit_low 0 0
rb4 bit_low b4 1k
rb3 bit_low b3 1k
rb2 bit_low b2 1k
rb1 bit_low b1 1k
rb0 bit_high b0 1k
rbb4 bit_high bb4 1k
rbb3 bit_high bb3 1k
rbb2 bit_high bb2 1k
rbb1 bit_high bb1 1k
rbb0 bit_low bb0 1k

.dc vsweep 0 {vdd} 2m

.control
set num_threads=1
run

* Copy current against its own node voltage
let vcopy = v(icopy)
let icopy_ua = 1e6*i(vsweep)

* Low-voltage value with ICOPY at 0.2 V, then the first point 1% below it
let n = length(vcopy)
let k = 0
while (k < n - 1) and (vcopy[k] lt 0.2)
  let k = k + 1
end
if (vcopy[k] lt 0.2) or (vcopy[0] gt 0.2)
  echo "error: the sweep does not take the copy through 0.2 V"
  quit 1
end
let low_ua = icopy_ua[k]
if low_ua le 1
  echo "error: no copy current at 0.2 V"
  quit 1
end
while (k < n - 1) and (icopy_ua[k] ge 0.99*low_ua)
  let k = k + 1
end
if icopy_ua[k] ge 0.99*low_ua
  echo "error: the copy current never falls 1% below its low-voltage value"
  quit 1
end
let compliance_v = vcopy[k]

* Highest compare-node voltage at a threshold decision
let vmid_v = v(vmid)[0]
let lsb_mv = 1e3*(v(vmid)[0] - v(cmp_p)[0])
if (lsb_mv lt 5) or (lsb_mv gt 50)
  echo "error: one DAC unit through R_L gives no plausible step"
  quit 1
end
let compare_v = vmid_v + lsb_mv/1e3
let copy_margin_v = compliance_v - compare_v

print low_ua compliance_v vmid_v lsb_mv compare_v copy_margin_v
.endc
.end
