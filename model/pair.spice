* ponder-wear slew model: threshold difference of an nfet_01v8 pair, 1 um wide at Mn0's length
Vda da 0 0.05
Vdb db 0 0.05
Vg g 0 0.6
XMa da g 0 0 @model@ L=@length@ W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XMb db g 0 0 @model@ L=@length@ W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
set num_threads=1

* the model's own threshold at 50 mV drain bias
op
let vth_a = @m.xma.m@model@[vth]
let vth_b = @m.xmb.m@model@[vth]
let dvth_mv = 1000 * (vth_a - vth_b)
echo dvth_mv = $&dvth_mv

* gate voltage at 1 uA drain current
dc vg 0.2 1 1m
let ia = abs(i(vda))
let ib = abs(i(vdb))
meas dc vga when ia=1u
meas dc vgb when ib=1u
let dvgs_mv = 1000 * (vga - vgb)
echo dvgs_mv = $&dvgs_mv
.endc
.end
