sigstep stage-2 comparator offset on the held cdac2 top plates

* supplies, references
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefpsrc refpsrc 0 0.5
rrefp refpsrc vrefp 50
crefp vrefp 0 100p
vcmsrc cmsrc 0 0.25
rcm cmsrc vcm 50
ccm vcm 0 100p
vrefnsrc refnsrc 0 0
rrefn refnsrc vrefn 50
crefn vrefn 0 100p

* differential input around the amplifier's output common mode, set in the control section
vinpsrc inpsrc 0 0.5
rinp inpsrc inp 50
vinnsrc innsrc 0 0.5
rinn innsrc inn 50

* static gate levels
vhigh highin 0 0
xhigh highin vssa vssa vdda vdda high sky130_fd_sc_hd__inv_2
vlow lowin 0 {vdd}
xlow lowin vssa vssa vdda vdda low sky130_fd_sc_hd__inv_2

* track to 20 ns, then one comparison from 25 ns to 35 ns
vtrk trkin 0 pwl(0 0 20n 0 20.2n {vdd})
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2
vclk clkin 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 35n 0 35.2n {vdd})
xclk clkin vssa vssa vdda vdda clk2 sky130_fd_sc_hd__inv_1

* stage 2 at code 0 with every bottom plate at vcm, and its comparator
xdac2 inp inn tp2 tn2 vrefp vcm vrefn trk trkb
+ high high high high high high high low low low low low low low low low low low low low low
+ high high high high vdda vssa cdac2
xcmp2 tp2 tn2 clk2 cmp2p cmp2n vdda vssa comparator

.control
op
let supply = v(vdda)
set supply = "$&supply"
save v(cmp2p) v(cmp2n)

* Bisection on the input difference, 40 mV wide to start and 0.04 mV after ten steps.
* Each transient is one comparison of the same draw, so the mismatch stays fixed.
set low = -0.02
set high = 0.02
set index = 0
foreach difference $low $high
  let positive = 0.5+$difference/2
  let negative = 0.5-$difference/2
  alter vinpsrc dc = $&positive
  alter vinnsrc dc = $&negative
  tran 0.02n 35n
  meas tran decision find v(cmp2p) at=34.5n
  let bit = decision gt $supply/2
  set bit_$index = "$&bit"
  set index = 1
end

if $bit_0 = $bit_1
  echo offset_mv = failed
else
  repeat 10
    let middle = ($low+$high)/2
    set middle = "$&middle"
    let positive = 0.5+$middle/2
    let negative = 0.5-$middle/2
    alter vinpsrc dc = $&positive
    alter vinnsrc dc = $&negative
    tran 0.02n 35n
    meas tran decision find v(cmp2p) at=34.5n
    let bit = decision gt $supply/2
    if bit = $bit_0
      set low = $middle
    else
      set high = $middle
    end
  end
  let offset_mv = ($low+$high)/2*1e3
  echo offset_mv = $&offset_mv
end
.endc

.end
