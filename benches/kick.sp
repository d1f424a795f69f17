sigstep stage-2 comparator kick in the calibration delta, on the held cdac2 top plates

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
rinp inpsrc inp 2k
vinnsrc innsrc 0 0.5
rinn innsrc inn 2k

* track to 8 ns, bottom plates to the pattern at 10 ns, then one comparison from 25 ns to 40 ns
vtrk trkin 0 pwl(0 0 8n 0 8.2n {vdd})
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2
vclk clkin 0 pwl(0 {vdd} 25n {vdd} 25.2n 0)
xclk clkin vssa vssa vdda vdda clk2 sky130_fd_sc_hd__inv_1
vhigh highin 0 0
xhigh highin vssa vssa vdda vdda high sky130_fd_sc_hd__inv_2

* final bottom-plate patterns of the two measurement cycles at r = 1.15 (residue of 18.4 q):
* bits 5 to 0 take lo, lo, lo, hi, lo, hi in the +1 LSB1 cycle and the reverse in the -1 LSB1 cycle
vstep step 0 pwl(0 0 10n 0 10.2n {vdd})
vplus plus 0 1
bplus toplus 0 v = v(step) * v(plus)
bminus tominus 0 v = v(step) * (1 - v(plus))
xd5 tominus toplus m5 h5 l5 vdda vssa swdrv
xd4 tominus toplus m4 h4 l4 vdda vssa swdrv
xd3 tominus toplus m3 h3 l3 vdda vssa swdrv
xd2 toplus tominus m2 h2 l2 vdda vssa swdrv
xd1 tominus toplus m1 h1 l1 vdda vssa swdrv
xd0 toplus tominus m0 h0 l0 vdda vssa swdrv

* stage 2 at code 0, and its comparator
xdac2 inp inn tp2 tn2 vrefp vcm vrefn trk trkb m5 m4 m3 m2 m1 m0 high h5 h4 h3 h2 h1 h0 vssa l5 l4 l3 l2 l1 l0 vssa
+ high high high high vdda vssa cdac2
xcmp2 tp2 tn2 clk2 cmp2p cmp2n vdda vssa comparator

.control
option klu
save v(tp2) v(tn2) v(cmp2p) v(vdda)
set failed = 0

* The step is held to 20 ps. With a 2 ns maximum step both thresholds moved by about 3 mV.
* Each pattern is run once at zero input for its settled step. The tracked input is then
* bisected over 10 mV around the trip point that the step predicts, and the threshold is the
* settled top-plate difference just before the comparison at the final midpoint.
foreach pattern 1 0
  alter vplus dc = $pattern
  alter vinpsrc dc = 0.5
  alter vinnsrc dc = 0.5
  tran 0.02n 40n
  let top = v(tp2) - v(tn2)
  meas tran held find top at=9.5n
  meas tran settled find top at=24.5n
  let step = settled - held
  set step_$pattern = "$&step"

  let low = -step - 5m
  let high = -step + 5m
  set low = "$&low"
  set high = "$&high"
  set moved_low = 0
  set moved_high = 0
  repeat 10
    let middle = ($low+$high)/2
    set middle = "$&middle"
    let positive = 0.5+$middle/2
    let negative = 0.5-$middle/2
    alter vinpsrc dc = $&positive
    alter vinnsrc dc = $&negative
    tran 0.02n 40n
    meas tran decision find v(cmp2p) at=39.5n
    let bit = decision gt v(vdda)[0]/2
    if bit
      set high = $middle
      set moved_high = 1
    else
      set low = $middle
      set moved_low = 1
    end
  end
  if $moved_low = 0
    set failed = 1
  end
  if $moved_high = 0
    set failed = 1
  end

  let positive = 0.5+($low+$high)/4
  let negative = 0.5-($low+$high)/4
  alter vinpsrc dc = $&positive
  alter vinnsrc dc = $&negative
  tran 0.02n 40n
  let top = v(tp2) - v(tn2)
  meas tran threshold find top at=24.5n
  set threshold_$pattern = "$&threshold"
end

* The two patterns differ by 37 q (18.5 q either way). A threshold that is higher in the
* +1 LSB1 pattern reads that cycle low, so the kick enters the delta with the opposite sign.
if $failed = 1
  echo kick_count = failed
else
  let q = ($step_0 - $step_1)/37
  let kick_count = -($threshold_1 - $threshold_0)/(q/2)
  let q_mv = q*1e3
  let threshold_plus_mv = $threshold_1*1e3
  let threshold_minus_mv = $threshold_0*1e3
  echo q_mv = $&q_mv
  echo threshold_plus_mv = $&threshold_plus_mv
  echo threshold_minus_mv = $&threshold_minus_mv
  echo kick_count = $&kick_count
end
.endc

.end
