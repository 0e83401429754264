nonquil powerdown_paths: the leakage paths from vdd and ibias with pd asserted, schematic only

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 pulse(0 {vdd} 2u 2n 2n 1 2)
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-4

* Each path is taken where it leaves vdd or the ibias pin, so that no current is counted twice.
* The kit's PSP instances give their channel current as ids and their junction current as ibe.
.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vdd) v(vout) i(vdd) i(vibias)
save @n.xdut.xamp.xpd.xmcpf.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmccp.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmco1.nsg13_lv_pmos[ids]
save @n.xdut.xamp.xout.xmh6.nsg13_lv_pmos[ids] @n.xdut.xamp.xfc.xmhf.nsg13_lv_pmos[ids] @n.xdut.xamp.xbias.xmhb.nsg13_lv_pmos[ids]
save @n.xdut.xamp.xpd.xmi1p.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmi2p.nsg13_lv_pmos[ids]
save @n.xdut.xamp.xpd.xmh1p.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmh2p.nsg13_lv_pmos[ids] @n.xdut.xamp.xbias.xmdp3.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmhpd.nsg13_lv_pmos[ids]
save @n.xdut.xamp.xbias.xmbq1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xbias.xmbq2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xbias.xmbf.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xbias.xmrp.nsg13_lv_pmos[ibe] @n.xdut.xamp.xbias.xmqd.nsg13_lv_pmos[ibe] @n.xdut.xamp.xout.xm6.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xfc.xm1pa1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pa2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pa3.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pa4.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xfc.xm1pb1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pb2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pb3.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pb4.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xfc.xm2pa1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa3.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa4.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xfc.xm2pa5.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa6.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa7.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa8.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xfc.xm2pa9.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa10.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa11.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa12.nsg13_lv_pmos[ibe]
save @n.xdut.xamp.xbias.xmsin.nsg13_lv_nmos[ids] @n.xdut.xamp.xbias.xmsip.nsg13_lv_pmos[ids] @n.xdut.xamp.xbias.xmsip.nsg13_lv_pmos[ibe]
tran 10n 22u
wrdata powerdown_paths.dat v(pd) v(vdd) v(vout) i(vdd) i(vibias)
+ @n.xdut.xamp.xpd.xmcpf.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmccp.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmco1.nsg13_lv_pmos[ids]
+ @n.xdut.xamp.xout.xmh6.nsg13_lv_pmos[ids] @n.xdut.xamp.xfc.xmhf.nsg13_lv_pmos[ids] @n.xdut.xamp.xbias.xmhb.nsg13_lv_pmos[ids]
+ @n.xdut.xamp.xpd.xmi1p.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmi2p.nsg13_lv_pmos[ids]
+ @n.xdut.xamp.xpd.xmh1p.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmh2p.nsg13_lv_pmos[ids] @n.xdut.xamp.xbias.xmdp3.nsg13_lv_pmos[ids] @n.xdut.xamp.xpd.xmhpd.nsg13_lv_pmos[ids]
+ @n.xdut.xamp.xbias.xmbq1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xbias.xmbq2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xbias.xmbf.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xbias.xmrp.nsg13_lv_pmos[ibe] @n.xdut.xamp.xbias.xmqd.nsg13_lv_pmos[ibe] @n.xdut.xamp.xout.xm6.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xfc.xm1pa1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pa2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pa3.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pa4.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xfc.xm1pb1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pb2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pb3.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm1pb4.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xfc.xm2pa1.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa2.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa3.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa4.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xfc.xm2pa5.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa6.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa7.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa8.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xfc.xm2pa9.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa10.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa11.nsg13_lv_pmos[ibe] @n.xdut.xamp.xfc.xm2pa12.nsg13_lv_pmos[ibe]
+ @n.xdut.xamp.xbias.xmsin.nsg13_lv_nmos[ids] @n.xdut.xamp.xbias.xmsip.nsg13_lv_pmos[ids] @n.xdut.xamp.xbias.xmsip.nsg13_lv_pmos[ibe]
.endc
.end
