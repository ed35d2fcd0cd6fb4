DAC current at every word with the compare node held at VMID
.include iref_source.spice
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

* Compare node held at VMID, 0.44 VDD
vhold hold 0 {0.44*vdd}
rhold hold out 100

.control
set num_threads=1
op

* One operating point a word, each printed for the post script
* Every op opens a new plot, so the loop keeps its state in shell variables.
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  let sink_ua = -1e6*i(vhold)
  echo "dac_word $word $&sink_ua"
end
.endc
.end
