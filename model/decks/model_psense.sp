Sense PMOS of the P detector alone, its current against VSG and VSD
* The script writes the device, with the size it has in the simulated pb_pdet, into psense_device.spice.
.include psense_device.spice
vs s_source 0 0.6
rs s_source s 10
vg g_source 0 0
rg g_source g 1k
vd d_source 0 0.3
rd d_source d 10
xmsp d g s s model_psense_device

.control
set num_threads=1

* VSG steps by the gate at the regulated drain, then VSD steps by the drain at the bench gate
foreach gate 0.05 0.025 0 -0.025 -0.05
  alter vg = $gate
  op
  let source_gate = v(s) - v(g)
  let source_drain = v(s) - v(d)
  let sense_current = -i(vs)
  echo "psense_point $&source_gate $&source_drain $&sense_current"
end
alter vg = 0
foreach drain 0.4 0.35 0.25 0.2
  alter vd = $drain
  op
  let source_gate = v(s) - v(g)
  let source_drain = v(s) - v(d)
  let sense_current = -i(vs)
  echo "psense_point $&source_gate $&source_drain $&sense_current"
end
quit
.endc
.end
