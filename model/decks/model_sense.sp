Sense device of pb_core alone, its current against VGS and VDS
* The script writes the device, with the size it has in the simulated pb_core, into sense_device.spice.
.include sense_device.spice
vg g_source 0 0.6
rg g_source g 1k
vd d_source 0 0.3
rd d_source d 10
xms d g 0 0 model_sense_device

.control
set num_threads=1

* VGS steps at the regulated drain, then VDS steps at the bench gate
foreach gate 0.55 0.575 0.6 0.625 0.65
  alter vg = $gate
  op
  let drain_current = -i(vd)
  echo "sense_point $&v(g) $&v(d) $&drain_current"
end
alter vg = 0.6
foreach drain 0.2 0.25 0.35 0.4
  alter vd = $drain
  op
  let drain_current = -i(vd)
  echo "sense_point $&v(g) $&v(d) $&drain_current"
end
quit
.endc
.end
