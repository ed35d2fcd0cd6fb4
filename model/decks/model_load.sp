Compare-node load and VMID with a current injected into CMP_P
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
xload vdd 0 en cmp_p vmid pb_load

* Injection through 100 kohm from a stepped source
vinject inject 0 0
rinject inject cmp_p 100k

.control
set num_threads=1
op
foreach share 0 0.5 1
  let level = $share * v(vdd)
  alter vinject = $&level
  op
  let injected = -i(vinject)
  echo "load_point $&injected $&v(cmp_p) $&v(vmid)"
end
quit
.endc
.end
