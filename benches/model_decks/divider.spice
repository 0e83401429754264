nonquil model: feedback at its ports, top driven at the target vout

.include @HEADER@
.include @NETLIST@

vtop top 0 dc @VOUT@
xfb top fb 0 feedback
ifb 0 fb dc 0 ac 1

.control
op
let ratio = v(fb) / v(top)
let input_ohm = -v(top) / i(vtop)
print ratio input_ohm
ac lin 1 1k 1k
let fb_ohm = real(v(fb))
print fb_ohm
.endc
.end
