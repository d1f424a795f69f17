comparator: stage-1 comparator offset by bisection, and input noise of both from .noise

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* stage-1 comparator on 2.3 pF plates at the stage-1 common mode
vinpsrc inpsrc 0 0.25
rinp inpsrc inp 50
cinp inp 0 2.3p
vinnsrc innsrc 0 0.25
rinn innsrc inn 50
cinn inn 0 2.3p
vhigh high 0 {vdd}
vclk clkin 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 35n 0 35.2n {vdd})
xclk clkin vssa vssa vdda vdda clk1 sky130_fd_sc_hd__inv_1
xcmp1 inp inn clk1 cmp1p cmp1n vdda vssa comparator

* stage-2 comparator at its common mode, clocked with the other, for its integration time
vin2p in2p 0 0.5005
vin2n in2n 0 0.4995
xcmp2 in2p in2n clk1 cmp2p cmp2n vdda vssa comparator

* Two more instances held evaluating for .noise, one at each stage's common mode. Their
* integrating nodes are held near mid-integration through noiseless 1 kohm, and the latch
* outputs are tied, so that the operating point is one that a decision passes through.
vn1p n1p 0 dc 0.25 ac 0.5
vn1n n1n 0 dc 0.25 ac -0.5
xnoise1 n1p n1n high o1p o1n vdda vssa comparator
vtie1 xnoise1.op xnoise1.om 0
vhold hold 0 0.25
rhold1m xnoise1.dm hold 1k noisy=0
rhold1p xnoise1.dp hold 1k noisy=0
vn2p n2p 0 dc 0.5 ac 0.5
vn2n n2n 0 dc 0.5 ac -0.5
xnoise2 n2p n2n high o2p o2n vdda vssa comparator
vtie2 xnoise2.op xnoise2.om 0
rhold2m xnoise2.dm hold 1k noisy=0
rhold2p xnoise2.dp hold 1k noisy=0

.control
op
let supply = v(vdda)
set supply = "$&supply"
save v(cmp1p) v(clk1) v(xcmp1.dm) v(xcmp1.dp) v(xcmp2.dm) v(xcmp2.dp)

* bisection as in the cmp_inplace bench, 40 mV wide to 0.04 mV
set low = -0.02
set high = 0.02
set index = 0
foreach difference $low $high
  let positive = 0.25+$difference/2
  let negative = 0.25-$difference/2
  alter vinpsrc dc = $&positive
  alter vinnsrc dc = $&negative
  tran 0.02n 35n
  meas tran decision find v(cmp1p) at=34.5n
  let bit = decision gt $supply/2
  set bit_$index = "$&bit"
  if $index = 0
    let half = $supply/2
    meas tran clocked when v(clk1)=half rise=1 from=20n
    let integrating1 = v(xcmp1.dm)+v(xcmp1.dp)
    let integrating2 = v(xcmp2.dm)+v(xcmp2.dp)
    meas tran reached1 when integrating1=1 rise=1 from=20n
    meas tran reached2 when integrating2=1 rise=1 from=20n
    let integration1 = reached1 - clocked
    let integration2 = reached2 - clocked
    set integration1 = "$&integration1"
    set integration2 = "$&integration2"
  end
  set index = 1
end
if $bit_0 = $bit_1
  echo offset1_mv = failed
else
  repeat 10
    let middle = ($low+$high)/2
    set middle = "$&middle"
    let positive = 0.25+$middle/2
    let negative = 0.25-$middle/2
    alter vinpsrc dc = $&positive
    alter vinnsrc dc = $&negative
    tran 0.02n 35n
    meas tran decision find v(cmp1p) at=34.5n
    let bit = decision gt $supply/2
    if bit = $bit_0
      set low = $middle
    else
      set high = $middle
    end
  end
  let offset1_mv = ($low+$high)/2*1e3
  echo offset1_mv = $&offset1_mv
end

* Input noise: the white noise density at the integrating nodes over the pair's
* transconductance, integrated over 1 / (2 T) for an integration time T that runs from
* the clock edge until those nodes average 0.5 V. An estimate, because the comparator is
* clocked and ngspice has no periodic noise.
delete all
ac lin 1 20meg 20meg
let gain1 = abs(v(xnoise1.dm)-v(xnoise1.dp))
let gain2 = abs(v(xnoise2.dm)-v(xnoise2.dp))
set gain1 = "$&gain1"
set gain2 = "$&gain2"
noise v(xnoise1.dm,xnoise1.dp) vn1p lin 1 20meg 20meg
set spectrum = "$curplot"
let noise1_est_mv = {$spectrum}.onoise_spectrum/$gain1*sqrt(1/(2*$integration1))*1e3
echo noise1_est_mv = $&noise1_est_mv
noise v(xnoise2.dm,xnoise2.dp) vn2p lin 1 20meg 20meg
set spectrum = "$curplot"
let noise2_est_mv = {$spectrum}.onoise_spectrum/$gain2*sqrt(1/(2*$integration2))*1e3
echo noise2_est_mv = $&noise2_est_mv
let integration1_ns = $integration1*1e9
let integration2_ns = $integration2*1e9
echo integration1_ns = $&integration1_ns
echo integration2_ns = $&integration2_ns
.endc

.end
