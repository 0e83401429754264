* rppd divider, gain 1.5
.subckt feedback top fb vss
* three equal 1.5 kOhm units, 91 um2 each so the ratio error stays under 1 mV at vout. Their
* 1 kOhm at fb is a third of the input noise power.
xrf top fb vss rppd w=4u l=22.8u b=0
xrg1 fb mid vss rppd w=4u l=22.8u b=0
xrg2 mid vss vss rppd w=4u l=22.8u b=0

* estimated wire loads
xcw_fb fb vss cparasitic c=15f
xcw_mid mid vss cparasitic c=10f
.ends feedback
