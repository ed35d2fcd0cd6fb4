* Bench reference current, delivered through a PMOS mirror as a reference on the same die would be
.subckt iref_mirror VDDR SET OUT
XMD SET SET VDDR VDDR sg13_lv_pmos w=64u l=2u ng=8 as=16.8p ad=12.2p ps=19.5u pd=3u $ diode, 0.1 V of overdrive at 100 uA
XMO OUT SET VDDR VDDR sg13_lv_pmos w=64u l=2u ng=8 as=16.8p ad=12.2p ps=19.5u pd=3u $ output, about 0.25 V of compliance and 0.2 Mohm
Cw OUT VDDR 50f
.ends iref_mirror
