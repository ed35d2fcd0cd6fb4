IREF pin voltage and delivered reference with the bench's PMOS mirror
.include iref_source.spice

* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror
vsense iref iref_pin 0

* Feed references held at the supply through their pin resistance
xbias 0 iref_pin nbias pfeed pcasf pb_bias
vfeed feed_source 0 {vdd}
rfeed feed_source pfeed 1k
rcasf feed_source pcasf 1k

.control
set num_threads=1
op
let iref_pin_v = v(iref_pin)
let iref_ua = 1e6*i(vsense)
let headroom_v = v(vref_supply) - iref_pin_v
if (iref_ua lt 50) or (iref_ua gt 150)
  echo "error: the reference mirror delivers no plausible current"
  quit 1
end
print iref_pin_v iref_ua headroom_v
.endc
.end
