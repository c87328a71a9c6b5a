probe deck
.param dummy=1
vdd vdd 0 {vdd}
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vg g 0 0.8
vd d 0 0.9
.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_01v8[id] @m.xm1.msky130_fd_pr__nfet_01v8[vth]
echo "probe_id = $&@m.xm1.msky130_fd_pr__nfet_01v8[id]"
.endc
.end
