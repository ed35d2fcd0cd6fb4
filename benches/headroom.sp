Sense branch headroom, VDS less VDSAT of each device in the stack
vdd vdd 0 {vdd}
iref 0 iref 100u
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
xcore vdd 0 vref_g vref_d nbias en enb icopy pb_core
vmid vm 0 0.45
rl icopy vm 11k

.control
set num_threads=1
op
let ms = @n.xcore.xms.nsg13_lv_nmos[vds] - @n.xcore.xms.nsg13_lv_nmos[vdss]
let mc = @n.xcore.xmc.nsg13_lv_nmos[vds] - @n.xcore.xmc.nsg13_lv_nmos[vdss]
let mpc = abs(@n.xcore.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmpc1.nsg13_lv_pmos[vdss])
let mpd = abs(@n.xcore.xmpd1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmpd1.nsg13_lv_pmos[vdss])
let mpc_copy = abs(@n.xcore.xmpc0.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmpc0.nsg13_lv_pmos[vdss])
let mpd_copy = abs(@n.xcore.xmpd0.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmpd0.nsg13_lv_pmos[vdss])
let opamp_out = abs(@n.xcore.xoa.xm6.nsg13_lv_pmos[vds]) - abs(@n.xcore.xoa.xm6.nsg13_lv_pmos[vdss])
print ms mc mpc mpd mpc_copy mpd_copy opamp_out
print @n.xcore.xmpc0.nsg13_lv_pmos[vds] @n.xcore.xmpc0.nsg13_lv_pmos[vdss] @n.xcore.xmpd0.nsg13_lv_pmos[vds] @n.xcore.xmpd0.nsg13_lv_pmos[vdss] @n.xcore.xmpd1.nsg13_lv_pmos[vds] @n.xcore.xmpd1.nsg13_lv_pmos[vdss]
.endc
.end
