Replica rate against vlock
* ------------------------------------------------------------------------------
* lock_range.sp      Replica rate and divider split against vlock
* ------------------------------------------------------------------------------

.include ../cells/bias.spice
.include ../cells/clock_delay.spice
.include ../cells/span_ref.spice
.include ../cells/vtoi.spice
.include ../cells/divider.spice
.include ../cells/ring.spice
.include ../cells/saff.spice

.param period = 15.625n
.param dwell  = 0.15u
.param saffon = 1

* ---------------------------------------------------------------- supplies, reference, clock
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.5
rrefs  vrefs  vref   1k
vclk   clks   0      pulse(0 {vdd} 0.5n 100p 100p {period/2 - 100p} {period})
rclk   clks   clk    50
vsclk  sclks  0      pulse(0 {vdd*saffon} 0.5n 100p 100p {period/2 - 100p} {period})
rsclk  sclks  sclk   50

* ---------------------------------------------------------------- vlock staircase
* Twenty-four levels from 1.175 V down to 0.600 V after vdd, so the ring
* starts at its fastest and any stall at low current shows.
vlk    vlks   0      pwl(0 {vdd}
+ {1*dwell} {vdd} {1*dwell+1n} 1.175 {2*dwell} 1.175 {2*dwell+1n} 1.150 {3*dwell} 1.150 {3*dwell+1n} 1.125
+ {4*dwell} 1.125 {4*dwell+1n} 1.100 {5*dwell} 1.100 {5*dwell+1n} 1.075 {6*dwell} 1.075 {6*dwell+1n} 1.050
+ {7*dwell} 1.050 {7*dwell+1n} 1.025 {8*dwell} 1.025 {8*dwell+1n} 1.000 {9*dwell} 1.000 {9*dwell+1n} 0.975
+ {10*dwell} 0.975 {10*dwell+1n} 0.950 {11*dwell} 0.950 {11*dwell+1n} 0.925 {12*dwell} 0.925 {12*dwell+1n} 0.900
+ {13*dwell} 0.900 {13*dwell+1n} 0.875 {14*dwell} 0.875 {14*dwell+1n} 0.850 {15*dwell} 0.850 {15*dwell+1n} 0.825
+ {16*dwell} 0.825 {16*dwell+1n} 0.800 {17*dwell} 0.800 {17*dwell+1n} 0.775 {18*dwell} 0.775 {18*dwell+1n} 0.750
+ {19*dwell} 0.750 {19*dwell+1n} 0.725 {20*dwell} 0.725 {20*dwell+1n} 0.700 {21*dwell} 0.700 {21*dwell+1n} 0.675
+ {22*dwell} 0.675 {22*dwell+1n} 0.650 {23*dwell} 0.650 {23*dwell+1n} 0.625 {24*dwell} 0.625 {24*dwell+1n} 0.600)
rlk    vlks   vlock  100

* ---------------------------------------------------------------- device
xbias  vdd 0 vref nbias ncas pbias vocm ready vr vr bias
xclock vdd 0 clk clk_buf clk_d clock_delay
xspan  vdd 0 clk_buf pbias ptail srep srep span_ref
xvr    vdd 0 vdd 0 vdd 0 0 ptail irep vtoi
xdr    irep vrep 0 vlock vdd 0 rgate rshift divider
xrr    vrep 0 rp0 rp1 rp2 rp3 rn0 rn1 rn2 rn3 ring
xsr0   vdd 0 sclk rp0 rn0 r0 rb0 saff
xsr1   vdd 0 sclk rp1 rn1 r1 rb1 saff
xsr2   vdd 0 sclk rp2 rn2 r2 rb2 saff
xsr3   vdd 0 sclk rp3 rn3 r3 rb3 saff

.ic v(vr)=0.498 v(nbias)=0.933 v(ncas)=1.23 v(pbias)=0.261 v(vocm)=0.550
+ v(xbias.pg)=0.385 v(xbias.cs)=1.10 v(xspan.vx)=0.403 v(srep)=0.402 v(ptail)=0.794
+ v(rp0)=0.5 v(rn0)=0 v(rp1)=0 v(rn1)=0.5 v(rp2)=0.5 v(rn2)=0 v(rp3)=0 v(rn3)=0.5

.options klu bypass=1 reltol=3e-3 trtol=20

.control
set num_threads=1
save rp0 rn0 rp1 rn1 vlock srep vrep irep rgate rshift
save @m.xdr.xmr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdr.xmd.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1n 3.75u
let ir = abs(@m.xdr.xmr.msky130_fd_pr__pfet_01v8_lvt[id])
let id = abs(@m.xdr.xmd.msky130_fd_pr__pfet_01v8_lvt[id])
let beta = ir/(ir + id + 1e-15)
let dif = v(rp0) - v(rn0)
let k = 0
while k < 25
  let ta = k*0.15u + 0.05u
  let tb = (k + 1)*0.15u
  let tq1 = 0
  let tq3 = 0
  meas tran tq1 when dif=0 rise=1 from=$&ta to=$&tb
  meas tran tq3 when dif=0 rise=3 from=$&ta to=$&tb
  let fk = (tq3 gt tq1)*(tq1 gt 0)*2/(tq3 - tq1 + (tq3 le tq1))/1e6
  meas tran vk avg v(vlock) from=$&ta to=$&tb
  meas tran bk avg beta from=$&ta to=$&tb
  meas tran itk avg ir from=$&ta to=$&tb
  meas tran vrk avg v(vrep) from=$&ta to=$&tb
  meas tran vik avg v(irep) from=$&ta to=$&tb
  echo "level $&k vlock = $&vk f_mhz = $&fk beta = $&bk iring = $&itk vring = $&vrk vin = $&vik"
  let k = k + 1
end
meas tran itail avg srep from=3u to=3.7u
wrdata ring_wave.txt v(rp0) v(rn0) v(rp1) v(rn1)
.endc
.end
