pb_dac at the single-bit words and full scale, output held at VMID
.include ../../benches/iref_source.spice
.param vhold=0.5
vdd vdd 0 {vdd}

* 100 uA reference from its own supply through a PMOS mirror
vref_supply vref_supply 0 {vdd}
iset iset 0 100u
xiref vref_supply iset iref iref_mirror
xbias 0 iref nbias pfeed pcasf pb_bias
rpf vdd pfeed 20k
rpc vdd pcasf 100k

* Bits through 1 kohm, set by the control loop
vb4 b4_source 0 0
vb3 b3_source 0 0
vb2 b2_source 0 0
vb1 b1_source 0 0
vb0 b0_source 0 0
vbb4 bb4_source 0 {vdd}
vbb3 bb3_source 0 {vdd}
vbb2 bb2_source 0 {vdd}
vbb1 bb1_source 0 {vdd}
vbb0 bb0_source 0 {vdd}
rb4 b4_source b4 1k
rb3 b3_source b3 1k
rb2 b2_source b2 1k
rb1 b1_source b1 1k
rb0 b0_source b0 1k
rbb4 bb4_source bb4 1k
rbb3 bb3_source bb3 1k
rbb2 bb2_source bb2 1k
rbb1 bb1_source bb1 1k
rbb0 bb0_source bb0 1k
xdac vdd 0 nbias iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 out pb_dac

* Output held at the VMID of the load run
vhold hold 0 {vhold}
rhold hold out 100

.control
set num_threads=1
op
foreach word 0 1 2 4 8 16 31
  let high = v(vdd)
  let low = 0
  let rest = $word
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    if rest ge weight
      alter vb$bit = $&high
      alter vbb$bit = $&low
      let rest = rest - weight
    else
      alter vb$bit = $&low
      alter vbb$bit = $&high
    end
  end
  op
  let sink = -i(vhold)
  let reference = -i(vref_supply) - 100u
  echo "dac_point $word $&sink $&reference"
  echo "dac_nodes $word $&v(vdd) $&v(nbias) $&v(iref) $&v(iset) $&v(xbias.mid) $&v(xdac.n0) $&v(out)"
end
quit
.endc
.end
